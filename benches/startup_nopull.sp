start-up from all nodes at 0 at code 16 with the tap pull held off

* top level, above the listed blocks
* qro_top with the start-up pull's gate held at vss, made by make build
* from circuits/qro_top.sp; the pull device stays as a load
.include $ROOT/build/qro_top_nopull.sp

* supplies
* The supply ramps from 0 and every node starts at 0 (uic). Loads and the
* bias generator have their own supply.
vdd vdd 0 pwl(0 0 1n {vdd})
vdl vdl 0 pwl(0 0 1n {vdd})

* bias generator, 50 uA sunk from iref by an NMOS mirror
ibias vdl nref 50u
xgr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xgm iref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* enable 50 ns after the supply, once the generator has settled iref
ven ens 0 pwl(0 0 50n 0 50.05n {vdd})
ren ens en 1k

* code 16, Vctrl 0.6 V; each through a source impedance
.param msb = 1 lsbs = 0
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

xdut vdd 0 iref en vctrl div_clk code0 code1 code2 code3 code4 cal_done clk_i clk_q qro_top_nopull

* next stages
* buffer loads as the clock tree's first inverter, and the counter's input
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f
xld ld div_clk vdl 0 sg13g2_inv_2
cld div_clk 0 5f

.control
save v(vdd) v(en) v(xdut.r4p) v(xdut.r4n)
tran 4p 80n uic
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran vsupply avg v(vdd) from=70n to=80n
let vh = vsupply / 2

* start: differential tap at 80% of its final peak, as in the startup bench
meas tran t_en when v(en)=$&vh rise=1
meas tran v_final max vd from=75n to=80n
let v80 = 0.8 * v_final
meas tran t_up when vd=$&v80 rise=1 from=$&t_en
let t_start_nopull_ns = (t_up - t_en) * 1e9
print t_start_nopull_ns v_final
.endc

.end
