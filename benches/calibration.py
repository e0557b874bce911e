"""Calibration on transistors with the logic acting through d_cosim"""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from qro import blocks, model, phase, ring, search, spice
from qro.waveform import WaveformError, read_wrdata

START_CODE = 16
START_STEP = 8

# The logic runs its last step; the ring search supplies its start.
LOGIC_STEP = 1

# Whole run: one step ends 30 refclk edges (192 ns) after rst_n, then the
# calibrated clock gives the frequency and I/Q figures.
RUN_NS = 225
MEASURE_NS = 10

# The logic's count window opens at the 10th refclk rising edge after rst_n
# rises (2 in the reset synchroniser, 8 settle cycles).
WINDOW_OPEN = 10
EDGE_MARGIN_S = 20e-12

LOGIC_DECK = """
* start pins from tie cells
xhi pin_hi vdd 0 sg13g2_tiehi
xlo pin_lo vdd 0 sg13g2_tielo
cwhi pin_hi 0 5f
cwlo pin_lo 0 5f

* refclk at 156.25 MHz, and rst_n rising with en
vref refs 0 pulse(0 {vdd} 3.2n 50p 50p 3.15n 6.4n)
rref refs refclk 500
cwref refclk 0 5f
vrst rsts 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
rrst rsts rst_n 500
cwrst rst_n 0 5f

* analog to digital
* Equal thresholds, because a bridge gives x between them and Verilog takes
* both 0 to x and x to 1 as a rising edge.
ain [START_PINS div_clk rst_n refclk]
+ [d_ss4 d_ss3 d_ss2 d_ss1 d_ss0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_div d_rst d_ref] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p

* calibration logic
* The 120 ps output delay stands for a kit flip-flop's clock to output.
acal [d_ss4 d_ss3 d_ss2 d_ss1 d_ss0 d_sc4 d_sc3 d_sc2 d_sc1 d_sc0 d_div d_rst d_ref]
+ [d_done d_c4 d_c3 d_c2 d_c1 d_c0] cal
.model cal d_cosim simulation="ivlng" sim_args=["VVP"] delay=120p

* digital to analog, each output through a gate's source impedance
aout [d_done d_c4 d_c3 d_c2 d_c1 d_c0] [sdone s4 s3 s2 s1 s0] tocmos
.model tocmos dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p input_load=1f
rdone sdone cal_done 500
rc0 s0 code0 500
rc1 s1 code1 500
rc2 s2 code2 500
rc3 s3 code3 500
rc4 s4 code4 500
cwdone cal_done 0 5f

.control
save v(vdd) v(clk_i) v(clk_q) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(div_clk) v(refclk) v(rst_n)
* internal steps of 4 ps at most; the 1 ps print step sets the grid that
* linearize puts the clocks on below
tran 1p RUN_NSn 0 4p
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
let code = (v(code0) gt vh) + 2 * (v(code1) gt vh) + 4 * (v(code2) gt vh) + 8 * (v(code3) gt vh) + 16 * (v(code4) gt vh)

* search as the logic ran it
meas tran code_start find code at=20n
meas tran done_at when v(cal_done)=$&vh rise=1
meas tran code_final find code at=MEASURE_FROMn
let done_ns = done_at * 1e9

* calibrated clock
meas tran t_first when v(clk_i)=$&vh rise=1 from=MEASURE_FROMn
meas tran t_last when v(clk_i)=$&vh rise=21 from=MEASURE_FROMn
let f_ghz = 20 / (t_last - t_first) / 1e9
print code_start done_ns code_final f_ghz
set wr_vecnames
set wr_singlescale
* The logic's events repeat time points (several rows at one time at a
* refclk edge at reltol 1e-3), which the waveform reader refuses, so the
* clocks are written on an even 1 ps grid.
linearize v(clk_i) v(clk_q) v(div_clk) v(refclk) v(rst_n)
wrdata calibrated_iq.txt v(clk_i) v(clk_q)
wrdata calibration_count.txt v(div_clk) v(refclk) v(rst_n)
.endc
"""


