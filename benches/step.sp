ring frequency after code steps of 8 and of 1, against the logic's settle time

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

* code 24, then 16 at 60 ns, then 17 at 160 ns
* Each bit switches with a logic edge through a gate's source impedance.
vk0 k0 0 pwl(0 0 160n 0 160.05n {vdd})
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 pwl(0 {vdd} 60n {vdd} 60.05n 0)
vk4 k4 0 {vdd}
rk0 k0 code0 1k
rk1 k1 code1 1k
rk2 k2 code2 1k
rk3 k3 code3 1k
rk4 k4 code4 1k
vct vcts 0 0.6
rct vcts vctrl 1k

* calibration not done, as while the logic searches, so the DAC's
* reference filter is bypassed
vdn dns 0 0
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
save v(vdd) v(clk_i)
tran 4p 240n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup

* The logic opens its next window 2 refclk periods (12.8 ns) after it moves
* the code, and counts for 102.4 ns. Each figure compares 10 periods from
* that moment with 10 periods at the end of the window.
meas tran a1 when v(clk_i)=$&vh rise=1 from=72.8n
meas tran b1 when v(clk_i)=$&vh rise=11 from=72.8n
meas tran c1 when v(clk_i)=$&vh rise=1 from=145n
meas tran d1 when v(clk_i)=$&vh rise=11 from=145n
meas tran a2 when v(clk_i)=$&vh rise=1 from=172.8n
meas tran b2 when v(clk_i)=$&vh rise=11 from=172.8n
meas tran c2 when v(clk_i)=$&vh rise=1 from=228n
meas tran d2 when v(clk_i)=$&vh rise=11 from=228n
let f8_early = 10 / (b1 - a1)
let f8_final = 10 / (d1 - c1)
let f1_early = 10 / (b2 - a2)
let f1_final = 10 / (d2 - c2)
let settle_8_pct = 100 * abs(f8_early - f8_final) / f8_final
let settle_1_pct = 100 * abs(f1_early - f1_final) / f1_final
let f_code16_early_ghz = f8_early / 1e9
let f_code16_ghz = f8_final / 1e9
let f_code17_early_ghz = f1_early / 1e9
let f_code17_ghz = f1_final / 1e9
print settle_8_pct settle_1_pct f_code16_early_ghz f_code16_ghz f_code17_early_ghz f_code17_ghz
.endc

.end
