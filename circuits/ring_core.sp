* ring_core: four-stage ring with its tail DAC
* Topology: four differential delay cells in a ring with one crossed link
* (Abidi four-stage ring, 45 degrees a stage), tails mirrored 7:5 from the
* tail DAC's vbn diode (112 um against 80 um)

.subckt ring_core r1p r1n r2p r2n r3p r3n r4p r4n vbp vbn iref vctrl vmid en enb fast
+ d0 d1 d2 d3 d4 vdd vss
* ring
* The crossed return into stage 1 makes the loop inverting.
xc1 r4n r4p r1p r1n vbn vbp vdd vss dcell
xc2 r1p r1n r2p r2n vbn vbp vdd vss dcell
xc3 r2p r2n r3p r3n vbn vbp vdd vss dcell
xc4 r3p r3n r4p r4n vbn vbp vdd vss dcell

* tail current
xdac vbn iref vctrl vmid en enb fast d0 d1 d2 d3 d4 vdd vss tail_dac
.ends ring_core
