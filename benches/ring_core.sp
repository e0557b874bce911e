ring core alone: frequency at codes 15 and 16, Vctrl 0.6 V, with ideal bias and tap loads

* The drawn ring core on its own, for its configuration: no block that is not
* drawn takes part. What the top level gives the core is modelled here: the
* reference current, the enables, the code pins, vmid, the taps' loads and
* the replica loop that sets vbp. The whole-circuit ring bench (ring.sp)
* runs the same codes with every block, for qro's configuration.

* reltol 1e-3 over the configuration's 1e-4, for the transient
* (qro/spice.py, TRANSIENT_OPTIONS, and design notes, "CI time")
.option reltol=1e-3

* supplies
vdd vdd 0 {vdd}

* reference: the 50 uA that the iref pin sinks
iref iref 0 50u

* enable at 0.5 ns; enb and fast are its complement (cal_done is high)
ven en 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
venb enb 0 pulse({vdd} 0 0.5n 50p 50p 1u 2u)
vfast fast 0 pulse({vdd} 0 0.5n 50p 50p 1u 2u)

* vmid: 0.525 VDD, the replica divider's midpoint
bmid vmid 0 v = 0.525 * v(vdd)

* code: bits 0 to 3 from low, bit 4 from high, as the code buffers drive them
.param low = 1 high = 0
vk0 k0 0 {low * vdd}
vk1 k1 0 {low * vdd}
vk2 k2 0 {low * vdd}
vk3 k3 0 {low * vdd}
vk4 k4 0 {high * vdd}
rk0 k0 d0 300
rk1 k1 d1 300
rk2 k2 d2 300
rk3 k3 d3 300
rk4 k4 d4 300
vct vcts 0 0.6
rct vcts vctrl 1k

xdut r1p r1n r2p r2n r3p r3n r4p r4n vbp vbn iref vctrl vmid en enb fast
+ d0 d1 d2 d3 d4 vdd 0 ring_core

* replica loop
* A drawn delay cell with one side fully on stands for the replica half
* cell; its on-side output is held at 0.67 VDD, a swing of 0.33 VDD, by an
* ideal amplifier of gain 50 with a 2 ns pole, which sets vbp as the
* replica_bias block does. It leaves at most 6 mV of error over vbp's range.
xrep vdd 0 rp rn vbn vbp vdd 0 dcell
bref vref 0 v = 0.67 * v(vdd)
bota vo 0 v = max(0, min(v(vdd), 0.3 + 50 * (v(rn) - v(vref))))
rota vo vbp 2k
cota vbp 0 1p

* tap loads
* each tap carries one CML input stage (about 45 fF, buffer bench) and
* about 10 fF of wire to it
cl1p r1p 0 55f
cl1n r1n 0 55f
cl2p r2p 0 55f
cl2n r2n 0 55f
cl3p r3p 0 55f
cl3n r3n 0 55f
cl4p r4p 0 55f
cl4n r4n 0 55f

* start: r1p pulled low for 2 ns after en, as the top level's start-up pull does
ikick r1p 0 pulse(0 50u 0.5n 50p 50p 2n 1u)

.control
save v(vdd) v(r4p) v(r4n) v(vbp) v(rn) v(vref)
tran 4p 34n
let vd = v(r4p) - v(r4n)
meas tran t15a when vd=0 rise=1 from=24n
meas tran t15b when vd=0 rise=16 from=24n
let f15_ghz = 15 / (t15b - t15a) / 1e9
let repe = v(rn) - v(vref)
meas tran rep_error_v avg repe from=24n to=34n

alterparam low = 0
alterparam high = 1
reset
tran 4p 34n
let vd = v(r4p) - v(r4n)
meas tran t16a when vd=0 rise=1 from=24n
meas tran t16b when vd=0 rise=16 from=24n
let f16_ghz = 15 / (t16b - t16a) / 1e9
meas tran vbp_v avg v(vbp) from=24n to=34n

let step_15_16_pct = 100 * (tran2.f16_ghz - tran1.f15_ghz) / tran1.f15_ghz
let f_code15_ghz = tran1.f15_ghz
let f_code16_ghz = tran2.f16_ghz
let vbp_code16_v = tran2.vbp_v
let rep_error_code15_mv = 1e3 * tran1.rep_error_v
print step_15_16_pct f_code15_ghz f_code16_ghz vbp_code16_v rep_error_code15_mv
.endc

.end
