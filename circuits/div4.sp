* div4: ring divide-by-4 for the calibration counter
* Topology: two-stage CML input amplifier, then two cascaded CML master-slave
* divide-by-2 stages with rsil loads, each latch with a mirrored NMOS tail and
* a clock pair that steers it between the track and hold pairs, all
* DC-coupled, then a comparator and a kit nor2 to div_clk.

.subckt div4_bias ib vtrack enb vdd vss
* ib reference
* 50 uA from the top level, 16.7 uA/um
xnd ib ib vss vss sg13_lv_nmos w=3u l=0.13u ng=3

* tracking reference
* About 43 uA at typ, (vdd - Vgs) over rsil. The CML tails take about half of
* their current from each reference, so their current falls as rsil rises and
* the load swings stay within about 25% of their mean over the corners, where
* tails copied from ib alone would move them by 2:1. The switch opens with
* enb, so both references carry nothing while disabled.
xsw vs enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xrx vs vtrack vss rsil w=0.5u l=980u
xnr vtrack vtrack vss vss sg13_lv_nmos w=2.7u l=0.13u ng=3
.ends div4_bias

.subckt div4_input inp inn op on ib vdd vss
* loads
* 1.6 kohm, 0.23 V below vdd at typ
xlp vdd on vss rsil w=0.5u l=117u
xln vdd op vss rsil w=0.5u l=117u

* input pair
* wide for gm/I at 6 uA/um, which also puts the tap load at about 45 fF a
* side, the load that the ring's band assumes
xpa on inp tail vss sg13_lv_nmos w=24u l=0.13u ng=4
xpb op inn tail vss sg13_lv_nmos w=24u l=0.13u ng=4

* tail
* 290 uA from ib alone, so that div4_dummy, which has no enable and no
* tracking reference, biases its copy exactly the same at every corner
xt tail ib vss vss sg13_lv_nmos w=15u l=0.13u ng=6

cwop op vss 3f
cwon on vss 3f
.ends div4_input

.subckt div4_driver inp inn op on ib vtrack vdd vss
* loads
* 1.5 kohm, 0.27 V below vdd at typ, which is the common mode of the stage-1
* clock gates
xlp vdd on vss rsil w=0.5u l=109u
xln vdd op vss rsil w=0.5u l=109u

* pair
* small, so the load it adds stays below that of the clock gates
xpa on inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xpb op inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2

* tail
* 370 uA at typ, split between the two references
xt tail ib vss vss sg13_lv_nmos w=11u l=0.13u ng=6
xtr tail vtrack vss vss sg13_lv_nmos w=10u l=0.13u ng=2

cwop op vss 3f
cwon on vss 3f
.ends div4_driver

.subckt div4_latch1 dp dn qp qn gt gh ib vtrack vdd vss
* loads
* 1.8 kohm, 0.49 V swing at typ, for a hold loop gain just above 1 at the
* clock crossing. The stage then runs free at 1.4 to 2.6 GHz over the corners
* when unclocked, so it never rests balanced before the taps swing.
xl1 vdd qp vss rsil w=0.5u l=130u
xl2 vdd qn vss rsil w=0.5u l=130u

* track pair
* switches the tail fully with the other latch's swing
xd1 qn dp st vss sg13_lv_nmos w=6u l=0.13u ng=2
xd2 qp dn st vss sg13_lv_nmos w=6u l=0.13u ng=2

* hold pair
xh1 qn qp sh vss sg13_lv_nmos w=7u l=0.13u ng=2
xh2 qp qn sh vss sg13_lv_nmos w=7u l=0.13u ng=2

* clock pair
* 4 um, as the clock gates are most of the driver's load
xct st gt tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xch sh gh tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* tail
* 280 uA at typ
xt tail ib vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xtr tail vtrack vss vss sg13_lv_nmos w=9u l=0.13u ng=4

cwst st vss 1f
cwsh sh vss 1f
cwtl tail vss 1f
cwqp qp vss 3f
cwqn qn vss 3f
.ends div4_latch1

