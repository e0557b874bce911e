* dcell: differential delay cell
* Topology: NMOS differential pair, NMOS tail, symmetric PMOS loads (diode-connected
* device in parallel with a vbp-biased triode device on each side)

.subckt dcell inp inn outp outn vbn vbp vdd vss
* input pair
* Wide for gm/Id: the gain at balance stays above 1.8 at ss_hot.
xm1 outn inp tail vss sg13_lv_nmos w=128u l=0.13u ng=32
xm2 outp inn tail vss sg13_lv_nmos w=128u l=0.13u ng=32

* tail
* L = 1 um for output resistance and flicker noise; 7 um fingers so the
* replica takes a quarter. 1.4 times the vbn diode's width per cell: the
* drawn ring carries a third more tap capacitance than the schematic, and
* the band needs the current (design notes, "Band low on the drawn core").
xm3 tail vbn vss vss sg13_lv_nmos w=112u l=1u ng=16

* symmetric loads
* The diode half stays below |Vtp| at the working swing and clamps only
* large excursions, so the triode half sets gL. Its width keeps vbp
* between 0.05 V and 0.5 V at the calibrated code at every corner.
* 1.5 times their first width for the larger tail, which lifts vbp at the
* slow corners; 7.5 um fingers so the replica's load is one of them.
xm4 outn outn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xm5 outn vbp vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
xm6 outp outp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xm7 outp vbp vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
.ends dcell
