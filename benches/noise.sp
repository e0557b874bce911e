phase-noise estimates at 1 MHz from .noise of the delay cell and of the bias chain

* top level, above the listed blocks
.include $ROOT/circuits/qro_top.sp

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* ring for A and the current exponent
* code 16 or 24 at Vctrl 0.6 V, the bias generator as an NMOS mirror
.param high = 0
ibias vdl nref 50u
xgr nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xgm iref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1
ven ens 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
ren ens en 1k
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

* bias chain at the same code
* The chip's generator is an ideal, noiseless 50 uA, so every noise source
* below is the chain's own. A fifth tail copy carries its current through
* 100 ohm, whose own noise is 2% of the tail's at 1 MHz.
iref2 bref 0 50u
iib vdd bib 50u
vbc bvc 0 0.6
vbe ben 0 {vdd}
vbeb benb 0 0
vb0 bd0 0 0
vb1 bd1 0 0
vb2 bd2 0 0
vb3 bd3 0 {high * vdd}
vb4 bd4 0 {vdd}
xbdac bvbn bref bvc bvmid ben benb benb bd0 bd1 bd2 bd3 bd4 vdd 0 tail_dac
xbrep bvbp bvbn bvmid bib ben benb vdd 0 replica_bias
xbb1 ba1 bb1 ba1 bb1 bvbn bvbp vdd 0 dcell
xbb2 ba2 bb2 ba2 bb2 bvbn bvbp vdd 0 dcell
xbb3 ba3 bb3 ba3 bb3 bvbn bvbp vdd 0 dcell
xbt tdrain bvbn 0 0 sg13_lv_nmos w=112u l=1u ng=16
rbt tdrain tsense 100
vbt tsense 0 dc 0.5 ac 1

* delay cell at balance
* Bias, inputs and the next cell's bias come from sources set to the chain's
* operating point, so the output noise is the cell's own. The next cell
* loads the outputs as in the ring.
vcn cvbn 0 0.6
vcp cvbp 0 0.2
vci cinp 0 dc 0.9 ac 1
vcj cinn 0 0.9
xcell cinp cinn coutp coutn cvbn cvbp vdd 0 dcell
xnext coutp coutn cnp cnn cvbn cvbp vdd 0 dcell

.control
option sparse

* results, kept in the constants plot
let vbn_op = 0
let vbp_op = 0
let itail_16 = 0
let itail_24 = 0
let sv_4cells = 0
let si_rel = 0
let a_v = 0
let f16 = 0
let f24 = 0

* operating point of the chain
op
let vbn_now = v(bvbn)
let vbp_now = v(bvbp)
let vin_now = v(ba1)
let const.vbn_op = vbn_now
let const.vbp_op = vbp_now
let const.itail_16 = -i(vbt)
alter vcn dc = $&vbn_now
alter vcp dc = $&vbp_now
alter vci dc = $&vin_now
alter vcj dc = $&vin_now

* cell white noise at 100 MHz, four cells
noise v(coutp, coutn) vci lin 2 100e6 101e6
setplot previous
let const.sv_4cells = 4 * onoise_spectrum[0] ^ 2
setplot const

* bias chain current noise at 1 MHz
noise v(tdrain) vbt lin 2 1e6 1.01e6
setplot previous
let const.si_rel = (onoise_spectrum[0] / 100) ^ 2 / const.itail_16 ^ 2
setplot const

* ring at code 16 for A and f
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
let vd = v(xdut.r4p) - v(xdut.r4n)
meas tran a_peak max vd from=24n to=34n
meas tran ta when v(clk_i)=$&vh rise=1 from=24n
meas tran tb when v(clk_i)=$&vh rise=16 from=24n
let const.a_v = a_peak
let const.f16 = 15 / (tb - ta)

* ring and tail current at code 24
alterparam high = 1
reset
op
let const.itail_24 = -i(vbt)
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran tc when v(clk_i)=$&vh rise=1 from=24n
meas tran td when v(clk_i)=$&vh rise=16 from=24n
let const.f24 = 15 / (td - tc)

* estimates
* The specification's cell formula, and frequency modulation by the whole
* chain's current noise, counted as common to the four tails (an upper bound).
setplot const
let f0 = 2.5e9
let fm = 1e6
let exponent = ln(f24 / f16) / ln(itail_24 / itail_16)
let pn_cell_dbc = 10 * log10(sv_4cells / (2 * pi * pi * a_v ^ 2) * (f0 / fm) ^ 2)
let pn_bias_dbc = 10 * log10((exponent * f0) ^ 2 * si_rel / (2 * fm ^ 2))
let pn_total_dbc = 10 * log10(10 ^ (pn_cell_dbc / 10) + 10 ^ (pn_bias_dbc / 10))
let f16_ghz = f16 / 1e9
print vbn_op vbp_op a_v f16_ghz exponent sv_4cells si_rel pn_cell_dbc pn_bias_dbc pn_total_dbc
.endc

.end
