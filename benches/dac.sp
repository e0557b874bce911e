tail DAC current over 32 codes at Vctrl 0.6 V and over Vctrl, tails at their working drain voltage

* supplies
* The cells have their own source, so that its current is the tail current.
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* bias and code
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 vc = 0.6
iref iref 0 50u
iib vdd ib 50u
vctl vctrl 0 {vc}
vd0 d0 0 {b0 * vdd}
vd1 d1 0 {b1 * vdd}
vd2 d2 0 {b2 * vdd}
vd3 d3 0 {b3 * vdd}
vd4 d4 0 {b4 * vdd}
xdac vbn iref vctrl vmid en enb 0 d0 d1 d2 d3 d4 vdd 0 tail_dac
xrep vbp vbn vmid ib en enb vdd 0 replica_bias

* ring cells at balance
* Each cell's outputs drive its inputs crosswise, so the cell is its own
* inverting feedback and settles at balance, with its tail at the working
* drain voltage. Tied straight, the pair latches.
xc1 a1 b1 b1 a1 vbn vbp vcell 0 dcell
xc2 a2 b2 b2 a2 vbn vbp vcell 0 dcell
xc3 a3 b3 b3 a3 vbn vbp vcell 0 dcell
xc4 a4 b4 b4 a4 vbn vbp vcell 0 dcell

.control
* Each code's and each Vctrl point's current is also echoed, for the model
let current = vector(32)
let imbalance1 = vector(45)
let imbalance2 = vector(45)
let imbalance3 = vector(45)
let imbalance4 = vector(45)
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
  let const.imbalance1[const.code] = abs(v(a1) - v(b1))
  let const.imbalance2[const.code] = abs(v(a2) - v(b2))
  let const.imbalance3[const.code] = abs(v(a3) - v(b3))
  let const.imbalance4[const.code] = abs(v(a4) - v(b4))
  let here = const.code
  let tail = -i(vcell) / 4
  echo "dac_point $&here $&tail"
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
  let const.imbalance1[32 + const.point] = abs(v(a1) - v(b1))
  let const.imbalance2[32 + const.point] = abs(v(a2) - v(b2))
  let const.imbalance3[32 + const.point] = abs(v(a3) - v(b3))
  let const.imbalance4[32 + const.point] = abs(v(a4) - v(b4))
  let here = 0.3 + 0.05 * const.point
  let tail = -i(vcell) / 4
  echo "vtoi_point $&here $&tail"
  let const.point = const.point + 1
end
setplot const
let tune_steps = 100 * (tune[1,12] - tune[0,11]) / tune[0,11]
let vctrl_min_step_pct = vecmin(tune_steps)
let vctrl_down_pct = 100 * (tune[6] - tune[0]) / tune[6]
let vctrl_up_pct = 100 * (tune[12] - tune[6]) / tune[6]
print vctrl_min_step_pct vctrl_down_pct vctrl_up_pct

* largest differential output of each load cell over every point
let imbalance_cell1_mv = 1e3 * vecmax(imbalance1)
let imbalance_cell2_mv = 1e3 * vecmax(imbalance2)
let imbalance_cell3_mv = 1e3 * vecmax(imbalance3)
let imbalance_cell4_mv = 1e3 * vecmax(imbalance4)
print imbalance_cell1_mv imbalance_cell2_mv imbalance_cell3_mv imbalance_cell4_mv
.endc

.end
