* div4_dummy: tap load matching the div4 input
* Topology: copy of the div4 input amplifier (reference diode and div4_input)
* on the tap that does not feed the divider, loaded by MOS capacitors in place
* of the driver's input pair

.subckt div4_dummy inp inn ib vdd vss
* reference diode
* as in div4_bias; div4_input takes its tail from ib alone, so the copy is
* biased exactly as in div4 without an enable
xnd ib ib vss vss sg13_lv_nmos w=3u l=0.13u ng=3

* input amplifier
xin inp inn ep en ib vdd vss div4_input

* driver input copy
* The amplifier's gain at the tap frequency sets the Miller part of the tap
* load, so its outputs carry the driver pair's input capacitance, about 20 fF
* a side. Off NMOS with source and drain at vdd give it from the same overlap
* capacitance that dominates the driver's gates, so the tap load tracks div4
* within about 2.5% over the corners. A cap_cmim copy would miss by 5% at
* ss_hot through its own 10% corner. 19.5 um matches the imaginary part of
* div4's input admittance at 2.5 GHz at typ.
xlp vdd ep vdd vss sg13_lv_nmos w=19.5u l=0.13u ng=4
xln vdd en vdd vss sg13_lv_nmos w=19.5u l=0.13u ng=4
.ends div4_dummy