.subckt div4_stage1 gp gn qp qn ib vtrack vdd vss
* master, tracks while gp is high
xm qn qp mp mn gp gn ib vtrack vdd vss div4_latch1

* slave, tracks while gn is high
xs mp mn qp qn gn gp ib vtrack vdd vss div4_latch1

* start offset
* About 2 uA pulled from one side of each latch, so the start never rests on
* roundoff
xom mn ib vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xos qn ib vss vss sg13_lv_nmos w=0.15u l=2u ng=1

cwgp gp vss 3f
cwgn gn vss 3f
.ends div4_stage1

.subckt div4_latch2 dp dn qp qn gt gh ib vtrack vdd vss
* loads
* 3.4 kohm, 0.36 V swing at typ
xl1 vdd qp vss rsil w=0.5u l=250u
xl2 vdd qn vss rsil w=0.5u l=250u

* track pair
* 6 um at 17 uA/um, so the pair's source stays above the clock pair's
* source by a drain saturation voltage with the gates at the stage-1 levels
xd1 qn dp st vss sg13_lv_nmos w=6u l=0.13u ng=1
xd2 qp dn st vss sg13_lv_nmos w=6u l=0.13u ng=1

* hold pair
xh1 qn qp sh vss sg13_lv_nmos w=6u l=0.13u ng=1
xh2 qp qn sh vss sg13_lv_nmos w=6u l=0.13u ng=1

* clock pair
* a light load on the stage-1 outputs
xct st gt tail vss sg13_lv_nmos w=4u l=0.13u ng=1
xch sh gh tail vss sg13_lv_nmos w=4u l=0.13u ng=1

* tail
* 100 uA at typ
xt tail ib vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xtr tail vtrack vss vss sg13_lv_nmos w=2.8u l=0.13u ng=1

cwst st vss 1f
cwsh sh vss 1f
cwtl tail vss 1f
cwqp qp vss 3f
cwqn qn vss 3f
.ends div4_latch2

.subckt div4_stage2 gp gn qp qn ib vtrack vdd vss
* master, tracks while gp is high
xm qn qp mp mn gp gn ib vtrack vdd vss div4_latch2

* slave, tracks while gn is high
xs mp mn qp qn gn gp ib vtrack vdd vss div4_latch2

* start offset
xom mn ib vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xos qn ib vss vss sg13_lv_nmos w=0.15u l=2u ng=1

cwgp gp vss 2f
cwgn gn vss 2f
.ends div4_stage2

.subckt div4_conv inp inn out ib enb vdd vss
* tail
* 57 uA from ib
xt tail ib vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* pair and mirror load
* inn on the diode side, so o1 falls while inp is high
xn1 d1 inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xn2 o1 inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp2 o1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* output gate
* out follows inp, and is held low while enb is high
xg out o1 enb vdd vss sg13g2_nor2_2

cwo1 o1 vss 2f
.ends div4_conv

.subckt div4 inp inn out ib enb vdd vss
* references
xbias ib vtrack enb vdd vss div4_bias

* input amplifier
* From the taps to the stage-1 clock gates, a gain of 3.7 to 5.5 at 1.5 GHz
* and 1.7 to 2.7 at 4 GHz over the corners
xin inp inn ep en ib vdd vss div4_input
xdrv ep en cp cn ib vtrack vdd vss div4_driver

* divide-by-2 stages
* Both clock inputs are DC-coupled. The stage-1 outputs sit about 0.25 V below
* vdd, which leaves the stage-2 tail and clock pair in saturation.
xst1 cp cn ap an ib vtrack vdd vss div4_stage1
xst2 ap an bp bn ib vtrack vdd vss div4_stage2

* CML to CMOS
xconv bp bn out ib enb vdd vss div4_conv

* wire loads
cwap ap vss 4f
cwan an vss 4f
cwbp bp vss 4f
cwbn bn vss 4f
.ends div4
