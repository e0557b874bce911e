start-up from power-up at codes 16, 0 and 31, and with vbp held at VDD until enable, with analog power at code 16

* reltol 1e-3 over the configuration's 1e-4, for the whole-circuit transient
* (qro/spice.py, TRANSIENT_OPTIONS, and design notes, "CI time")
.option reltol=1e-3

* top level, above the listed blocks
.include $ROOT/circuits/qro_top.sp

* supplies
* Every node starts at 0 (uic) and the supply ramps over 1 us. Loads and the
* bias generator have their own supply, outside the power figure.
vdd vdd 0 pwl(0 0 1u {vdd})
vdl vdl 0 pwl(0 0 1u {vdd})

* bias generator, the datasheet's 50 uA sunk from iref, rising with the supply
ibias iref 0 pwl(0 0 1u 50u)

* enable 300 ns after the supply has reached VDD, as the datasheet requires,
* from a kit buf_1, the driver that the datasheet names
ven ens 0 pwl(0 0 1.3u 0 1.30005u {vdd})
xen en ens vdl 0 sg13g2_buf_1

* code 16, or 0 with msb = 0, or 31 with lsbs = 1; Vctrl 0.6 V; each
* through a source impedance
.param msb = 1 lsbs = 0 hold = 0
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

xdut vdd 0 iref en vctrl div_clk code0 code1 code2 code3 code4 cal_done clk_i clk_q qro_top

* vbp hold
* A kit PMOS from vdd holds vbp near VDD until en rises, in the hold case
* alone. It is 10 um wide to overcome the replica follower's 300 uA sink
* with 70 to 100 mV of drop (vbp_held_v). Otherwise its gate follows the
* supply and it stays off as a load on vbp.
vhg hgs 0 pwl(0 0 1u {(1 - hold) * vdd} 1.3u {(1 - hold) * vdd} 1.30005u {vdd})
rhg hgs hg 1k
xhold xdut.vbp hg vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* step pacer
* ngspice keeps one step limit for a whole run, and with a 20 ps limit
* through the 1.3 us before en one case had not finished after 8 minutes.
* This source and its RC, connected to nothing else, switch on 5 ns before
* en: the truncation error of its 10 GHz sine then holds the step near
* 11 ps, which resolves the ring's envelope (start at code 16 at typ 9.15 ns
* against 8.94 ns with 4 ps steps), while the power-up goes by in steps of
* up to 1 ns.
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
save v(vdd) v(en) v(xdut.r4p) v(xdut.r4n) v(clk_i) v(xdut.vbp) i(vdd)
set wr_vecnames
set wr_singlescale

* code 16, with the analog power over the last 10 ns
* Data is kept from 10 ns before en and put on a 5 ps grid for the
* start-up measure (benches/startup_post.py).
tran 5p 1.36u 1.29u 1n uic
meas tran vsupply avg v(vdd) from=1.35u to=1.36u
meas tran idd avg i(vdd) from=1.35u to=1.36u
let power_mw = -idd * vsupply * 1e3
meas tran vbp_at_en_v find v(xdut.vbp) at=1.2999u
print power_mw vbp_at_en_v
let vd = v(xdut.r4p) - v(xdut.r4n)
linearize vd v(en) v(clk_i) v(vdd)
wrdata startup_code16.txt vd v(en) v(clk_i) v(vdd)

* code 0
alterparam msb = 0
reset
tran 5p 1.36u 1.29u 1n uic
let vd = v(xdut.r4p) - v(xdut.r4n)
linearize vd v(en) v(clk_i) v(vdd)
wrdata startup_code0.txt vd v(en) v(clk_i) v(vdd)

* code 31
alterparam msb = 1
alterparam lsbs = 1
reset
tran 5p 1.36u 1.29u 1n uic
let vd = v(xdut.r4p) - v(xdut.r4n)
linearize vd v(en) v(clk_i) v(vdd)
wrdata startup_code31.txt vd v(en) v(clk_i) v(vdd)

* code 16 with vbp held at VDD until en
alterparam lsbs = 0
alterparam hold = 1
reset
tran 5p 1.36u 1.29u 1n uic
meas tran vbp_held_v find v(xdut.vbp) at=1.2999u
print vbp_held_v
let vd = v(xdut.r4p) - v(xdut.r4n)
linearize vd v(en) v(clk_i) v(vdd)
wrdata startup_vbp_high.txt vd v(en) v(clk_i) v(vdd)
.endc

.end
