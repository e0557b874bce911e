"""Transistor-level runs of the whole oscillator for the command benches"""

from __future__ import annotations

import os
import re
from pathlib import Path
from typing import NamedTuple

from qro import search, spice

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TARGET_HZ = 2.5e9
CODE_BITS = 5

# Schematic blocks above and beside the drawn core. The command benches name
# ring_core as their cell, so that signoff's netlist carries its extracted
# layout, and read these files as they stand.
SCHEMATIC_BLOCKS = ("qro_top", "replica_bias", "div4", "div4_dummy", "cml2cmos")
ROOT = Path(__file__).resolve().parent.parent

# Stimulus shared by every whole-circuit deck: bias generator, enable, loads.
# The code and Vctrl sources are added by the caller.
FIXTURE = """
* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias generator, the datasheet's 50 uA sunk from iref
ibias iref 0 50u

* enable at 0.5 ns from a kit buf_1, the driver that the datasheet names
ven ens 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
xen en ens vdl 0 sg13g2_buf_1

* Vctrl through the loop filter's source impedance
vct vcts 0 VCTRL
rct vcts vctrl 1k

xdut vdd 0 iref en vctrl div_clk code0 code1 code2 code3 code4 cal_done clk_i clk_q qro_top

* next stages
xli li clk_i vdl 0 sg13g2_inv_4
xlq lq clk_q vdl 0 sg13g2_inv_4
cli clk_i 0 20f
clq clk_q 0 20f
xld ld div_clk vdl 0 sg13g2_inv_2
cld div_clk 0 5f
"""


FREQUENCY_CONTROL = """
.control
save v(vdd) v(clk_i) v(clk_q) v(div_clk) v(xdut.vbp) v(xdut.xrep.xloop.rep) v(xdut.xrep.xloop.vref)
+ v(xdut.r2p) v(xdut.r2n) v(xdut.r4p) v(xdut.r4n)
tran 4p 34n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran t_first when v(clk_i)=$&vh rise=1 from=24n
meas tran t_last when v(clk_i)=$&vh rise=16 from=24n
let f_ghz = 15 / (t_last - t_first) / 1e9
meas tran vbp_v avg v(xdut.vbp) from=24n to=34n
let rep_error = v(xdut.xrep.xloop.rep) - v(xdut.xrep.xloop.vref)
meas tran rep_error_v avg rep_error from=24n to=34n
let rep_error_mv = 1e3 * rep_error_v
let tap_i = v(xdut.r4p) - v(xdut.r4n)
meas tran a_v max tap_i from=24n to=34n
print f_ghz vbp_v rep_error_mv a_v
let dva = 0
let dvb = 0
meas tran dva when v(div_clk)=$&vh rise=1 from=24n
meas tran dvb when v(div_clk)=$&vh rise=4 from=24n
let div_ratio = (dvb gt dva) * abs(dvb - dva) / 3 * f_ghz * 1e9
print div_ratio
WAVEFORMS
.endc
"""

# The divider's ratio is read over three div_clk periods. Its edge times are
# preset to 0, so a divider that gives too few edges reads a ratio of 0 and
# its failed measures are expected.
FREQUENCY_MAY_FAIL = ("dva", "dvb")

# I and Q at the taps and at the buffer outputs, for the quadrature model
WAVEFORM_LINES = """set wr_vecnames
set wr_singlescale
let tap_q = v(xdut.r2n) - v(xdut.r2p)
wrdata FILE tap_i tap_q v(clk_i) v(clk_q)
"""


