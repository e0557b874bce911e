"""Block simulations that give the model its parameters"""

from __future__ import annotations

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from qro import model, phase, ring, spice
from qro.waveform import RawPlot, read_raw, read_wrdata

CODES = 32
LAW_CODES = (0, 16, 31)
VCTRL_SWEEP = tuple(round(0.3 + 0.05 * step, 2) for step in range(13))

# Bits of .param code into b0 to b4, for decks that step the code
CODE_BITS = """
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
"""

# The dac bench's own deck, which echoes each code's and each Vctrl point's
# tail current with the four cells at balance
DAC_DECK = ring.ROOT / "benches" / "dac.sp"

class DacSweep(NamedTuple):
    current: np.ndarray
    tuning: model.Tuning


# Noise of the bias chain and the delay cell at one code
# The whole chain is in the deck as the top level wires it: the DAC, the
# replica loop with its bias mirror from iref, and four cells on vbn and vbp.
# The chip's generator sinks exactly 50 uA from iref, and every pin is fed
# through 1 kohm. One cell is held at balance with its outputs crossed, and
# drives the cell under test, which drives the last two as in the ring. The
# cell under test draws its supply through 1 ohm, so the noise of that node
# is its own tail's current. ngspice lists each device's share of every
# output, so each term sums the devices that it names, and the bench's own
# elements (generator, source resistors, sense) are left out of all of them.
SENSE_OHM = 1.0
NOISE_FILES = ("cell_noise.raw", "tail_noise.raw", "vbp_noise.raw", "rep_noise.raw")


class Groups(NamedTuple):
    """Top-level instances whose devices each term sums."""

    cell: tuple[str, ...]
    replica: tuple[str, ...]
    chain: tuple[str, ...]


GROUPS = Groups(("xdut",), ("xrep", "xbr"), ("xdac", "xrep", "xbr", "xbal", "xdut", "xnext", "xlast"))
BALANCE_NODES = (("xbal", "bb", "ba"), ("xdut", "cp", "cn"), ("xnext", "np", "nn"), ("xlast", "lp", "ln"))

NOISE_CHAIN = """
* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias generator, the datasheet's 50 uA sunk from iref
ibias iref 0 50u

* pins, each through 1 kohm; calibration done, so the DAC's filter is in
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k
vfast fasts 0 0
rfast fasts fast 1k
vct vcts 0 dc 0.6 ac 1
rct vcts vctrl 1k
vd0 d0s 0 {b0 * vdd}
rd0 d0s d0 1k
vd1 d1s 0 {b1 * vdd}
rd1 d1s d1 1k
vd2 d2s 0 {b2 * vdd}
rd2 d2s d2 1k
vd3 d3s 0 {b3 * vdd}
rd3 d3s d3 1k
vd4 d4s 0 {b4 * vdd}
rd4 d4s d4 1k

* DAC and replica loop, with the top level's bias mirror and vbp wire
xbr ib iref vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xdac vbn iref vctrl vmid en enb fast d0 d1 d2 d3 d4 vdd 0 tail_dac
xrep vbp vbn vmid ib en enb vdd 0 replica_bias
cwb vbp 0 20f

* cells
* held at balance, outputs crossed
xbal ba bb bb ba vbn vbp vdd 0 dcell
* under test, its supply through 1 ohm
xdut bb ba cp cn vbn vbp vsense 0 dcell
rsense vdd vsense 1
xnext cp cn np nn vbn vbp vdd 0 dcell
xlast np nn lp ln vbn vbp vdd 0 dcell
"""

# Each noise run writes its spectra with every device's share
NOISE_RUNS = """
set filetype=ascii
noise v(cp, cn) vct dec 10 1e5 2e9 1
setplot previous
write cell_noise.raw
noise v(vsense) vct dec 10 1e5 2e9 1
setplot previous
write tail_noise.raw
noise v(vbp) vct dec 10 1e5 2e9 1
setplot previous
write vbp_noise.raw
noise v(xrep.xloop.rep) vct dec 10 1e5 2e9 1
setplot previous
write rep_noise.raw
"""

