"""Start-up time, final amplitude and edge count of the startup benches"""

from __future__ import annotations

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from qro import spice
from qro.waveform import WaveformError, read_wrdata

# Share of the final amplitude that every later half cycle's peak stays within
BAND = 0.2

# Last window, over which the final amplitude and the edge count are taken
WINDOW_S = 10e-9

# A running ring gives 25 clk_i edges in the window at 2.5 GHz. Fewer than 15
# (1.5 GHz) or a tap peak under 50 mV reads as a stopped ring.
MIN_EDGES = 15
MIN_PEAK_V = 0.05


class StartupError(ValueError):
    """A start-up record that cannot give a start time."""


class RingStopped(StartupError):
    """A ring whose last window holds too few edges or too small a swing."""

    def __init__(self, peak_v: float, edges: int):
        super().__init__(f"ring stopped: final peak {peak_v:.4f} V, {edges} clk_i edges in the last {1e9 * WINDOW_S:.0f} ns")
        self.peak_v = peak_v
        self.edges = edges


class Startup(NamedTuple):
    t_start_s: float
    peak_v: float
    edges: int


def crossings(time: np.ndarray, signal: np.ndarray, level: np.ndarray | float, rising: bool | None = None) -> np.ndarray:
    """Times at which signal crosses level, by linear interpolation."""
    offset = signal - level
    below = offset < 0
    change = np.flatnonzero(below[:-1] != below[1:])
    if rising is not None:
        change = change[below[change] == rising]
    before, after = offset[change], offset[change + 1]
    return time[change] - before * (time[change + 1] - time[change]) / (after - before)


def half_cycle_peaks(time: np.ndarray, vd: np.ndarray, start: float) -> tuple[np.ndarray, np.ndarray]:
    """Time and size of the largest |vd| between each pair of zero crossings after start.

    The stretch from start to the first crossing counts as a half cycle, so a
    ring that holds an imbalance before it swings is read from start. The
    stretch after the last crossing is cut short by the record's end and is
    left out.
    """
    keep = time >= start
    time, vd = time[keep], vd[keep]
    if time.size < 2:
        raise StartupError(f"no samples after {start:.4g} s")
    edges = np.concatenate(([time[0]], crossings(time, vd, 0.0)))
    peak_times, peaks = [], []
    for opening, closing in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((time >= opening) & (time <= closing))
        if inside.size == 0:
            continue
        largest = inside[np.argmax(np.abs(vd[inside]))]
        peak_times.append(time[largest])
        peaks.append(abs(vd[largest]))
    return np.array(peak_times), np.array(peaks)


def measure(time: np.ndarray, vd: np.ndarray, enable: np.ndarray, clock: np.ndarray, supply: np.ndarray) -> Startup:
    """Start time after en, final differential peak and clock edges in the last window.

    The start time is the time after en from which every half cycle's peak
    of vd stays within BAND of the final amplitude, the mean peak over the
    last WINDOW_S. A stopped ring raises StartupError.
    """
    arrays = [np.asarray(array, dtype=float) for array in (time, vd, enable, clock, supply)]
    time, vd, enable, clock, supply = arrays
    if len({array.size for array in arrays}) != 1:
        raise StartupError("the time and signal columns differ in length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise StartupError("the time column does not increase")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise StartupError("the record holds a value that is not finite")

    # enable edge at half the supply
    rises = crossings(time, enable, supply / 2, rising=True)
    if rises.size == 0:
        raise StartupError("en never rises in the record")
    t_en = rises[0]
    window_start = time[-1] - WINDOW_S
    if window_start <= t_en:
        raise StartupError(f"the record ends {1e9 * (time[-1] - t_en):.1f} ns after en, within the last window")

    # final amplitude and edges over the last window
    peak_times, peaks = half_cycle_peaks(time, vd, t_en)
    last = peak_times >= window_start
    final = float(np.mean(peaks[last])) if np.any(last) else 0.0
    clock_edges = crossings(time, clock, supply / 2, rising=True)
    edges = int(np.count_nonzero(clock_edges >= window_start))
    if edges < MIN_EDGES or final < MIN_PEAK_V:
        raise RingStopped(final, edges)

    # last half cycle outside the band
    outside = np.flatnonzero(np.abs(peaks - final) > BAND * final)
    if outside.size == 0:
        t_start = t_en
    else:
        settled_from = peak_times[outside[-1]]
        if settled_from >= window_start:
            raise StartupError(f"the peak at {1e9 * (settled_from - t_en):.2f} ns after en, within the last window, lies outside the band")
        t_start = settled_from
    return Startup(t_start - t_en, final, edges)


def measure_file(path: Path) -> Startup:
    record = read_wrdata(path)
    return measure(record.time, record["vd"], record["v(en)"], record["v(clk_i)"], record["v(vdd)"])


def main(arguments: list[str]) -> int:
    """Print each case's figures; arguments are FIGURE=FILE, FIGURE the start time's name."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not arguments:
        print("startup_post: give one FIGURE=FILE a case", file=sys.stderr)
        return 2
    status = 0
    for argument in arguments:
        figure, _, name = argument.partition("=")
        if not figure or not name:
            print(f"startup_post: {argument!r} is not FIGURE=FILE", file=sys.stderr)
            status = 1
            continue
        case = Path(name).stem
        try:
            result = measure_file(folder / name)
        except RingStopped as error:
            spice.emit(f"final_peak_{case}_v", error.peak_v, ".4g")
            spice.emit(f"final_edges_{case}", error.edges, ".0f")
            print(f"startup_post: {case}: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        except (StartupError, WaveformError, KeyError) as error:
            print(f"startup_post: {case}: {error}", file=sys.stderr, flush=True)
            status = 1
            continue
        spice.emit(f"final_peak_{case}_v", result.peak_v, ".4g")
        spice.emit(f"final_edges_{case}", result.edges, ".0f")
        spice.emit(figure, 1e9 * result.t_start_s, ".4g")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
