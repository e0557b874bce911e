qro standby current with en held low, from a transient after the supply has settled

* top level, above the listed blocks
.include $ROOT/circuits/qro_top.sp

* supplies
* The supply ramps from 0 and every node starts at 0 (uic), as at power-up.
* The bench parts have their own supply.
vdd vdd 0 pwl(0 0 1n {vdd})
vdl vdl 0 pwl(0 0 1n {vdd})

* bias generator, the datasheet's 50 uA sunk from iref, rising with the supply
ibias iref 0 pwl(0 0 1n 50u)

* en held low through a gate-like source
ven ens 0 0
ren ens en 1k

* code 16, Vctrl 0.6 V, calibration not done, each through a source impedance
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 pwl(0 0 1n {vdd})
rk0 k0 code0 1k
rk1 k1 code1 1k
rk2 k2 code2 1k
rk3 k3 code3 1k
rk4 k4 code4 1k
vct vcts 0 0.6
rct vcts vctrl 1k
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
save i(vdd) v(vdd) v(en)

* run from power-up
* The reference filter is bypassed while en is low, so every node has
* settled long before the last 200 ns, over which the currents are taken.
tran 1n 1u uic
meas tran en_max max v(en) from=10n to=1u
meas tran idd avg i(vdd) from=800n to=1u

* current still changing at the end, which would mean an unsettled run
meas tran idd_late avg i(vdd) from=900n to=1u
meas tran idd_early avg i(vdd) from=800n to=900n

* figures
let standby_ua = -idd * 1e6
let drift_ua = (idd_early - idd_late) * 1e6
let en_max_mv = en_max * 1e3
print standby_ua drift_ua en_max_mv
.endc

.end
