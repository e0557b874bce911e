"""Block simulations that give the model its parameters"""

from __future__ import annotations

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from qro import model, phase, ring, spice
from qro.waveform import read_wrdata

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

# Delay cell and bias chain noise at one code
# The chip's bias generator is an ideal, noiseless 50 uA, so every source in
# the chain is its own. A fifth tail copy carries its current through 100 ohm,
# whose own noise is 2% of the tail's at 1 MHz. The cell sits at balance with
# its bias and inputs from sources set to the chain's operating point, loaded
# by the next cell, so its output noise is its own.
NOISE_DECK = """
vdd vdd 0 {vdd}
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0
iref2 bref 0 50u
iib vdd bib 50u
vbc bvc 0 0.6
vbe ben 0 {vdd}
vbeb benb 0 0
vb0 bd0 0 {b0 * vdd}
vb1 bd1 0 {b1 * vdd}
vb2 bd2 0 {b2 * vdd}
vb3 bd3 0 {b3 * vdd}
vb4 bd4 0 {b4 * vdd}
xbdac bvbn bref bvc bvmid ben benb benb bd0 bd1 bd2 bd3 bd4 vdd 0 tail_dac
xbrep bvbp bvbn bvmid bib ben benb vdd 0 replica_bias
xbb1 ba1 bb1 ba1 bb1 bvbn bvbp vdd 0 dcell
xbb2 ba2 bb2 ba2 bb2 bvbn bvbp vdd 0 dcell
xbb3 ba3 bb3 ba3 bb3 bvbn bvbp vdd 0 dcell
xbt tdrain bvbn 0 0 sg13_lv_nmos w=112u l=1u ng=16
rbt tdrain tsense 100
vbt tsense 0 dc 0.5 ac 1

vcn cvbn 0 0.6
vcp cvbp 0 0.2
vci cinp 0 dc 0.9 ac 1
vcj cinn 0 0.9
xcell cinp cinn coutp coutn cvbn cvbp vdd 0 dcell
xnext coutp coutn cnp cnn cvbn cvbp vdd 0 dcell

.control
option sparse
let code = CODE
CODE_BITS
reset
op
let vbn_op = v(bvbn)
let vbp_op = v(bvbp)
let vin_op = v(ba1)
let itail = -i(vbt)
print vbn_op vbp_op vin_op itail
alter vcn dc = $&vbn_op
alter vcp dc = $&vbp_op
alter vci dc = $&vin_op
alter vcj dc = $&vin_op

noise v(coutp, coutn) vci dec 10 1e6 1e9
setplot previous
let sv_cell = onoise_spectrum ^ 2
set wr_singlescale
wrdata cell_noise.txt sv_cell

noise v(tdrain) vbt dec 10 1e4 1e8
setplot previous
let si_tail = (onoise_spectrum / 100) ^ 2
wrdata tail_noise.txt si_tail
.endc
"""


class DacSweep(NamedTuple):
    current: np.ndarray
    tuning: model.Tuning


class Noise(NamedTuple):
    itail: float
    vbn: float
    vbp: float
    vin: float
    frequency: np.ndarray
    sv_cell: np.ndarray
    offset: np.ndarray
    si_rel: np.ndarray

    def sv_white(self, at_hz: float = 100e6) -> float:
        """Four cells' white differential density, read on the flat part at at_hz."""
        return 4 * float(np.interp(np.log10(at_hz), np.log10(self.frequency), self.sv_cell))

    def si_rel_at(self, fm: float = model.FM_HZ) -> float:
        return float(np.exp(np.interp(np.log10(fm), np.log10(self.offset), np.log(self.si_rel))))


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


def cell_noise(folder: Path, code: int) -> Noise:
    """.noise of one delay cell and of one tail's current at the chain's operating point for code."""
    name = f"model_noise_c{code}"
    values = spice.run(name, NOISE_DECK.replace("CODE_BITS\n", CODE_BITS).replace("CODE", str(code)))
    itail, vbn, vbp, vin = spice.require(values, "itail", "vbn_op", "vbp_op", "vin_op")
    cell = read_wrdata(folder / "cell_noise.txt", columns=["t", "sv_cell"])
    tail = read_wrdata(folder / "tail_noise.txt", columns=["t", "si_tail"])
    sv = cell["sv_cell"]
    si = tail["si_tail"] / itail**2
    if np.any(sv <= 0) or np.any(si <= 0) or not itail > 0:
        raise spice.SimulationError(f"{name}: noise densities and the tail current must be positive")
    return Noise(itail, vbn, vbp, vin, cell.time, sv, tail.time, si)


# Delay spread of the buffers and the cells over mismatch
# One deck holds COPIES of each block with the kit's mismatch libraries, so
# every copy is an independent sample. All copies see the same differential
# sine at the calibrated frequency and the taps' swing, each through its own
# 100 ohm, so their delays differ by their own devices alone. Each buffer
# drives a kit inv_4 and 20 fF, each cell the next cell, as in the ring.
COPIES = 12
SPREAD_RUN_NS = 12
SPREAD_FROM_NS = 6


class Spread(NamedTuple):
    buffer_sigma_s: float
    cell_sigma_s: float


def spread_deck(f_hz: float, amplitude: float, common: float, vbn: float, vbp: float) -> str:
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
    for copy in range(COPIES):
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
        f"wrdata spread.txt {columns}",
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


def delay_spread(folder: Path, f_hz: float, amplitude: float, common: float, vbn: float, vbp: float) -> Spread:
    """Sigma of the delay of one buffer and of one cell over COPIES mismatch samples."""
    spice.run("model_spread", spread_deck(f_hz, amplitude, common, vbn, vbp), mismatch=True)
    names = ["t", "sp", "sn"] + [name for copy in range(COPIES) for name in (f"out{copy}", f"op{copy}", f"on{copy}")]
    waves = read_wrdata(folder / "spread.txt", columns=names)
    time = waves.time
    period = 1.0 / f_hz
    settle = SPREAD_FROM_NS * 1e-9
    source = waves["sp"] - waves["sn"]
    buffers = unwrap([mean_delay(time, source, waves[f"out{copy}"], period, settle) for copy in range(COPIES)], period)
    cells = unwrap([mean_delay(time, -source, waves[f"op{copy}"] - waves[f"on{copy}"], period, settle) for copy in range(COPIES)], period)
    spread = Spread(float(np.std(buffers, ddof=1)), float(np.std(cells, ddof=1)))
    print(
        f"model: delay over {COPIES} mismatch copies: buffer {np.mean(buffers) * 1e12:.1f} ps, sigma {spread.buffer_sigma_s * 1e12:.2f} ps; "
        f"cell {np.mean(cells) * 1e12:.1f} ps, sigma {spread.cell_sigma_s * 1e12:.2f} ps",
        flush=True,
    )
    return spread