def kit_cells(*names: str) -> str:
    """Kit standard cells that a bench loads with and the netlist lacks.

    signoff's netlist holds only the cells that the listed block uses, so the
    bench's own loads are read from the kit here.
    """
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text(errors="replace").lower()
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), KIT_CELLS)
    if not library.is_file():
        raise spice.SetupError(f"kit cell library {library} not found; set PDK_ROOT")
    text = library.read_text(errors="replace")
    blocks = []
    for name in names:
        if re.search(rf"^\s*\.subckt\s+{name}\b", netlist, re.MULTILINE):
            continue
        match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise spice.SetupError(f"kit cell {name} not found in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def bits(code: int) -> list[int]:
    if not 0 <= code < 2**CODE_BITS:
        raise ValueError(f"code {code} lies outside 0 to {2**CODE_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def schematic_blocks() -> str:
    """Include lines for the blocks that signoff's netlist of the core lacks."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text(errors="replace").lower()
    lines = []
    for name in SCHEMATIC_BLOCKS:
        if re.search(rf"^\s*\.subckt\s+{name}\b", netlist, re.MULTILINE):
            continue
        path = ROOT / "circuits" / f"{name}.sp"
        if not path.is_file():
            raise spice.SetupError(f"schematic {path} not found")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def fixture(vctrl: float) -> str:
    if not 0.0 <= vctrl <= 1.5:
        raise ValueError(f"Vctrl {vctrl} V is outside the port's range")
    cells = kit_cells(
        "sg13g2_inv_4", "sg13g2_inv_2", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nand2_2",
        "sg13g2_nor2_1", "sg13g2_nor2_2", "sg13g2_buf_1", "sg13g2_buf_16", "sg13g2_tiehi", "sg13g2_tielo",
    )
    return cells + schematic_blocks() + FIXTURE.replace("VCTRL", f"{vctrl:.4g}")


def static_code(code: int) -> str:
    """Code pins held by sources, each through the impedance of a logic output."""
    lines = ["* calibration done, so the DAC's reference filter is in", "vdn dns 0 {vdd}", "rdn dns cal_done 1k", "* code"]
    for bit, level in enumerate(bits(code)):
        lines.append(f"vk{bit} k{bit} 0 {'{vdd}' if level else '0'}")
        lines.append(f"rk{bit} k{bit} code{bit} 1k")
    return "\n".join(lines) + "\n"


def frequency_deck(code: int, vctrl: float, waveforms: str = "") -> str:
    lines = WAVEFORM_LINES.replace("FILE", waveforms) if waveforms else ""
    return spice.TRANSIENT_OPTIONS + fixture(vctrl) + "\n" + static_code(code) + FREQUENCY_CONTROL.replace("WAVEFORMS\n", lines)


class RingPoint(NamedTuple):
    f_hz: float
    vbp_v: float
    rep_error_mv: float
    a_v: float
    div_ratio: float


def point(code: int, vctrl: float = 0.6, waveforms: str = "") -> RingPoint:
    """Ring frequency, vbp, replica error, tap peak and divider ratio at one code and Vctrl.

    The frequency is taken over 15 periods of clk_i after 24 ns, the taps'
    differential peak (r4) over the same 10 ns, and the divider's ratio
    over three div_clk periods from 24 ns. With waveforms set, the run also
    writes I and Q at the taps and the outputs into that file of the run
    folder.
    """
    name = f"ring_c{code}_v{round(vctrl * 1000)}"
    values = spice.run(name, frequency_deck(code, vctrl, waveforms), may_fail=FREQUENCY_MAY_FAIL)
    f_ghz, vbp_v, rep_error_mv, a_v, div_ratio = spice.require(
        values, "f_ghz", "vbp_v", "rep_error_mv", "a_v", "div_ratio"
    )
    print(
        f"ring: code {code}, Vctrl {vctrl:.2f} V: {f_ghz:.4f} GHz, vbp {vbp_v:.3f} V, "
        f"replica error {rep_error_mv:.1f} mV, tap peak {a_v:.3f} V, divider ratio {div_ratio:.3f}",
        flush=True,
    )
    return RingPoint(f_ghz * 1e9, vbp_v, rep_error_mv, a_v, div_ratio)


def frequency(code: int, vctrl: float = 0.6) -> float:
    """Ring frequency in Hz at one code and Vctrl."""
    return point(code, vctrl).f_hz


def trim_search(start_code: int, start_step: int, stop_step: int = 0, vctrl: float = 0.6):
    """Binary search of cal_ctrl on transistor frequencies, ideal counter.

    Runs the steps whose step is above stop_step and returns the code that
    the next step would start from, with the steps run.
    """
    frequencies: dict[int, float] = {}

    def count(code: int) -> int:
        if code not in frequencies:
            frequencies[code] = frequency(code, vctrl)
        return search.ideal_count(frequencies[code])

    code, step = start_code, start_step
    steps = []
    while step > stop_step:
        measured = count(code)
        steps.append(search.SearchStep(code, measured, step))
        print(f"search: code {code}, count {measured}, step {step}", flush=True)
        code = search.next_code(code, measured, step)
        if step <= 1:
            break
        step = search.next_step(step)
    return code, step, steps, frequencies
