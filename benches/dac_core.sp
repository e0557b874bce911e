tail DAC with its loads: current over 32 codes at Vctrl 0.6 V into four delay cells at balance

* The drawn tail DAC with the blocks that it biases, each from its
* schematic: four delay cells, whose tails it drives, and the replica loop,
* which sets their loads' vbp and the DAC's vmid. en, enb and fast come
* from the kit gates that qro_top uses, with calibration done.

* neighbouring blocks
.include $ROOT/circuits/dcell.sp
.include $ROOT/circuits/replica_bias.sp

* supplies
* The cells have their own source, so that its current is the tail current.
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}

* bias generator, the datasheet's 50 uA sunk from iref, and the replica's
* 50 uA from the DAC's reference gate
ibias iref 0 50u
xbr ibr iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5

* enables
xon ong vdd 0 sg13g2_tiehi
ren ong en 1k
xdone doneg vdd 0 sg13g2_tiehi
xien enbg en vdd 0 sg13g2_inv_2
renb enbg enb 1k
xfast fastg en doneg vdd 0 sg13g2_nand2_1
rfast fastg fast 1k

* bias and code
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0
vctl vcts 0 0.6
rct vcts vctrl 1k
vd0 k0 0 {b0 * vdd}
vd1 k1 0 {b1 * vdd}
vd2 k2 0 {b2 * vdd}
vd3 k3 0 {b3 * vdd}
vd4 k4 0 {b4 * vdd}
rk0 k0 code0 1k
rk1 k1 code1 1k
rk2 k2 code2 1k
rk3 k3 code3 1k
rk4 k4 code4 1k
xc0 d0 code0 vdd 0 sg13g2_buf_1
xc1 d1 code1 vdd 0 sg13g2_buf_1
xc2 d2 code2 vdd 0 sg13g2_buf_1
xc3 d3 code3 vdd 0 sg13g2_buf_1
xc4 d4 code4 vdd 0 sg13g2_buf_1
xdac vbn iref vctrl vmid en enb fast d0 d1 d2 d3 d4 vdd 0 tail_dac
xrep vbp vbn vmid ibr en enb vdd 0 replica_bias

* ring cells at balance
* Each cell's outputs drive its inputs crosswise, so the cell is its own
* inverting feedback and settles at balance, with its tail at the working
* drain voltage. Tied straight, the pair latches.
xc1 a1 b1 b1 a1 vbn vbp vcell 0 dcell
xc2 a2 b2 b2 a2 vbn vbp vcell 0 dcell
xc3 a3 b3 b3 a3 vbn vbp vcell 0 dcell
xc4 a4 b4 b4 a4 vbn vbp vcell 0 dcell

.control
let current = vector(32)
let imbalance1 = vector(32)
let imbalance2 = vector(32)
let imbalance3 = vector(32)
let imbalance4 = vector(32)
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

* largest differential output of each load cell over every point
let imbalance_cell1_mv = 1e3 * vecmax(imbalance1)
let imbalance_cell2_mv = 1e3 * vecmax(imbalance2)
let imbalance_cell3_mv = 1e3 * vecmax(imbalance3)
let imbalance_cell4_mv = 1e3 * vecmax(imbalance4)
print imbalance_cell1_mv imbalance_cell2_mv imbalance_cell3_mv imbalance_cell4_mv
.endc

.end
