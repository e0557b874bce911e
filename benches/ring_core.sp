ring core with its neighbours: frequency at codes 15 and 16, Vctrl 0.6 V

* The drawn ring core with the blocks that the top level places around it,
* each from its schematic: the replica loop, which sets vbp and vmid, and the
* CML input stages on the taps (div4_dummy, the divider's input, on r1 and
* r3, and cml2cmos on r4 and, inverted, r2). en, enb and fast come from kit
* gates, and the code pins from kit buffers, as in qro_top. The
* whole-circuit ring bench (ring.sp) runs the same codes in qro's
* configuration.

* reltol 1e-3 over the configuration's 1e-4, for the transient
* (qro/spice.py, TRANSIENT_OPTIONS, and design notes, "CI time")
.option reltol=1e-3

* neighbouring blocks
.include $ROOT/circuits/replica_bias.sp
.include $ROOT/circuits/div4.sp
.include $ROOT/circuits/div4_dummy.sp
.include $ROOT/circuits/cml2cmos.sp

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias generator, the datasheet's 50 uA sunk from iref
ibias iref 0 50u

* block biases, 50 uA each from the DAC's reference gate
xbr ibr iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbd ibd iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbm ibm iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbi ibi iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbq ibq iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5

* enables
* en at 0.5 ns from a kit buf_1 into qro_top's enable buffer; enb and fast
* from the gates that qro_top uses, with calibration done (fast low once en
* is high)
ven ens 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
xe1 enp ens vdl 0 sg13g2_buf_1
xenb en enp vdd 0 sg13g2_buf_16
xdone doneg vdd 0 sg13g2_tiehi
xien enbg en vdd 0 sg13g2_inv_2
renb enbg enb 1k
xfast fastg en doneg vdd 0 sg13g2_nand2_1
rfast fastg fast 1k

* code: bits 0 to 3 from low, bit 4 from high, through the kit buffers
.param low = 1 high = 0
vk0 k0 0 {low * vdd}
vk1 k1 0 {low * vdd}
vk2 k2 0 {low * vdd}
vk3 k3 0 {low * vdd}
vk4 k4 0 {high * vdd}
rk0 k0 code0 1k
rk1 k1 code1 1k
rk2 k2 code2 1k
rk3 k3 code3 1k
rk4 k4 code4 1k
xc0 d0 code0 vdd 0 sg13g2_buf_1
xc1 d1 code1 vdd 0 sg13g2_buf_1
xc2 d2 code2 vdd 0 sg13g2_buf_1
xc3 d3 code3 vdd 0 sg13g2_buf_1
xc4 d4 code4 vdd 0 sg13g2_buf_1
vct vcts 0 0.6
rct vcts vctrl 1k

xdut r1p r1n r2p r2n r3p r3n r4p r4n vbp vbn iref vctrl vmid en enb fast
+ d0 d1 d2 d3 d4 vdd 0 ring_core

* replica loop
xrep vbp vbn vmid ibr en enb vdd 0 replica_bias

* start-up pull
* as qro_top's: r1p pulled low for about 4 ns after en rises
xsr en den 0 rsil w=0.5u l=214u
xsc den 0 cap_cmim w=36u l=36u
xsg pull enb den vdd 0 sg13g2_nor2_1
xsp r1p pull 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* tap loads
* one CML input stage a tap, as in qro_top; the buffers drive the clock
* tree's first inverter
xld1 r1p r1n ibd vdd 0 div4_dummy
xld3 r3p r3n ibm vdd 0 div4_dummy
xbufi r4p r4n clk_i ibi enb pbuf vdd 0 cml2cmos
xbufq r2n r2p clk_q ibq enb pbuf vdd 0 cml2cmos
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f

* wire loads
* as qro_top's, about 10 fF a tap for the run to its load
cw1p r1p 0 10f
cw1n r1n 0 10f
cw2p r2p 0 10f
cw2n r2n 0 10f
cw3p r3p 0 10f
cw3n r3n 0 10f
cw4p r4p 0 10f
cw4n r4n 0 10f
cwb vbp 0 20f
cwpb pbuf 0 10f

.control
save v(vdd) v(r4p) v(r4n) v(vbp) v(xrep.xloop.rep) v(xrep.xloop.vref)

* code 15
tran 4p 34n
let vd = v(r4p) - v(r4n)
meas tran t15a when vd=0 rise=1 from=24n
meas tran t15b when vd=0 rise=16 from=24n
let f15_ghz = 15 / (t15b - t15a) / 1e9
let repe = v(xrep.xloop.rep) - v(xrep.xloop.vref)
meas tran rep_error_v avg repe from=24n to=34n

* code 16
alterparam low = 0
alterparam high = 1
reset
tran 4p 34n
let vd = v(r4p) - v(r4n)
meas tran t16a when vd=0 rise=1 from=24n
meas tran t16b when vd=0 rise=16 from=24n
let f16_ghz = 15 / (t16b - t16a) / 1e9
meas tran vbp_v avg v(vbp) from=24n to=34n
meas tran tap_peak_v max vd from=24n to=34n

let step_15_16_pct = 100 * (tran2.f16_ghz - tran1.f15_ghz) / tran1.f15_ghz
let f_code15_ghz = tran1.f15_ghz
let f_code16_ghz = tran2.f16_ghz
let vbp_code16_v = tran2.vbp_v
let tap_peak_code16_v = tran2.tap_peak_v
let rep_error_code15_mv = 1e3 * tran1.rep_error_v
print step_15_16_pct f_code15_ghz f_code16_ghz vbp_code16_v tap_peak_code16_v rep_error_code15_mv
.endc

.end