NOISE_DECK = NOISE_CHAIN + """
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0

.control
option sparse
let code = CODE
CODE_BITS
reset
op
let vbn_op = v(vbn)
let vbp_op = v(vbp)
let vin_op = v(ba)
let itail = (v(vdd) - v(vsense)) / 1
let imbalance_xbal_mv = 1e3 * (v(bb) - v(ba))
let imbalance_xdut_mv = 1e3 * (v(cp) - v(cn))
let imbalance_xnext_mv = 1e3 * (v(np) - v(nn))
let imbalance_xlast_mv = 1e3 * (v(lp) - v(ln))
print vbn_op vbp_op vin_op itail imbalance_xbal_mv imbalance_xdut_mv imbalance_xnext_mv imbalance_xlast_mv
NOISE_RUNS
.endc
"""


class Noise(NamedTuple):
    """Operating point and noise spectra of the chain at one code, estimates from .noise."""

    itail: float
    vbn: float
    vbp: float
    vin: float
    frequency: np.ndarray
    sv_cell: np.ndarray
    si_rel: np.ndarray
    s_vbp: np.ndarray
    s_rep: np.ndarray

    def sv_white(self, at_hz: float = 100e6) -> float:
        """The formula's Sv: one cell's white differential density, read on the flat part at at_hz, for the four cells."""
        return model.four_cells(model.density_at(self.frequency, self.sv_cell, at_hz))

    def si_rel_at(self, fm: float = model.FM_HZ) -> float:
        return model.density_at(self.frequency, self.si_rel, fm)

    def s_vbp_at(self, fm: float = model.FM_HZ) -> float:
        return model.density_at(self.frequency, self.s_vbp, fm)

    def s_rep_at(self, fm: float = model.FM_HZ) -> float:
        return model.density_at(self.frequency, self.s_rep, fm)


def top_instance(device: str) -> str:
    """Instance of the deck's top level that holds a device of a noise listing.

    ngspice names a device in a subcircuit by its letter, then the path
    (n.xdut.xm1.nsg13_lv_nmos), and a top-level element by its own name.
    """
    letter, dot, path = device.partition(".")
    if dot and len(letter) == 1:
        return path.split(".", 1)[0]
    return device


