cml2cmos buffer delay, duty cycle, current and input capacitance at 2.5 GHz

* supplies
* The buffer has its own source so that current_ma excludes the load gate.
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias
* 50 uA from the bias generator, sourced into ib by a PMOS mirror as at the top level
iref pref 0 50u
xpr pref pref vdl vdl sg13_lv_pmos w=4u l=1u ng=1
xpm ib pref vdl vdl sg13_lv_pmos w=4u l=1u ng=1

* enable
* enb falls at 2 ns through a gate-like source impedance
venb enbs 0 pulse({vdd} 0 2n 30p 30p 100n 200n)
renb enbs enb 2k

* ring tap
* 2.5 GHz, common mode vdd - 0.18 V, 220 ohm. 0.1 V peak a side gives the
* 0.2 V differential peak of the ring's taps (0.18 V to 0.21 V at code 16).
vsp sp 0 sin({vdd-0.18} 0.1 2.5g 0 0 0)
vsn sn 0 sin({vdd-0.18} 0.1 2.5g 0 0 180)
rsp sp inp 220
rsn sn inn 220

* buffer under test
xdut inp inn out ib enb pb vdd 0 cml2cmos

* next stage
xload outl out vdl 0 sg13g2_inv_4
cload out 0 20f
cwl outl 0 5f

.control
save v(sp) v(inp) v(inn) v(out) v(vdd) i(vdd)
echo "buffer: transient to 8 ns"
tran 0.5p 8n
let vd = v(inp) - v(inn)
meas tran vsupply avg v(vdd) from=1n to=2n
let vh = vsupply / 2

* output held low while enb is high
meas tran vout_disabled max v(out) from=0.2n to=2n

* input and output crossings after settling
meas tran tin_rise when vd=0 rise=1 from=6n
meas tran tin_fall when vd=0 fall=1 from=6n
meas tran tout_rise when v(out)=$&vh rise=1 from=$&tin_rise
meas tran tout_fall when v(out)=$&vh fall=1 from=$&tin_fall
meas tran tout_rise2 when v(out)=$&vh rise=2 from=$&tin_rise
meas tran tout_fall1 when v(out)=$&vh fall=1 from=$&tout_rise

* supply current over ten periods
meas tran idd avg i(vdd) from=4n to=8n

* inp admittance at the fundamental over the same ten periods
let omega = 2 * pi * 2.5g
let ipin = (v(sp) - v(inp)) / 220
meas tran vin_dc avg v(inp) from=4n to=8n
let vin_ac = v(inp) - vin_dc
let vin_cos = vin_ac * cos(omega * time)
let vin_sin = vin_ac * sin(omega * time)
let iin_cos = ipin * cos(omega * time)
let iin_sin = ipin * sin(omega * time)
meas tran vc integ vin_cos from=4n to=8n
meas tran vs integ vin_sin from=4n to=8n
meas tran ic integ iin_cos from=4n to=8n
meas tran is integ iin_sin from=4n to=8n

* figures
let delay_rise_ps = (tout_rise - tin_rise) * 1e12
let delay_fall_ps = (tout_fall - tin_fall) * 1e12
let delay_mean_ps = (delay_rise_ps + delay_fall_ps) / 2
let duty_pct = 100 * (tout_fall1 - tout_rise) / (tout_rise2 - tout_rise)
let current_ma = -idd * 1e3
let cin_ff = 1e15 * (ic * vs - is * vc) / (vs * vs + vc * vc) / omega
let disabled_mv = vout_disabled * 1e3
print delay_rise_ps delay_fall_ps delay_mean_ps duty_pct current_ma cin_ff disabled_mv
.endc

.end
