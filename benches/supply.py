"""Supply rejection and tuning gain at the calibrated code"""

import math
import sys

from qro import ring, spice

START_CODE = 16
START_STEP = 8
VCTRL = 0.6

# A 1% move of the supply is small enough for the ring to answer linearly
# and moves the frequency well above the runs' numerical noise.
SUPPLY_STEP_V = 0.012
VCTRL_STEP_V = 0.01

# Step response windows: start in ns from the supply step, and the whole
# periods counted from there. The step comes after the reference filters'
# bypass has opened (about 60 ns after en at ss_cold), so the filters are in
# as after calibration. The fast window covers the first 3 ns; the settled
# one starts once the replica loop has settled and ends long before the
# filters' poles (tens of us).
STEP_AT_NS = 100.0
WINDOWS = {
    "before": (-16.0, 36),
    "fast": (0.2, 7),
    "settled": (50.0, 40),
}
TONE_HZ = 1e6
TONE_V = 1e-3

SUPPLY_LINE = "vdd vdd 0 {vdd}\n"


def with_supply(deck: str, source: str) -> str:
    if deck.count(SUPPLY_LINE) != 1:
        raise spice.SetupError("the ring fixture's supply line was not found once")
    return deck.replace(SUPPLY_LINE, source)


def frequency_at(code: int, vctrl: float, supply_offset_v: float) -> float:
    """Settled ring frequency in Hz with the supply moved by an offset."""
    name = f"supply_c{code}_v{round(vctrl * 1000)}_s{round(supply_offset_v * 1e4)}"
    source = f"vdd vdd 0 {{vdd + {supply_offset_v:.4g}}}\n"
    deck = with_supply(ring.frequency_deck(code, vctrl), source)
    (f_ghz,) = spice.require(spice.run(name, deck, may_fail=ring.FREQUENCY_MAY_FAIL), "f_ghz")
    print(f"supply: code {code}, Vctrl {vctrl:.3f} V, supply {supply_offset_v * 1e3:+.1f} mV: {f_ghz:.5f} GHz", flush=True)
    return f_ghz * 1e9


def step_deck(code: int, vctrl: float) -> str:
    """Whole circuit with a fast supply step, measuring each window's periods."""
    source = (
        f"vdd vdd 0 pwl(0 {{vdd}} {STEP_AT_NS:.4g}n {{vdd}} "
        f"{STEP_AT_NS + 0.02:.4g}n {{vdd + {SUPPLY_STEP_V:.4g}}})\n"
    )
    body = with_supply(ring.fixture(vctrl), source) + "\n" + ring.static_code(code)
    stop_ns = STEP_AT_NS + max(start + periods / 2.0 for start, periods in WINDOWS.values())
    control = [
        ".control",
        "save v(xdut.r4p) v(xdut.r4n)",
        f"tran 4p {stop_ns:.4g}n",
        "let tap_i = v(xdut.r4p) - v(xdut.r4n)",
    ]
    for label, (start, periods) in WINDOWS.items():
        begin = STEP_AT_NS + start
        control.append(f"meas tran t_{label}_a when tap_i=0 rise=1 from={begin:.4g}n")
        control.append(f"meas tran t_{label}_b when tap_i=0 rise={periods + 1} from={begin:.4g}n")
    control.append("print " + " ".join(f"t_{label}_a t_{label}_b" for label in WINDOWS))
    control.append(".endc")
    return spice.TRANSIENT_OPTIONS + body + "\n".join(control) + "\n"


def window_frequency(first_s: float, last_s: float, periods: int) -> float:
    """Mean frequency over whole periods between two rising crossings."""
    if periods < 1:
        raise ValueError(f"a window needs at least one period, not {periods}")
    if not last_s > first_s:
        raise ValueError(f"crossings out of order: {first_s} s, then {last_s} s")
    return periods / (last_s - first_s)


def sensitivity_mhz_per_mv(f_hz: float, f_reference_hz: float, step_v: float) -> float:
    """Frequency change per mV of a step, in MHz/mV."""
    if step_v == 0:
        raise ValueError("a sensitivity needs a nonzero step")
    return (f_hz - f_reference_hz) / (step_v * 1e3) / 1e6


def step_response(code: int, vctrl: float) -> dict[str, float]:
    """Mean frequency in Hz over each window of the step run."""
    values = spice.run(f"supply_step_c{code}", step_deck(code, vctrl))
    result = {}
    for label, (_, periods) in WINDOWS.items():
        first, last = spice.require(values, f"t_{label}_a", f"t_{label}_b")
        result[label] = window_frequency(first, last, periods)
    print(
        "supply: step of "
        + ", ".join(f"{label} {value / 1e9:.5f} GHz" for label, value in result.items()),
        flush=True,
    )
    return result


def sideband_dbc(gain_hz_per_v: float, tone_v: float, tone_hz: float) -> float:
    """Narrowband FM sideband of a supply tone: (K A / 2 fm)^2 against the carrier."""
    deviation = abs(gain_hz_per_v) * tone_v
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation / (2 * tone_hz))


def main() -> int:
    # Trim the band at Vctrl 0.6 V
    print(f"supply: search from code {START_CODE}, step {START_STEP}", flush=True)
    code, _, _, frequencies = ring.trim_search(START_CODE, START_STEP)
    centre = frequencies[code] if code in frequencies else ring.frequency(code, VCTRL)

    # Supply moved at DC, the filter settled
    raised = frequency_at(code, VCTRL, SUPPLY_STEP_V)
    dc = sensitivity_mhz_per_mv(raised, centre, SUPPLY_STEP_V)

    # Supply stepped fast
    step = step_response(code, VCTRL)
    fast = sensitivity_mhz_per_mv(step["fast"], step["before"], SUPPLY_STEP_V)
    settled = sensitivity_mhz_per_mv(step["settled"], step["before"], SUPPLY_STEP_V)

    # Tuning gain at 0.6 V
    tuned = ring.frequency(code, VCTRL + VCTRL_STEP_V)
    kvco = sensitivity_mhz_per_mv(tuned, centre, VCTRL_STEP_V)

    spice.emit("code", code, ".0f")
    spice.emit("f_center_ghz", centre / 1e9)
    spice.emit("dc_mhz_per_mv", dc)
    spice.emit("settled_mhz_per_mv", settled)
    spice.emit("fast_mhz_per_mv", fast)
    spice.emit("dc_abs_mhz_per_mv", abs(dc))
    spice.emit("settled_abs_mhz_per_mv", abs(settled))
    spice.emit("fast_abs_mhz_per_mv", abs(fast))
    spice.emit("kvco_mhz_per_mv", kvco)
    spice.emit("tone_sideband_dbc", sideband_dbc(settled * 1e9, TONE_V, TONE_HZ))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spice.SetupError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