def device_noise(plot: RawPlot) -> dict[str, np.ndarray]:
    """Each device's whole share of a .noise output, in V^2/Hz.

    A device's own sources are listed under its name with a suffix, so a
    name that extends another by "_..." is a part and not a device. The
    shares must add up to the output's total.
    """
    names = {name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    columns = {}
    for index, name in enumerate(plot.names):
        columns.setdefault(name, index)
    for name in names:
        cuts = [place for place, letter in enumerate(name) if letter == "_" and place > len("onoise_")]
        if any(name[:place] in names for place in cuts):
            continue
        devices[name[len("onoise_"):]] = plot.data[:, columns[name]] ** 2
    if not devices:
        raise spice.SimulationError(f"{plot.path}: no device shares; run .noise with a summary count")
    total = plot["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        worst = float(np.max(np.abs(summed / total - 1)))
        raise spice.SimulationError(f"{plot.path}: device shares add up to {1 + worst:.4f} of the total")
    return devices


def group_noise(devices: dict[str, np.ndarray], instances: tuple[str, ...]) -> np.ndarray:
    """Sum of the shares of every device inside the named top-level instances."""
    chosen = [density for device, density in devices.items() if top_instance(device) in instances]
    if not chosen:
        raise spice.SimulationError(f"no device of {', '.join(instances)} in the noise listing")
    return np.sum(chosen, axis=0)


def largest_shares(devices: dict[str, np.ndarray], instances: tuple[str, ...], index: int, count: int = 3) -> str:
    """The largest device shares of a group at one frequency point, as text."""
    chosen = {device: density[index] for device, density in devices.items() if top_instance(device) in instances}
    total = sum(chosen.values())
    ranked = sorted(chosen.items(), key=lambda item: item[1], reverse=True)[:count]
    return ", ".join(f"{device} {100 * value / total:.0f}%" for device, value in ranked)


def chain_noise(folder: Path, itail: float) -> tuple[np.ndarray, dict[str, dict[str, np.ndarray]]]:
    """Frequency grid and the device shares of the four noise runs of the chain's deck."""
    plots = {}
    for name in NOISE_FILES:
        plots[name] = read_raw(folder / name)
    frequency = plots[NOISE_FILES[0]].scale
    for name, plot in plots.items():
        if plot.scale.shape != frequency.shape or not np.allclose(plot.scale, frequency):
            raise spice.SimulationError(f"{name}: its frequencies differ from {NOISE_FILES[0]}'s")
    if not itail > 0:
        raise spice.SimulationError(f"tail current {itail} A must be positive")
    return frequency, {name: device_noise(plot) for name, plot in plots.items()}


def noise_from_files(folder: Path, itail: float, vbn: float, vbp: float, vin: float, groups: Groups = GROUPS) -> Noise:
    """The terms' spectra from the chain deck's noise files.

    The tail's current noise counts every device of the chain, as common to
    the four tails (an upper bound for each tail's own share).
    """
    frequency, shares = chain_noise(folder, itail)
    tail = shares["tail_noise.raw"]
    vbp_shares = shares["vbp_noise.raw"]
    noise = Noise(
        itail, vbn, vbp, vin, frequency,
        group_noise(shares["cell_noise.raw"], groups.cell),
        group_noise(tail, groups.chain) / SENSE_OHM**2 / itail**2,
        group_noise(vbp_shares, groups.replica),
        group_noise(shares["rep_noise.raw"], groups.replica),
    )
    index = int(np.argmin(np.abs(np.log(frequency / model.FM_HZ))))
    print(
        f"noise: at {frequency[index] / 1e6:.3g} MHz the tail's largest shares are {largest_shares(tail, groups.chain, index)}; "
        f"at vbp the replica's are {largest_shares(vbp_shares, groups.replica, index)}",
        flush=True,
    )
    return noise


def _points(log: Path, tag: str) -> list[tuple[float, float]]:
    """Pairs echoed as 'tag x y' into an ngspice log."""
    pattern = re.compile(rf"^{tag}\s+(\S+)\s+(\S+)\s*$")
    pairs = []
    for line in log.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                pairs.append((float(match.group(1)), float(match.group(2))))
            except ValueError:
                raise spice.SimulationError(f"{log}: garbled line {line.strip()!r}") from None
    return pairs


def dac_sweep(folder: Path) -> DacSweep:
    """Tail current of each code at Vctrl 0.6 V, and against Vctrl at code 16."""
    if not DAC_DECK.is_file():
        raise spice.SetupError(f"{DAC_DECK} not found")
    lines = DAC_DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    spice.run("model_dac", body)
    log = folder / "model_dac.log"

    codes = _points(log, "dac_point")
    if [round(code) for code, _ in codes] != list(range(CODES)):
        raise spice.SimulationError(f"{log}: expected currents for codes 0 to {CODES - 1}, got {len(codes)} lines")
    current = np.array([value for _, value in codes])

    sweep = _points(log, "vtoi_point")
    if len(sweep) != len(VCTRL_SWEEP):
        raise spice.SimulationError(f"{log}: expected {len(VCTRL_SWEEP)} Vctrl points, got {len(sweep)}")
    vctrl = np.array([level for level, _ in sweep])
    if not np.allclose(vctrl, VCTRL_SWEEP, atol=1e-6):
        raise spice.SimulationError(f"{log}: Vctrl points {vctrl.tolist()}, expected {list(VCTRL_SWEEP)}")
    tail = np.array([value for _, value in sweep])
    print(
        f"model: DAC tail current {current[0] * 1e6:.1f} uA at code 0 to {current[-1] * 1e6:.1f} uA at code 31, "
        f"Vctrl 0.3 to 0.9 V adds {(tail[0] - tail[len(tail) // 2]) * 1e6:+.1f} to {(tail[-1] - tail[len(tail) // 2]) * 1e6:+.1f} uA",
        flush=True,
    )
    return DacSweep(current, model.tuning_from_sweep(vctrl, tail))


def ring_law(sweep: DacSweep, frequencies: dict[int, float]) -> model.RingLaw:
    """Ring frequency against tail current, fitted to ring transients at several codes."""
    codes = sorted(frequencies)
    law = model.fit_ring_law([sweep.current[code] for code in codes], [frequencies[code] for code in codes])
    print(
        f"model: ring law f = {law.f_ref / 1e9:.4f} GHz (I / {law.i_ref * 1e6:.1f} uA)^{law.k:.3f} "
        f"from codes {', '.join(map(str, codes))}, residual {law.residual_pct:.2f}%",
        flush=True,
    )
    return law


# Ring transients with vref read, and moved by loads on its divider
# A load from vref to vss also pulls vmid, the Vctrl pair's reference, which
# moves the tail current. A second load from vdd into vmid holds it, so only
# the replica loop's reference moves. Both are sized from operating points of
# the chain with en high (the ring's own operating point has en low): the
# divider's transfer resistances give the pair of currents that moves vref by
# VREF_STEP_V and vmid by nothing.
VREF_CODE = 16
VREF_STEP_V = 0.01
VREF_PRINT = "print f_ghz vbp_v rep_error_mv a_v\n"
VREF_SIZING = f"""
rvl xrep.xloop.vref 0 1e9
rvh vdd vmid 1e9

.control
option sparse
let vref_open = 0
let vmid_open = 0
let vref_a = 0
let vmid_a = 0
let vref_b = 0
let vmid_b = 0
let supply = 0
op
let const.vref_open = v(xrep.xloop.vref)
let const.vmid_open = v(vmid)
let const.supply = v(vdd)
alter rvl = 1e5
op
let const.vref_a = v(xrep.xloop.vref)
let const.vmid_a = v(vmid)
alter rvl = 1e9
alter rvh = 1e5
op
let const.vref_b = v(xrep.xloop.vref)
let const.vmid_b = v(vmid)
setplot const
let draw_a = vref_a / 1e5
let feed_b = (supply - vmid_b) / 1e5
let z11 = (vref_open - vref_a) / draw_a
let z21 = (vmid_open - vmid_a) / draw_a
let z12 = (vref_b - vref_open) / feed_b
let z22 = (vmid_b - vmid_open) / feed_b
let draw = {VREF_STEP_V} / (z11 - z12 * z21 / z22)
let feed = draw * z21 / z22
let vref_load = (vref_open - {VREF_STEP_V}) / draw
* A vmid that the vref load does not reach needs no second load.
let vmid_load = 1e12
if abs(z21) > 1e-3 * z11
  let vmid_load = (supply - vmid_open) / feed
end
print vref_open vmid_open z11 z21 z12 z22 vref_load vmid_load
.endc
"""


def vref_loads() -> tuple[float, float]:
    """Loads on vref (to vss) and on vmid (from vdd) that move vref alone by VREF_STEP_V."""
    deck = NOISE_CHAIN + ".param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 1\n" + VREF_SIZING
    values = spice.run("model_vref_loads", deck)
    vref_load, vmid_load, z11, z21 = spice.require(values, "vref_load", "vmid_load", "z11", "z21")
    if not vref_load > 0 or not vmid_load > 0:
        raise spice.SimulationError(f"vref loads {vref_load:.4g} and {vmid_load:.4g} ohm must be positive")
    print(
        f"model: vref divider {z11:.0f} ohm, {z21:.0f} ohm to vmid; loads {vref_load / 1e3:.1f} kohm on vref "
        f"and {vmid_load / 1e3:.1f} kohm into vmid",
        flush=True,
    )
    return vref_load, vmid_load


def ring_with_vref(code: int, vctrl: float, waveforms: str = "", loads: tuple[float, float] | None = None):
    """Ring point as ring.point gives it, with vref's mean over the same window, and vref moved by loads."""
    deck = ring.frequency_deck(code, vctrl, waveforms)
    if deck.count(VREF_PRINT) != 1:
        raise spice.SetupError("the ring deck's control no longer has the line that the vref read extends")
    read = "meas tran vref_v avg v(xdut.xrep.xloop.vref) from=24n to=34n\n"
    deck = deck.replace(VREF_PRINT, read + VREF_PRINT.replace("a_v", "a_v vref_v"))
    name = f"ring_c{code}_v{round(vctrl * 1000)}"
    if loads:
        deck += f"\n* loads that move vref alone\nrvl xdut.xrep.xloop.vref 0 {loads[0]:.6g}\nrvh vdd xdut.vmid {loads[1]:.6g}\n"
        name += "_vref"
    values = spice.run(name, deck, may_fail=ring.FREQUENCY_MAY_FAIL)
    f_ghz, vbp_v, rep_error_mv, a_v, vref_v, div_ratio = spice.require(
        values, "f_ghz", "vbp_v", "rep_error_mv", "a_v", "vref_v", "div_ratio"
    )
    point = ring.RingPoint(f_ghz * 1e9, vbp_v, rep_error_mv, a_v, div_ratio)
    if loads:
        print(f"model: code {code}, Vctrl {vctrl:.2f} V, vref moved to {vref_v:.4f} V: {f_ghz:.4f} GHz, vbp {vbp_v:.4f} V", flush=True)
    else:
        print(
            f"ring: code {code}, Vctrl {vctrl:.2f} V: {f_ghz:.4f} GHz, vbp {vbp_v:.3f} V, "
            f"replica error {rep_error_mv:.1f} mV, tap peak {a_v:.3f} V, vref {vref_v:.4f} V",
            flush=True,
        )
    return point, vref_v


def vref_step(base: tuple[ring.RingPoint, float], moved: tuple[ring.RingPoint, float]) -> model.VrefStep:
    (point, vref), (moved_point, moved_vref) = base, moved
    step = model.VrefStep(point.f_hz, moved_point.f_hz, vref, moved_vref, point.vbp_v, moved_point.vbp_v)
    step.check(-VREF_STEP_V, VREF_STEP_V / 2)
    print(
        f"model: vref {1e3 * (moved_vref - vref):+.2f} mV moves f by {1e-6 * (moved_point.f_hz - point.f_hz):+.2f} MHz "
        f"and vbp by {1e3 * (moved_point.vbp_v - point.vbp_v):+.2f} mV: df/dvref {step.df_dvref * 1e-9:.3f} MHz/mV, "
        f"dvbp/dvref {step.loop_gain:.3f}, df/dvbp {step.df_dvbp * 1e-9:.3f} MHz/mV",
        flush=True,
    )
    return step


def cell_noise(folder: Path, code: int) -> Noise:
    """.noise of the delay cell, one tail's current, vbp and rep at the chain's operating point for code."""
    name = f"model_noise_c{code}"
    deck = NOISE_DECK.replace("NOISE_RUNS\n", NOISE_RUNS).replace("CODE_BITS\n", CODE_BITS).replace("CODE", str(code))
    values = spice.run(name, deck)
    itail, vbn, vbp, vin = spice.require(values, "itail", "vbn_op", "vbp_op", "vin_op")
    imbalance = spice.require(values, *[f"imbalance_{cell}_mv" for cell, _, _ in BALANCE_NODES])
    print(
        f"model: noise chain at code {code}: tail {itail * 1e3:.3f} mA, vbn {vbn:.3f} V, vbp {vbp:.3f} V; cell imbalance "
        + ", ".join(f"{cell} {value:+.3f} mV" for (cell, _, _), value in zip(BALANCE_NODES, imbalance)),
        flush=True,
    )
    return noise_from_files(folder, itail, vbn, vbp, vin)


# Delay spread of the buffers and the cells over mismatch
# One deck holds COPIES of each block with the kit's mismatch libraries, so
# every copy is an independent sample. All copies see the same differential
# sine at the calibrated frequency and the taps' swing, each through its own
# 100 ohm, so their delays differ by their own devices alone. Each buffer
# drives a kit inv_4 and 20 fF, each cell the next cell, as in the ring.
# 4 ns of settling gave the same sigmas to 0.1% as 6 ns, and the run is a third
# shorter. The copies run in two decks side by side, the second on the next seed.
COPIES = 12
SPREAD_DECKS = 2
SPREAD_RUN_NS = 8
SPREAD_FROM_NS = 4


class Spread(NamedTuple):
    buffer_sigma_s: float
    cell_sigma_s: float


def spread_deck(f_hz: float, amplitude: float, common: float, vbn: float, vbp: float, copies=range(COPIES), output: str = "spread.txt") -> str:
    lines = [
        ring.kit_cells("sg13g2_inv_4"),
        "vdd vdd 0 {vdd}",
        "vdl vdl 0 {vdd}",
        "venb enb 0 0",
        f"vsp sp 0 sin({common:.4g} {amplitude / 2:.4g} {f_hz:.6g} 0 0 0)",
        f"vsn sn 0 sin({common:.4g} {amplitude / 2:.4g} {f_hz:.6g} 0 0 180)",
        f"vbn vbn 0 {vbn:.4g}",
        f"vbp vbp 0 {vbp:.4g}",
    ]
    saves = ["v(sp)", "v(sn)"]
    for copy in copies:
        lines += [
            f"rbp{copy} sp bp{copy} 100",
            f"rbn{copy} sn bn{copy} 100",
            f"ibb{copy} vdd ib{copy} 50u",
            f"xb{copy} bp{copy} bn{copy} out{copy} ib{copy} enb pb{copy} vdd 0 cml2cmos",
            f"xl{copy} load{copy} out{copy} vdl 0 sg13g2_inv_4",
            f"cl{copy} out{copy} 0 20f",
            f"rcp{copy} sp cp{copy} 100",
            f"rcn{copy} sn cn{copy} 100",
            f"xc{copy} cp{copy} cn{copy} op{copy} on{copy} vbn vbp vdd 0 dcell",
            f"xn{copy} op{copy} on{copy} np{copy} nn{copy} vbn vbp vdd 0 dcell",
        ]
        saves += [f"v(out{copy})", f"v(op{copy})", f"v(on{copy})"]
    columns = " ".join(saves)
    lines += [
        ".control",
        f"save {columns}",
        f"tran 2p {SPREAD_RUN_NS}n",
        "set wr_singlescale",
        f"wrdata {output} {columns}",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def mean_delay(time, source, signal, period: float, settle: float) -> float:
    """Mean of the rising and falling delays from source to signal, each within one period."""
    delays = []
    window = time >= settle
    level_in = 0.5 * (source[window].max() + source[window].min())
    level_out = 0.5 * (signal[window].max() + signal[window].min())
    in_rise, in_fall = phase.crossings(time, source, level_in)
    out_rise, out_fall = phase.crossings(time, signal, level_out)
    for edges_in, edges_out in ((in_rise, out_rise), (in_fall, out_fall)):
        edges_in = edges_in[edges_in >= settle]
        edges_out = edges_out[edges_out >= settle]
        if edges_in.size < 2 or edges_out.size < 2:
            raise spice.SimulationError("a copy in the spread run has fewer than two edges after settling")
        following = np.searchsorted(edges_out, edges_in)
        usable = following < edges_out.size
        lags = edges_out[following[usable]] - edges_in[usable]
        delays.append(float(np.median(np.mod(lags, period))))
    rise, fall = delays
    fall = rise + np.mod(fall - rise + period / 2, period) - period / 2
    return float(0.5 * (rise + fall))


def unwrap(delays: list[float], period: float) -> np.ndarray:
    """Delays moved by whole periods to lie within half a period of their median."""
    delays = np.asarray(delays, dtype=float)
    center = float(np.median(delays))
    return center + np.mod(delays - center + period / 2, period) - period / 2


def spread_waves(folder: Path, output: str, copies) -> dict[str, np.ndarray]:
    names = ["t", "sp", "sn"] + [name for copy in copies for name in (f"out{copy}", f"op{copy}", f"on{copy}")]
    waves = read_wrdata(folder / output, columns=names)
    return {"t": waves.time} | {name: waves[name] for name in names[1:]}


def delay_spread(folder: Path, f_hz: float, amplitude: float, common: float, vbn: float, vbp: float) -> Spread:
    """Sigma of the delay of one buffer and of one cell over COPIES mismatch samples."""
    parts = [range(first, COPIES, SPREAD_DECKS) for first in range(SPREAD_DECKS)]
    jobs = [
        (spice.run, f"model_spread_{step}", spread_deck(f_hz, amplitude, common, vbn, vbp, copies, f"spread_{step}.txt"), (), True, step)
        for step, copies in enumerate(parts)
    ]
    spice.run_side_by_side(jobs)

    period = 1.0 / f_hz
    settle = SPREAD_FROM_NS * 1e-9
    buffers, cells = [], []
    for step, copies in enumerate(parts):
        waves = spread_waves(folder, f"spread_{step}.txt", copies)
        time = waves["t"]
        source = waves["sp"] - waves["sn"]
        buffers += [mean_delay(time, source, waves[f"out{copy}"], period, settle) for copy in copies]
        cells += [mean_delay(time, -source, waves[f"op{copy}"] - waves[f"on{copy}"], period, settle) for copy in copies]
    buffers = unwrap(buffers, period)
    cells = unwrap(cells, period)
    spread = Spread(float(np.std(buffers, ddof=1)), float(np.std(cells, ddof=1)))
    print(
        f"model: delay over {COPIES} mismatch copies: buffer {np.mean(buffers) * 1e12:.1f} ps, sigma {spread.buffer_sigma_s * 1e12:.2f} ps; "
        f"cell {np.mean(cells) * 1e12:.1f} ps, sigma {spread.cell_sigma_s * 1e12:.2f} ps",
        flush=True,
    )
    return spread
