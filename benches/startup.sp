start-up from all nodes at 0 at codes 16, 0 and 31, and from vbp at VDD, with analog power at code 16

* reltol 1e-3 over the configuration's 1e-4, for the whole-circuit transient
* (qro/spice.py, TRANSIENT_OPTIONS, and design notes, "CI time")
.option reltol=1e-3

* top level, above the listed blocks
.include $ROOT/circuits/qro_top.sp

* supplies
* The supply ramps from 0 and every node starts at 0 (uic), but vbp in the
* last case, which starts at VDD. Loads and the bias generator have their
* own supply, outside the power figure.
* With ramp = 0 the supplies stand at VDD from the start, for the settled
* power case at the end.
.param ramp = 1
vdd vdd 0 pwl(0 {(1 - ramp) * vdd} 1n {vdd})
vdl vdl 0 pwl(0 {(1 - ramp) * vdd} 1n {vdd})

* bias generator, 50 uA sunk from iref by an NMOS mirror
ibias vdl nref 50u
xgr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xgm iref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* enable 50 ns after the supply, once the generator has settled iref
ven ens 0 pwl(0 0 50n 0 50.05n {vdd})
ren ens en 1k

* code 16, or 0 with msb = 0, or 31 with lsbs = 1; Vctrl 0.6 V; each
* through a source impedance
.param msb = 1 lsbs = 0 vbp_high = 0
vk0 k0 0 pwl(0 0 1n {lsbs * vdd})
vk1 k1 0 pwl(0 0 1n {lsbs * vdd})
vk2 k2 0 pwl(0 0 1n {lsbs * vdd})
vk3 k3 0 pwl(0 0 1n {lsbs * vdd})
vk4 k4 0 pwl(0 0 1n {msb * vdd})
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

.ic v(xdut.vbp)={vbp_high * vdd}
xdut vdd 0 iref en vctrl div_clk code0 code1 code2 code3 code4 cal_done clk_i clk_q qro_top

* next stages
* buffer loads as the clock tree's first inverter, and the counter's input
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f
xld ld div_clk vdl 0 sg13g2_inv_2
cld div_clk 0 5f

.control
save v(vdd) v(en) v(xdut.r4p) v(xdut.r4n) v(clk_i) v(div_clk) i(vdd)

* run from power-up
* A 10 ps step limit resolves the envelope and the power that this bench
* reads, and lets the 50 ns before en go by in long steps.
tran 10p 80n uic
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran vsupply avg v(vdd) from=70n to=80n
let vh = vsupply / 2

* start: differential tap at 80% of its final peak
meas tran t_en when v(en)=$&vh rise=1
meas tran v_final max vd from=75n to=80n
let v80 = 0.8 * v_final
meas tran t_up when vd=$&v80 rise=1 from=$&t_en
let t_start_ns = (t_up - t_en) * 1e9

* outputs running at the end
meas tran ti1 when v(clk_i)=$&vh rise=2 from=75n
meas tran ti2 when v(clk_i)=$&vh rise=7 from=75n
let f_ghz = 5 / (ti2 - ti1) / 1e9
meas tran td1 when v(div_clk)=$&vh rise=1 from=74n
meas tran td2 when v(div_clk)=$&vh rise=2 from=74n
let div_ghz = 1 / (td2 - td1) / 1e9

* analog power over the last 10 ns, while the reference still recharges
* the DAC's filter capacitors from power-up (about 60 ns to settle)
meas tran idd avg i(vdd) from=70n to=80n
let power_startup_mw = -idd * vsupply * 1e3
print t_start_ns v_final f_ghz div_ghz power_startup_mw

* code 0
alterparam msb = 0
reset
tran 10p 80n uic
meas tran vsupply avg v(vdd) from=70n to=80n
let vh = vsupply / 2
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran t_en when v(en)=$&vh rise=1
meas tran v_final max vd from=75n to=80n
let v80 = 0.8 * v_final
meas tran t_up when vd=$&v80 rise=1 from=$&t_en
let t_start_code0_ns = (t_up - t_en) * 1e9
print t_start_code0_ns

* code 31
alterparam msb = 1
alterparam lsbs = 1
reset
tran 10p 80n uic
meas tran vsupply avg v(vdd) from=70n to=80n
let vh = vsupply / 2
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran t_en when v(en)=$&vh rise=1
meas tran v_final max vd from=75n to=80n
let v80 = 0.8 * v_final
meas tran t_up when vd=$&v80 rise=1 from=$&t_en
let t_start_code31_ns = (t_up - t_en) * 1e9
print t_start_code31_ns

* code 16 with vbp starting at VDD
alterparam lsbs = 0
alterparam vbp_high = 1
reset
tran 10p 80n uic
meas tran vsupply avg v(vdd) from=70n to=80n
let vh = vsupply / 2
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran t_en when v(en)=$&vh rise=1
meas tran v_final max vd from=75n to=80n
let v80 = 0.8 * v_final
meas tran t_up when vd=$&v80 rise=1 from=$&t_en
let t_start_vbp_high_ns = (t_up - t_en) * 1e9
print t_start_vbp_high_ns

* analog power at code 16 in operation: the supply and the reference
* settled before en (operating point), en at 50 ns, the same window
alterparam vbp_high = 0
alterparam ramp = 0
reset
tran 10p 80n
meas tran vsupply avg v(vdd) from=70n to=80n
meas tran idd avg i(vdd) from=70n to=80n
let power_mw = -idd * vsupply * 1e3
print power_mw
.endc

.end
