phase-noise estimates at 1 MHz from .noise of the delay cell, the bias chain and the replica loop

* top level, above the listed blocks
.include $ROOT/circuits/qro_top.sp

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* ring for A, f0, the current exponent and df/dvref
* code 16 or 24 at Vctrl 0.6 V, the datasheet's 50 uA sunk from iref
.param high = 0
ibias iref 0 50u
ven ens 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
xen en ens vdl 0 sg13g2_buf_1
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 {high * vdd}
vk4 k4 0 {vdd}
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
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f
xld ld div_clk vdl 0 sg13g2_inv_2
cld div_clk 0 5f

* loads that move the ring's vref alone, sized on the chain below
rvl xdut.xrep.xloop.vref 0 1e12
rvh vdd xdut.vmid 1e12

* bias chain and delay cell at the same code
* The chain is wired as the top level wires it, its pins fed through
* 1 kohm. One cell is held at balance with its outputs crossed and drives
* the cell under test, which drives the last two. The cell under test draws
* its supply through 1 ohm, so the noise of bsense is its own tail's
* current. The post script sums each term's devices from the listings.
ibg biref 0 50u
vben bens 0 {vdd}
rben bens ben 1k
vbenb benbs 0 0
rbenb benbs benb 1k
vbfast bfasts 0 0
rbfast bfasts bfast 1k
vbct bvcts 0 dc 0.6 ac 1
rbct bvcts bvctrl 1k
rbd0 k0 bd0 1k
rbd1 k1 bd1 1k
rbd2 k2 bd2 1k
rbd3 k3 bd3 1k
rbd4 k4 bd4 1k
xbr bib biref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xbdac bvbn biref bvctrl bvmid ben benb bfast bd0 bd1 bd2 bd3 bd4 vdd 0 tail_dac
xbrep bvbp bvbn bvmid bib ben benb vdd 0 replica_bias
cbwb bvbp 0 20f
* held at balance, outputs crossed
xbbal ba bb bb ba bvbn bvbp vdd 0 dcell
* under test, its supply through 1 ohm
xbdut bb ba bcp bcn bvbn bvbp bsense 0 dcell
rbsense vdd bsense 1
xbnext bcp bcn bnp bnn bvbn bvbp vdd 0 dcell
xblast bnp bnn blp bln bvbn bvbp vdd 0 dcell

* probe loads for the sizing
rbvl xbrep.xloop.vref 0 1e12
rbvh vdd bvmid 1e12

.control
option sparse

* results, kept in the constants plot
let itail_16 = 0
let itail_24 = 0
let vbn_op = 0
let vbp_op = 0
let vin_op = 0
let vref_open = 0
let vmid_open = 0
let vref_a = 0
let vmid_a = 0
let vref_b = 0
let vmid_b = 0
let supply = 0
let a_v = 0
let f16 = 0
let f24 = 0
let f16_moved = 0
let vbp16 = 0
let vbp16_moved = 0
let vref16 = 0
let vref16_moved = 0

* operating point of the chain at code 16, and each cell's imbalance
op
let const.vbn_op = v(bvbn)
let const.vbp_op = v(bvbp)
let const.vin_op = v(ba)
let const.itail_16 = (v(vdd) - v(bsense)) / 1
let const.vref_open = v(xbrep.xloop.vref)
let const.vmid_open = v(bvmid)
let const.supply = v(vdd)
let imbalance_xbbal_mv = 1e3 * (v(bb) - v(ba))
let imbalance_xbdut_mv = 1e3 * (v(bcp) - v(bcn))
let imbalance_xbnext_mv = 1e3 * (v(bnp) - v(bnn))
let imbalance_xblast_mv = 1e3 * (v(blp) - v(bln))
print imbalance_xbbal_mv imbalance_xbdut_mv imbalance_xbnext_mv imbalance_xblast_mv

