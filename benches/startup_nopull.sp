start-up from power-up at code 16 with the tap pull held off

* top level, above the listed blocks
* qro_top with the start-up pull's gate held at vss, made by make build
* from circuits/qro_top.sp; the pull device stays as a load
.include $ROOT/build/qro_top_nopull.sp

* supplies
* Every node starts at 0 (uic) and the supply ramps over 1 us, as in the
* startup bench. Loads and the bias generator have their own supply.
vdd vdd 0 pwl(0 0 1u {vdd})
vdl vdl 0 pwl(0 0 1u {vdd})

* bias generator, the datasheet's 50 uA sunk from iref, rising with the supply
ibias iref 0 pwl(0 0 1u 50u)

* enable 300 ns after the supply has reached VDD, from a kit buf_1
ven ens 0 pwl(0 0 1.3u 0 1.30005u {vdd})
xen en ens vdl 0 sg13g2_buf_1

* code 16, Vctrl 0.6 V; each through a source impedance
.param msb = 1 lsbs = 0
vk0 k0 0 pwl(0 0 1u {lsbs * vdd})
vk1 k1 0 pwl(0 0 1u {lsbs * vdd})
vk2 k2 0 pwl(0 0 1u {lsbs * vdd})
vk3 k3 0 pwl(0 0 1u {lsbs * vdd})
vk4 k4 0 pwl(0 0 1u {msb * vdd})
rk0 k0 code0 1k
rk1 k1 code1 1k
rk2 k2 code2 1k
rk3 k3 code3 1k
rk4 k4 code4 1k
vct vcts 0 pwl(0 0 1u 0.6)
rct vcts vctrl 1k

* calibration not done, as while the logic searches, so the DAC's
* reference filter is bypassed
vdn dns 0 0
rdn dns cal_done 1k

xdut vdd 0 iref en vctrl div_clk code0 code1 code2 code3 code4 cal_done clk_i clk_q qro_top_nopull

* step pacer
* ngspice keeps one step limit for a whole run, and with a 20 ps limit
* through the 1.3 us before en one case had not finished after 8 minutes.
* This source and its RC, connected to nothing else, switch on 5 ns before
* en: the truncation error of its 10 GHz sine then holds the step near
* 11 ps, while the power-up goes by in steps of up to 1 ns. This start grows
* from a numerical imbalance, which the step sets: at typ it read 9.88 ns
* against 9.70 ns with 4 ps steps, in half the time.
vpace pace 0 sin(0 1 10G 1.295u)
rpace pace pacer 1
cpace pacer 0 1p

* next stages
* buffer loads as the clock tree's first inverter, and the counter's input
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f
xld ld div_clk vdl 0 sg13g2_inv_2
cld div_clk 0 5f

.control
save v(vdd) v(en) v(xdut.r4p) v(xdut.r4n) v(clk_i)
set wr_vecnames
set wr_singlescale

* start time by benches/startup_post.py, as in the startup bench
tran 5p 1.36u 1.29u 1n uic
let vd = v(xdut.r4p) - v(xdut.r4n)
linearize vd v(en) v(clk_i) v(vdd)
wrdata startup_nopull.txt vd v(en) v(clk_i) v(vdd)
.endc

.end
