dcell gain at balance in the ring's bias, loaded by the next cell

* supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* bias from the chip's generator and the tail DAC
iref iref 0 50u
iib vdd ib 50u
* code 16 at Vctrl 0.6 V, or code 31 at Vctrl at VDD with high = 1
.param high = 0
vctl vctrl 0 {0.6 + high * (vdd - 0.6)}
vd0 d0 0 {high * vdd}
vd1 d1 0 {high * vdd}
vd2 d2 0 {high * vdd}
vd3 d3 0 {high * vdd}
vd4 d4 0 {vdd}
xdac vbn iref vctrl vmid en enb 0 d0 d1 d2 d3 d4 vdd 0 tail_dac
xrep vbp vbn vmid ib en enb vdd 0 replica_bias

* balance level
* A cell whose outputs drive its inputs crosswise settles at balance, since
* the feedback is negative. Tied straight, the pair would latch.
xbal bp bn bn bp vbn vbp vdd 0 dcell

* cell under test
vip inp bp dc 0 ac 0.5
vin inn bn dc 0 ac 0.5 180
xdut inp inn outp outn vbn vbp vdd 0 dcell

* next stage and tap load
* 50 fF stands for the buffer or divider input on each tap
xnext outp outn nextp nextn vbn vbp vdd 0 dcell
ctp outp 0 50f
ctn outn 0 50f
cnp nextp 0 50f
cnn nextn 0 50f

.control
let balance = vector(2)
let dut = vector(2)
let next = vector(2)

* calibrated current, code 16 at Vctrl 0.6 V
op
let vbp_v = v(vbp)
print vbp_v
let const.balance[0] = abs(v(bp) - v(bn))
let const.dut[0] = abs(v(outp) - v(outn))
let const.next[0] = abs(v(nextp) - v(nextn))
ac dec 20 1e6 1e11
let vd = v(outp) - v(outn)
let vdm = mag(vd)
meas ac gain_cal find vdm at=1e7
let gdb = db(vd)
meas ac gdb0 find gdb at=1e7
let g3 = gdb0 - 3
meas ac fp when gdb=g3
let fp_ghz = fp / 1e9
print gain_cal fp_ghz

* highest current, code 31 at Vctrl at VDD
alterparam high = 1
reset
op
let vbp_max_v = v(vbp)
print vbp_max_v
let const.balance[1] = abs(v(bp) - v(bn))
let const.dut[1] = abs(v(outp) - v(outn))
let const.next[1] = abs(v(nextp) - v(nextn))
ac dec 20 1e6 1e11
let vd = v(outp) - v(outn)
let vdm = mag(vd)
meas ac gain_max find vdm at=1e7
print gain_max

* largest differential output of each cell over both points
let imbalance_balance_mv = 1e3 * vecmax(const.balance)
let imbalance_dut_mv = 1e3 * vecmax(const.dut)
let imbalance_next_mv = 1e3 * vecmax(const.next)
print imbalance_balance_mv imbalance_dut_mv imbalance_next_mv
.endc

.end