class CountError(ValueError):
    """A count record that cannot be read as the logic's window."""


def spice_vdd() -> float:
    value = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(value) or value <= 0:
        raise spice.SetupError("SIGNOFF_VDD is not set to the corner's supply")
    return value


def window_count(time: np.ndarray, div_clk: np.ndarray, refclk: np.ndarray, rst_n: np.ndarray, threshold: float) -> tuple[int, int]:
    """div_clk rising edges inside the logic's first count window, fewest and most.

    The window opens at the WINDOW_OPEN-th refclk rising edge after rst_n
    rises and closes WINDOW_CYCLES edges later; the counter counts the
    div_clk edges between the two. An edge within EDGE_MARGIN_S of either
    end may fall on either side, so it widens the range.
    """
    arrays = [np.asarray(array, dtype=float) for array in (time, div_clk, refclk, rst_n)]
    time, div_clk, refclk, rst_n = arrays
    if len({array.size for array in arrays}) != 1 or time.size < 2:
        raise CountError("the count record's columns are empty or differ in length")
    if np.any(np.diff(time) <= 0) or not all(np.all(np.isfinite(array)) for array in arrays):
        raise CountError("the count record's time does not increase or a value is not finite")
    releases = rising_edges(time, rst_n, threshold)
    if releases.size == 0:
        raise CountError("rst_n never rises in the count record")
    references = rising_edges(time, refclk, threshold)
    references = references[references > releases[0]]
    closing_index = WINDOW_OPEN + search.WINDOW_CYCLES
    if references.size < closing_index:
        raise CountError(f"{references.size} refclk edges after rst_n, the window closes at edge {closing_index}")
    opening, closing = references[WINDOW_OPEN - 1], references[closing_index - 1]
    divided = rising_edges(time, div_clk, threshold)
    fewest = np.count_nonzero((divided > opening + EDGE_MARGIN_S) & (divided < closing - EDGE_MARGIN_S))
    most = np.count_nonzero((divided > opening - EDGE_MARGIN_S) & (divided < closing + EDGE_MARGIN_S))
    return int(fewest), int(most)


def rising_edges(time: np.ndarray, signal: np.ndarray, threshold: float) -> np.ndarray:
    below = signal < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    before, after = signal[index] - threshold, signal[index + 1] - threshold
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def move_error(code_start: float, code_final: float, counts: tuple[int, int], step: int) -> int:
    """Codes between the logic's final code and the nearest that its count allows.

    A count below the target (and at least the stall count) must raise the
    code by step, any other must lower it, as cal_ctrl decides.
    """
    values = (code_start, code_final)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and float(value).is_integer() for value in values):
        raise CountError(f"codes {values} are not whole numbers")
    fewest, most = counts
    if not 0 <= fewest <= most <= search.COUNT_MAX:
        raise CountError(f"count range {counts} is not within 0 to {search.COUNT_MAX}")
    allowed = {search.next_code(int(code_start), count, step) for count in range(fewest, most + 1)}
    return min(abs(int(code_final) - code) for code in allowed)


def pins(code: int, step: int) -> str:
    """Tie-cell nets for {start_step, start_code}, most significant bit first."""
    levels = ring.bits(step)[::-1] + ring.bits(code)[::-1]
    return " ".join("pin_hi" if level else "pin_lo" for level in levels)


