ring frequency at codes 15, 16, 0 and 31, Vctrl 0.6 V, with every tap load, and the divider's ratio

* reltol 1e-3 over the configuration's 1e-4, for the whole-circuit transient
* (qro/spice.py, TRANSIENT_OPTIONS, and design notes, "CI time")
.option reltol=1e-3

* top level, above the listed blocks
.include $ROOT/circuits/qro_top.sp

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias generator, the datasheet's 50 uA sunk from iref
ibias iref 0 50u

* enable at 0.5 ns from a kit buf_1, the driver that the datasheet names
ven ens 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
xen en ens vdl 0 sg13g2_buf_1

* code: bits 0 to 3 from low, bit 4 from high, each through a source impedance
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
vct vcts 0 0.6
rct vcts vctrl 1k

* calibration done, so the DAC's reference filter is in
vdn dns 0 {vdd}
rdn dns cal_done 1k

xdut vdd 0 iref en vctrl div_clk code0 code1 code2 code3 code4 cal_done clk_i clk_q qro_top

* next stages
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f
xld ld div_clk vdl 0 sg13g2_inv_2
cld div_clk 0 5f

.control
save v(vdd) v(clk_i) v(div_clk) v(xdut.r4p) v(xdut.r4n)

* The divider's ratio is the ring's frequency over div_clk's, over three
* div_clk periods from 24 ns. Its edge times are preset to 0, so a divider
* that gives too few edges reads 0 (the measures are in may_fail).

* code 15, fifteen periods after settling
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran t15a when v(clk_i)=$&vh rise=1 from=24n
meas tran t15b when v(clk_i)=$&vh rise=16 from=24n
let f15_ghz = 15 / (t15b - t15a) / 1e9

* code 16, with the taps' differential peak
alterparam low = 0
alterparam high = 1
reset
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran t16a when v(clk_i)=$&vh rise=1 from=24n
meas tran t16b when v(clk_i)=$&vh rise=16 from=24n
let f16_ghz = 15 / (t16b - t16a) / 1e9
let d16a = 0
let d16b = 0
meas tran d16a when v(div_clk)=$&vh rise=1 from=24n
meas tran d16b when v(div_clk)=$&vh rise=4 from=24n
let div16 = (d16b gt d16a) * abs(d16b - d16a) / 3 * f16_ghz * 1e9
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran tap_peak_v max vd from=24n to=34n

* code 0
alterparam high = 0
reset
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran t0a when v(clk_i)=$&vh rise=1 from=24n
meas tran t0b when v(clk_i)=$&vh rise=16 from=24n
let f0_ghz = 15 / (t0b - t0a) / 1e9
let d0a = 0
let d0b = 0
meas tran d0a when v(div_clk)=$&vh rise=1 from=24n
meas tran d0b when v(div_clk)=$&vh rise=4 from=24n
let div0 = (d0b gt d0a) * abs(d0b - d0a) / 3 * f0_ghz * 1e9

* code 31
alterparam low = 1
alterparam high = 1
reset
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran t31a when v(clk_i)=$&vh rise=1 from=24n
meas tran t31b when v(clk_i)=$&vh rise=16 from=24n
let f31_ghz = 15 / (t31b - t31a) / 1e9
let d31a = 0
let d31b = 0
meas tran d31a when v(div_clk)=$&vh rise=1 from=24n
meas tran d31b when v(div_clk)=$&vh rise=4 from=24n
let div31 = (d31b gt d31a) * abs(d31b - d31a) / 3 * f31_ghz * 1e9

* figures
let step_15_16_pct = 100 * (tran2.f16_ghz - tran1.f15_ghz) / tran1.f15_ghz
let band_top_pct = 100 * (tran4.f31_ghz - 2.5) / 2.5
let band_bottom_pct = 100 * (2.5 - tran3.f0_ghz) / 2.5
let tap_peak_code16_v = tran2.tap_peak_v
let f_code0_ghz = tran3.f0_ghz
let f_code15_ghz = tran1.f15_ghz
let f_code16_ghz = tran2.f16_ghz
let f_code31_ghz = tran4.f31_ghz
let div_ratio_code16 = tran2.div16
let div_ratio_code0 = tran3.div0
let div_ratio_code31 = tran4.div31
print f_code0_ghz f_code15_ghz f_code16_ghz f_code31_ghz step_15_16_pct band_top_pct band_bottom_pct tap_peak_code16_v
print div_ratio_code0 div_ratio_code16 div_ratio_code31
.endc

.end
