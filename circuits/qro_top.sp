* qro_top: quadrature ring oscillator, analog top level
* Topology: four-stage differential ring with replica-biased symmetric loads,
* tail-current DAC with Vctrl tuning, CML divide-by-4 to the calibration
* counter, CML-to-CMOS buffers on the I and Q taps. The calibration logic
* (cal_ctrl) connects at div_clk and code0 to code4.

.subckt qro_top vdd vss iref en vctrl div_clk code0 code1 code2 code3 code4
+ cal_done clk_i clk_q
* enable
* en reaches the start-up pull's RC, the DAC's switches and the replica
* through a kit buf_16, so the pin is one gate load and the start does not
* follow the driver's edge
xenb eni en vdd vss sg13g2_buf_16
xien enb eni vdd vss sg13g2_inv_2

* reference filter bypass
* The DAC's reference filters are bypassed while en is low, until the
* calibration is done, and for about 50 ns after every en, while the Vctrl
* pair's reference recovers from its kick at en. The last case covers a
* restart with cal_done still high. dsl ramps through the PMOS
* pseudo-resistor and is cleared at once when en falls.
xdr dsl vss eni vdd sg13_lv_pmos w=0.15u l=1u ng=1
xdc dsl vss cap_cmim w=15u l=15u
xdz dsl enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xds1 dslb dsl vdd vss sg13g2_inv_1
xds2 settled dslb vdd vss sg13g2_inv_1
xfast fast settled cal_done vdd vss sg13g2_nand2_1

* block biases
* 50 uA each, mirrored 1:1 from the reference diode. The reference keeps
* the chip's 50 uA while en is low, so the DAC's filtered unit gates hold
* their level and the ring restarts within 20 ns. So does the replica's
* branch, which holds vbp at its level, and the buffers' branches: with
* their bias switched off the buffers' clocks dropped out for a few ns
* after the ring had started at ss_cold. The divider's and the dummy's
* branches are switched off in their drains.
xbr ibr iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbd ibds iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbm ibms iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbi ibi iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbq ibq iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xsbd ibd enb ibds vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsbm ibm enb ibms vdd sg13_lv_pmos w=4u l=0.13u ng=2

* code buffers
xc0 d0 code0 vdd vss sg13g2_buf_1
xc1 d1 code1 vdd vss sg13g2_buf_1
xc2 d2 code2 vdd vss sg13g2_buf_1
xc3 d3 code3 vdd vss sg13g2_buf_1
xc4 d4 code4 vdd vss sg13g2_buf_1

* ring, tails and DAC
xcore r1p r1n r2p r2n r3p r3n r4p r4n vbp vbn iref vctrl vmid eni enb fast
+ d0 d1 d2 d3 d4 vdd vss ring_core
xrep vbp vbn vmid ibr eni enb vdd vss replica_bias

* start-up pull
* Tap r1p is pulled low from en rising until the RC has charged past the
* gate threshold (about 4 ns), while the tails come up, so the ring starts
* from a defined imbalance. The NOR keeps the pull off while en is low.
xsr eni den vss rsil w=0.5u l=214u
xsc den vss cap_cmim w=36u l=36u
xsg pull enb den vdd vss sg13g2_nor2_1
xsp r1p pull vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* tap loads
* Every tap sees one CML input stage: the divider on r1, its dummy on r3,
* the I buffer on r4 and the Q buffer on r2, inverted so that Q lags I.
* The two buffers share the PMOS bias node pbuf: with a bias chain each,
* the chains' mismatch gave 0.66 degrees sigma of I/Q error at typ.
xdiv r1p r1n div_clk ibd enb vdd vss div4
xdum r3p r3n ibm vdd vss div4_dummy
xbufi r4p r4n clk_i ibi enb pbuf vdd vss cml2cmos
xbufq r2n r2p clk_q ibq enb pbuf vdd vss cml2cmos

* wire loads
* about 10 fF a tap for the run from the core to its load
cw1p r1p vss 10f
cw1n r1n vss 10f
cw2p r2p vss 10f
cw2n r2n vss 10f
cw3p r3p vss 10f
cw3n r3n vss 10f
cw4p r4p vss 10f
cw4n r4n vss 10f
cwb vbp vss 20f
cwpb pbuf vss 10f
.ends qro_top