def build_logic(folder: Path) -> Path:
    """Compile cal_ctrl for Icarus into the run folder."""
    vvp = folder / "cal_ctrl_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "cal_ctrl_cosim", "-o", str(vvp), "rtl/cal_ctrl_cosim.sv", "rtl/cal_ctrl.sv"]
    print("calibration: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return vvp


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise spice.SetupError("SIGNOFF_DIR is not set to a folder; run the bench through signoff")
    vvp = build_logic(folder)

    # Search on transistors with an ideal counter down to the logic's step
    print(f"calibration: ring search from code {START_CODE}, step {START_STEP} to step {LOGIC_STEP}", flush=True)
    start, step, _, frequencies = ring.trim_search(START_CODE, START_STEP, stop_step=LOGIC_STEP)
    if step != LOGIC_STEP:
        raise spice.SimulationError(f"ring search stopped at step {step}, not {LOGIC_STEP}")

    # Run the whole circuit with the logic for its last two steps
    measure_from = RUN_NS - MEASURE_NS
    body = (
        spice.TRANSIENT_OPTIONS
        + ring.fixture(0.6)
        + LOGIC_DECK.replace("START_PINS", pins(start, LOGIC_STEP))
        .replace("VVP", str(vvp))
        .replace("RUN_NS", str(RUN_NS))
        .replace("MEASURE_FROM", str(measure_from))
    )
    print(f"calibration: whole circuit with cal_ctrl from code {start}, step {LOGIC_STEP}", flush=True)
    started = time.monotonic()
    values = spice.run("calibration", body)
    code_start, done_ns, code_final, f_ghz = spice.require(values, "code_start", "done_ns", "code_final", "f_ghz")
    print(f"calibration: whole-circuit run took {(time.monotonic() - started) / 60:.1f} min", flush=True)
    if code_start != start:
        raise spice.SimulationError(f"the logic started at code {code_start:g}, not {start}")
    if done_ns > measure_from - 4:
        raise spice.SimulationError(f"cal_done rose at {done_ns:.1f} ns, too late to measure after it")

    # Logic's move against the count of its own window
    record = read_wrdata(folder / "calibration_count.txt")
    counts = window_count(record.time, record["v(div_clk)"], record["v(refclk)"], record["v(rst_n)"], spice_vdd() / 2)
    wrong = move_error(code_start, code_final, counts, LOGIC_STEP)
    print(f"calibration: {counts[0]} to {counts[1]} div_clk edges in the window, code {code_start:.0f} to {code_final:.0f}", flush=True)

    # I/Q error of the calibrated clocks
    iq = phase.measure_file(folder / "calibrated_iq.txt", "v(clk_i)", "v(clk_q)", settle=measure_from * 1e-9)

    # Model at the code where the logic ended
    # The model's ring law takes the search's own transient where it ran one
    # at a law code, since the deck is the same.
    print("calibration: model from block simulations at this corner", flush=True)
    sweep = blocks.dac_sweep(folder)
    points = {code: frequencies.get(code) or ring.point(code, model.VCTRL_CAL).f_hz for code in blocks.LAW_CODES}
    law = blocks.ring_law(sweep, points)
    f_model = model.frequency(round(code_final), model.VCTRL_CAL, sweep.current, sweep.tuning, law)
    agreement = model.agreement_pct(f_model, f_ghz * 1e9)
    print(
        f"calibration: code {code_final:.0f}, transistors {f_ghz:.4f} GHz, model {f_model / 1e9:.4f} GHz "
        f"(fit residual {law.residual_pct:.2f}%)",
        flush=True,
    )

    spice.emit("window_count_low", counts[0], ".0f")
    spice.emit("window_count_high", counts[1], ".0f")
    spice.emit("move_error", wrong, ".0f")
    spice.emit("code_start", start, ".0f")
    spice.emit("code_final", code_final, ".0f")
    spice.emit("done_ns", done_ns)
    spice.emit("f_ghz", f_ghz)
    spice.emit("fcal_error_pct", model.error_pct(f_ghz * 1e9))
    spice.emit("iq_error_deg", abs(iq.error_deg))
    spice.emit("f_model_ghz", f_model / 1e9)
    spice.emit("agreement_pct", agreement)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spice.SetupError, phase.PhaseError, WaveformError, CountError, model.ModelError, ValueError, KeyError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