* loads that move vref by 10 mV and vmid by nothing
* A load on vref also pulls vmid, the Vctrl pair's reference, so a second
* load feeds vmid. The divider's transfer resistances from two probe
* operating points give both.
alter rbvl = 1e5
op
let const.vref_a = v(xbrep.xloop.vref)
let const.vmid_a = v(bvmid)
alter rbvl = 1e12
alter rbvh = 1e5
op
let const.vref_b = v(xbrep.xloop.vref)
let const.vmid_b = v(bvmid)
alter rbvh = 1e12
setplot const
let draw_a = vref_a / 1e5
let feed_b = (supply - vmid_b) / 1e5
let z11 = (vref_open - vref_a) / draw_a
let z21 = (vmid_open - vmid_a) / draw_a
let z12 = (vref_b - vref_open) / feed_b
let z22 = (vmid_b - vmid_open) / feed_b
let draw = 0.01 / (z11 - z12 * z21 / z22)
let feed = draw * z21 / z22
let vref_load = (vref_open - 0.01) / draw
* A vmid that the vref load does not reach needs no second load.
let vmid_load = 1e12
if abs(z21) > 1e-3 * z11
  let vmid_load = (supply - vmid_open) / feed
end
print z11 z21 vref_load vmid_load

* noise runs, each with every device's share
set filetype=ascii
noise v(bcp, bcn) vbct dec 10 1e5 2e9 1
setplot previous
write cell_noise.raw
noise v(bsense) vbct dec 10 1e5 2e9 1
setplot previous
write tail_noise.raw
noise v(bvbp) vbct dec 10 1e5 2e9 1
setplot previous
write vbp_noise.raw
noise v(xbrep.xloop.rep) vbct dec 10 1e5 2e9 1
setplot previous
write rep_noise.raw

* ring at code 16 for A, f0, vbp and vref
* The transients ease reltol to 1e-3, as the other whole-circuit transients
* do; the operating points and noise runs above keep 1e-4.
option reltol=1e-3
* The code-24 operating point reads bsense after this save.
save v(vdd) v(bsense) v(clk_i) v(xdut.r4p) v(xdut.r4n) v(xdut.vbp) v(xdut.xrep.xloop.vref)
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran a_peak max vd from=24n to=34n
meas tran ta when v(clk_i)=$&vh rise=1 from=24n
meas tran tb when v(clk_i)=$&vh rise=16 from=24n
meas tran vbp_mean avg v(xdut.vbp) from=24n to=34n
meas tran vref_mean avg v(xdut.xrep.xloop.vref) from=24n to=34n
let const.a_v = a_peak
let const.f16 = 15 / (tb - ta)
let const.vbp16 = vbp_mean
let const.vref16 = vref_mean

* ring at code 16 with vref moved
setplot const
alter rvl = $&vref_load
alter rvh = $&vmid_load
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran ta when v(clk_i)=$&vh rise=1 from=24n
meas tran tb when v(clk_i)=$&vh rise=16 from=24n
meas tran vbp_mean avg v(xdut.vbp) from=24n to=34n
meas tran vref_mean avg v(xdut.xrep.xloop.vref) from=24n to=34n
let const.f16_moved = 15 / (tb - ta)
let const.vbp16_moved = vbp_mean
let const.vref16_moved = vref_mean

* tail current and ring at code 24, vref back in place
alterparam high = 1
reset
option reltol=1e-4
op
let const.itail_24 = (v(vdd) - v(bsense)) / 1
option reltol=1e-3
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran tc when v(clk_i)=$&vh rise=1 from=24n
meas tran td when v(clk_i)=$&vh rise=16 from=24n
let const.f24 = 15 / (td - tc)

setplot const
let f16_ghz = f16 / 1e9
print vbn_op vbp_op vin_op itail_16 itail_24 a_v f16 f24 f16_moved vbp16 vbp16_moved vref16 vref16_moved f16_ghz
.endc

.end
