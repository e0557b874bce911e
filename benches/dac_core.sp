tail DAC alone: current over 32 codes at Vctrl 0.6 V and over Vctrl, into four tail devices

* supplies
* The tails have their own source, so that its current is the tail current.
vdd vdd 0 {vdd}
vcell vcell 0 {0.33 * vdd}
ven en 0 {vdd}
venb enb 0 0

* bias and code
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 vc = 0.6
iref iref 0 50u
vctl vctrl 0 {vc}
vmd vmid 0 {0.525 * vdd}
vd0 d0 0 {b0 * vdd}
vd1 d1 0 {b1 * vdd}
vd2 d2 0 {b2 * vdd}
vd3 d3 0 {b3 * vdd}
vd4 d4 0 {b4 * vdd}
xdac vbn iref vctrl vmid en enb 0 d0 d1 d2 d3 d4 vdd 0 tail_dac

* ring tails
* The delay cell's tail device, four times, with its drain at the pair's
* common source level in the ring (about 0.33 VDD). vmid comes from a source
* at the replica divider's ratio, so that the bench holds the DAC alone.
xt1 vcell vbn 0 0 sg13_lv_nmos w=112u l=1u ng=16
xt2 vcell vbn 0 0 sg13_lv_nmos w=112u l=1u ng=16
xt3 vcell vbn 0 0 sg13_lv_nmos w=112u l=1u ng=16
xt4 vcell vbn 0 0 sg13_lv_nmos w=112u l=1u ng=16

.control
let current = vector(32)
let code = 0

* step through the codes
while code < 32
  let rest = code
  let bit = rest - 2 * floor(rest / 2)
  alterparam b0 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b1 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b2 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b3 = $&bit
  let rest = floor(rest / 2)
  alterparam b4 = $&rest
  reset
  op
  let const.current[const.code] = -i(vcell) / 4
  let const.code = const.code + 1
end

* steps as a share of the current at the lower code
setplot const
let lower = current[0,30]
let upper = current[1,31]
let steps = 100 * (upper - lower) / lower
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let tail_code0_ma = current[0] * 1e3
let tail_code31_ma = current[31] * 1e3
let range_ratio = current[31] / current[0]
print step_min_pct step_max_pct tail_code0_ma tail_code31_ma range_ratio

* Vctrl pair from 0.3 V to 0.9 V in 50 mV steps, at code 16
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
let tune = vector(13)
let point = 0
while point < 13
  let level = 0.3 + 0.05 * point
  alterparam vc = $&level
  reset
  op
  let const.tune[const.point] = -i(vcell) / 4
  let const.point = const.point + 1
end
setplot const
let tune_steps = 100 * (tune[1,12] - tune[0,11]) / tune[0,11]
let vctrl_min_step_pct = vecmin(tune_steps)
let vctrl_down_pct = 100 * (tune[6] - tune[0]) / tune[6]
let vctrl_up_pct = 100 * (tune[12] - tune[6]) / tune[6]
print vctrl_min_step_pct vctrl_down_pct vctrl_up_pct
.endc

.end
