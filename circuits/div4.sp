* div4: ring divide-by-4 for the calibration counter
* Topology: two cascaded CML master-slave divide-by-2 stages with rsil loads,
* each clock AC-coupled by cap_cmim onto mirror-biased NMOS clock devices (data
* pair over a clock device, no tail), then a comparator and a kit nor2 to
* div_clk. The counter needs one edge a period, not a matched delay or duty
* cycle, so the converter is a plain mirror-loaded pair and not the I/Q
* buffer: five MOS and a kit nor2_2 on 50 uA, where the copy of cml2cmos
* had 69 MOS and the analog power at typ was 0.55 mW higher.

.subckt div4_stage1 cp cn qp qn vb vl vss
* clock coupling
* 150 fF against about 60 fF of gates and resistor on the gate side, and
* 5 kohm of rsil to vb
xcp cp gp cap_cmim w=10u l=10u
xcn cn gn cap_cmim w=10u l=10u
xrp vb gp vss rsil w=0.5u l=360u
xrn vb gn vss rsil w=0.5u l=360u

* master loads
* 1.3 kohm, so the latch holds at the clock crossing down to 1.2 GHz at ff_cold
xlm1 vl mp vss rsil w=1u l=185u
xlm2 vl mn vss rsil w=1u l=185u

* master, tracks while cp is high
* Clock devices are 3.5x the reference diode (175 uA quiescent each), and
* the clock swing lifts their mean to about 0.22 mA.
xm1 mn qn sm vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2 mp qp sm vss sg13_lv_nmos w=8u l=0.13u ng=4
xm3 sm gp vss vss sg13_lv_nmos w=14u l=0.13u ng=14
* hold pair wider than the data pair for a loop gain above 1 at the crossing
xm4 mn mp hm vss sg13_lv_nmos w=12u l=0.13u ng=6
xm5 mp mn hm vss sg13_lv_nmos w=12u l=0.13u ng=6
xm6 hm gn vss vss sg13_lv_nmos w=14u l=0.13u ng=14

* slave loads
xls1 vl qp vss rsil w=1u l=185u
xls2 vl qn vss rsil w=1u l=185u

* slave, tracks while cn is high
xs1 qn mp ss vss sg13_lv_nmos w=8u l=0.13u ng=4
xs2 qp mn ss vss sg13_lv_nmos w=8u l=0.13u ng=4
xs3 ss gn vss vss sg13_lv_nmos w=14u l=0.13u ng=14
xs4 qn qp hs vss sg13_lv_nmos w=12u l=0.13u ng=6
xs5 qp qn hs vss sg13_lv_nmos w=12u l=0.13u ng=6
xs6 hs gp vss vss sg13_lv_nmos w=14u l=0.13u ng=14

* start offset
* About 1 uA pulled from one side of each latch sets its state as the supply
* comes up, so the start never rests on roundoff.
xom mn vb vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xos qn vb vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* wire loads
* estimated bottom plate and gate routing, and the local latch nets
cwgp gp vss 3f
cwgn gn vss 3f
cwmp mp vss 3f
cwmn mn vss 3f
cwqp qp vss 4f
cwqn qn vss 4f
.ends div4_stage1

.subckt div4_stage2 cp cn qp qn vb vl vss
* clock coupling
xcp cp gp cap_cmim w=8u l=8u
xcn cn gn cap_cmim w=8u l=8u
xrp vb gp vss rsil w=0.5u l=360u
xrn vb gn vss rsil w=0.5u l=360u

* master loads
* 2.1 kohm
xlm1 vl mp vss rsil w=1u l=300u
xlm2 vl mn vss rsil w=1u l=300u

* master, tracks while cp is high
* clock devices 1.75x the reference diode, about 0.13 mA mean each
xm1 mn qn sm vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 mp qp sm vss sg13_lv_nmos w=4u l=0.13u ng=2
xm3 sm gp vss vss sg13_lv_nmos w=7u l=0.13u ng=7
xm4 mn mp hm vss sg13_lv_nmos w=8u l=0.13u ng=4
xm5 mp mn hm vss sg13_lv_nmos w=8u l=0.13u ng=4
xm6 hm gn vss vss sg13_lv_nmos w=7u l=0.13u ng=7

* slave loads
xls1 vl qp vss rsil w=1u l=300u
xls2 vl qn vss rsil w=1u l=300u

* slave, tracks while cn is high
xs1 qn mp ss vss sg13_lv_nmos w=4u l=0.13u ng=2
xs2 qp mn ss vss sg13_lv_nmos w=4u l=0.13u ng=2
xs3 ss gn vss vss sg13_lv_nmos w=7u l=0.13u ng=7
xs4 qn qp hs vss sg13_lv_nmos w=8u l=0.13u ng=4
xs5 qp qn hs vss sg13_lv_nmos w=8u l=0.13u ng=4
xs6 hs gp vss vss sg13_lv_nmos w=7u l=0.13u ng=7

* start offset
xom mn vb vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xos qn vb vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* wire loads
cwgp gp vss 2f
cwgn gn vss 2f
cwmp mp vss 3f
cwmn mn vss 3f
cwqp qp vss 4f
cwqn qn vss 4f
.ends div4_stage2

.subckt div4_conv inp inn out vb enb vdd vss
* tail
* the reference diode's copy, 50 uA
xt tail vb vss vss sg13_lv_nmos w=4u l=0.13u ng=4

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
* reference diode
* 50 uA from the top-level mirror, 1 um fingers at 12.5 uA/um
xnd ib ib vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* latch supply switch
* The stages are switched at their loads, not at the clock bias, so the clock
* gates and their coupling caps stay charged while disabled and the divider
* runs within a few clock periods of enb falling. It costs about 50 mV.
xhd vl enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20

* divide-by-2 stages
xst1 inp inn ap an ib vl vss div4_stage1
xst2 ap an bp bn ib vl vss div4_stage2

* CML to CMOS
xconv bp bn out ib enb vdd vss div4_conv

* wire loads
* stage 1 to stage 2, stage 2 to the converter and the switched supply
cwap ap vss 5f
cwan an vss 5f
cwbp bp vss 5f
cwbn bn vss 5f
cwvl vl vss 20f
.ends div4
