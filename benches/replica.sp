replica-bias loop gain by double injection at the OTA output, codes 0, 16 and 31 by Vctrl 0.3, 0.6 and 0.9 V

* supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* bias, code and Vctrl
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

* loop under test
* The probe sits between the OTA drain and the node that it drives, so both
* sides keep their loading.
xloop vbp vbn vmid ib en enb od oout vdd 0 replica_loop
vinj oout od dc 0 ac 0
iinj 0 oout dc 0 ac 0

* ring loads on vbp
* four cells at balance, each with its outputs driving its inputs crosswise
* so that it cannot latch
xc1 a1 b1 b1 a1 vbn vbp vdd 0 dcell
xc2 a2 b2 b2 a2 vbn vbp vdd 0 dcell
xc3 a3 b3 b3 a3 vbn vbp vdd 0 dcell
xc4 a4 b4 b4 a4 vbn vbp vdd 0 dcell

.control
let margins = vector(9)
let crossovers = 0
let vbps = vector(9)
let imbalance1 = vector(9)
let imbalance2 = vector(9)
let imbalance3 = vector(9)
let imbalance4 = vector(9)
let codes = vector(3)
let codes[1] = 16
let codes[2] = 31
let point = 0

* step through the codes and Vctrl levels
while point < 9
  let code = const.codes[floor(const.point / 3)]
  let level = 0.3 + 0.3 * (const.point - 3 * floor(const.point / 3))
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
  alterparam vc = $&level
  reset

  * operating point and the load cells' balance
  op
  let const.imbalance1[const.point] = abs(v(a1) - v(b1))
  let const.imbalance2[const.point] = abs(v(a2) - v(b2))
  let const.imbalance3[const.point] = abs(v(a3) - v(b3))
  let const.imbalance4[const.point] = abs(v(a4) - v(b4))
  let const.vbps[const.point] = v(vbp)

  * voltage injection
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 20 1e3 1e10
  let tv = -v(od) / v(oout)
  set injected = $curplot

  * current injection
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 20 1e3 1e10
  let ti = i(vinj) / (1 - i(vinj))

  * loop gain
  let t = ({$injected}.tv * ti - 1) / ({$injected}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac dc_gain_db find tdb at=1e3
  let vbp_here = const.vbps[const.point]

  * margin at the crossover
  * A loop whose gain stays below 0 dB has no crossover and no margin: it
  * does not hold the swing there. Such a point is counted, not measured.
  if dc_gain_db > 0
    meas ac ugf when tdb=0 fall=1
    meas ac phase_at_ugf find tph when tdb=0 fall=1
    let pm_here = 180 + phase_at_ugf
    let ugf_mhz = ugf / 1e6
    let const.margins[const.point] = pm_here
    let const.crossovers = const.crossovers + 1
    echo "replica_point code $&code vctrl $&level vbp $&vbp_here dc_gain_db $&dc_gain_db ugf_mhz $&ugf_mhz pm_deg $&pm_here"
  else
    let const.margins[const.point] = 1000
    echo "replica_point code $&code vctrl $&level vbp $&vbp_here dc_gain_db $&dc_gain_db no crossover"
  end
  let const.point = const.point + 1
end

* worst margin over the points with a crossover, and the count without
* With no crossover at all there is no margin to print, so the row fails.
setplot const
let points_without_crossover = 9 - crossovers
print points_without_crossover
if crossovers > 0
  let pm_deg = vecmin(margins)
  print pm_deg
end

* each point's margin, Vctrl 0.3 V (low), 0.6 V and 0.9 V (high)
if margins[0] < 1000
  let pm_code0_vctrl_low_deg = margins[0]
  print pm_code0_vctrl_low_deg
end
if margins[1] < 1000
  let pm_code0_deg = margins[1]
  print pm_code0_deg
end
if margins[2] < 1000
  let pm_code0_vctrl_high_deg = margins[2]
  print pm_code0_vctrl_high_deg
end
if margins[3] < 1000
  let pm_code16_vctrl_low_deg = margins[3]
  print pm_code16_vctrl_low_deg
end
if margins[4] < 1000
  let pm_code16_deg = margins[4]
  print pm_code16_deg
end
if margins[5] < 1000
  let pm_code16_vctrl_high_deg = margins[5]
  print pm_code16_vctrl_high_deg
end
if margins[6] < 1000
  let pm_code31_vctrl_low_deg = margins[6]
  print pm_code31_vctrl_low_deg
end
if margins[7] < 1000
  let pm_code31_deg = margins[7]
  print pm_code31_deg
end
if margins[8] < 1000
  let pm_code31_vctrl_high_deg = margins[8]
  print pm_code31_vctrl_high_deg
end

* largest differential output of each load cell over every point
let imbalance_cell1_mv = 1e3 * vecmax(imbalance1)
let imbalance_cell2_mv = 1e3 * vecmax(imbalance2)
let imbalance_cell3_mv = 1e3 * vecmax(imbalance3)
let imbalance_cell4_mv = 1e3 * vecmax(imbalance4)
print imbalance_cell1_mv imbalance_cell2_mv imbalance_cell3_mv imbalance_cell4_mv
.endc

.end
