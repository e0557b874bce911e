div4 division ratio at the taps' swing, clock arriving after enable

* supplies
* The divider has its own source so that current_ma excludes the bench parts.
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias
* The chip's 50 uA sunk from a PMOS diode, copied and switched by en as at
* the top level
iref pref 0 50u
xpr pref pref vdl vdl sg13_lv_pmos w=10u l=1u ng=5
xpm ibs pref vdl vdl sg13_lv_pmos w=10u l=1u ng=5
xps ib enb ibs vdl sg13_lv_pmos w=4u l=0.13u ng=2

* enable
* en rises at 1 ns through a gate-like source impedance, into the top
* level's own inverter
ven ens 0 pulse(0 {vdd} 1n 50p 50p 1u 2u)
ren ens en 1k
xien enb en vdl 0 sg13g2_inv_2

* ring tap
* The ring's swing reaches the divider about 10 ns after en, so the clock
* starts at 11 ns. Common mode and amplitude are the taps' own (ring bench):
* 0.087 V a side (the least, at ss_hot), and 0.07 V for 80% of it, through
* 300 ohm.
.param fin=2.5g amp=0.087 start=11n
vsp sp 0 sin({vdd - 0.125} {amp} {fin} {start} 0 0)
vsn sn 0 sin({vdd - 0.125} {amp} {fin} {start} 0 180)
rsp sp inp 300
rsn sn inn 300

* divider under test
xdut inp inn out ib enb vdd 0 div4

* next stage
* calibration counter input
xload outl out vdl 0 sg13g2_inv_2
cload out 0 5f
cwl outl 0 3f

.control
save v(out) v(vdd) i(vdd)

* Each run counts output edges from 5 ns after the clock starts. The edge
* times are preset to 0, so a divider that gives too few edges reads a ratio
* of 0 (the failed measures are listed in may_fail).

* 2.5 GHz, full swing, with the supply current
tran 2p 32n
meas tran vsupply avg v(vdd) from=0.5n to=0.9n
let vh = vsupply / 2
let ta = 0
let tb = 0
meas tran ta when v(out)=$&vh rise=1 from=16n
meas tran tb when v(out)=$&vh rise=9 from=16n
let ratio_2g5 = (tb gt ta) * abs(tb - ta) / 8 * 2.5e9
meas tran idd avg i(vdd) from=16n to=32n
let current_ma = -idd * 1e3
print ratio_2g5 current_ma

* 1.5 GHz, full swing
alterparam fin=1.5g
reset
tran 2p 38n
meas tran vsupply avg v(vdd) from=0.5n to=0.9n
let vh = vsupply / 2
let ta = 0
let tb = 0
meas tran ta when v(out)=$&vh rise=1 from=16n
meas tran tb when v(out)=$&vh rise=7 from=16n
let ratio_1g5 = (tb gt ta) * abs(tb - ta) / 6 * 1.5e9
print ratio_1g5

* 4 GHz, full swing
alterparam fin=4g
reset
tran 2p 30n
meas tran vsupply avg v(vdd) from=0.5n to=0.9n
let vh = vsupply / 2
let ta = 0
let tb = 0
meas tran ta when v(out)=$&vh rise=1 from=16n
meas tran tb when v(out)=$&vh rise=11 from=16n
let ratio_4g = (tb gt ta) * abs(tb - ta) / 10 * 4e9
print ratio_4g

* 1.5 GHz, 80% of the swing
alterparam fin=1.5g
alterparam amp=0.07
reset
tran 2p 38n
meas tran vsupply avg v(vdd) from=0.5n to=0.9n
let vh = vsupply / 2
let ta = 0
let tb = 0
meas tran ta when v(out)=$&vh rise=1 from=16n
meas tran tb when v(out)=$&vh rise=7 from=16n
let ratio_1g5_low = (tb gt ta) * abs(tb - ta) / 6 * 1.5e9
print ratio_1g5_low

* 4 GHz, 80% of the swing
alterparam fin=4g
reset
tran 2p 30n
meas tran vsupply avg v(vdd) from=0.5n to=0.9n
let vh = vsupply / 2
let ta = 0
let tb = 0
meas tran ta when v(out)=$&vh rise=1 from=16n
meas tran tb when v(out)=$&vh rise=11 from=16n
let ratio_4g_low = (tb gt ta) * abs(tb - ta) / 10 * 4e9
print ratio_4g_low
.endc

.end
