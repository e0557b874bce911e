"""Oscillator model"""

from __future__ import annotations

import csv
import math
from collections.abc import Sequence
from pathlib import Path
from typing import NamedTuple

import numpy as np

from qro import search

F0_HZ = 2.5e9
FM_HZ = 1e6
VCTRL_CAL = 0.6


class ModelError(ValueError):
    """Model parameters that cannot give an answer."""


class RingLaw(NamedTuple):
    """f = f_ref (I / I_ref)^k, fitted to ring transients."""

    f_ref: float
    i_ref: float
    k: float
    residual_pct: float


class Tuning(NamedTuple):
    """Tail current against Vctrl at one code, the V-to-I's share."""

    vctrl: np.ndarray
    delta_i: np.ndarray


def _finite(name: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be finite numbers, not {values!r}")
    return array


# Tail current against code and Vctrl

def tuning_from_sweep(vctrl: Sequence[float], current: Sequence[float]) -> Tuning:
    """ΔI_V(Vctrl) = I_T(code, Vctrl) - I_T(code, 0.6 V), from a sweep at one code."""
    vctrl = _finite("Vctrl", vctrl)
    current = _finite("tail current", current)
    if vctrl.shape != current.shape or vctrl.size < 2:
        raise ModelError("the Vctrl sweep needs two or more points with a current each")
    if np.any(np.diff(vctrl) <= 0):
        raise ModelError("the Vctrl sweep must rise")
    at_cal = float(np.interp(VCTRL_CAL, vctrl, current))
    return Tuning(vctrl, current - at_cal)


def tail_current(code: int, vctrl: float, dac_current: Sequence[float], tuning: Tuning) -> float:
    """I_T(code, Vctrl) = I_DAC(code) + ΔI_V(Vctrl)."""
    dac_current = _finite("DAC current", dac_current)
    if not 0 <= code < dac_current.size:
        raise ModelError(f"code {code} lies outside the DAC's {dac_current.size} codes")
    if not tuning.vctrl[0] <= vctrl <= tuning.vctrl[-1]:
        raise ModelError(f"Vctrl {vctrl} V lies outside the swept {tuning.vctrl[0]} to {tuning.vctrl[-1]} V")
    return float(dac_current[code] + np.interp(vctrl, tuning.vctrl, tuning.delta_i))


# Ring frequency against tail current

def ring_frequency(current: float, law: RingLaw) -> float:
    """f = f_ref (I / I_ref)^k."""
    if not current > 0:
        raise ModelError(f"tail current {current} A must be positive")
    return law.f_ref * (current / law.i_ref) ** law.k


def fit_ring_law(current: Sequence[float], frequency: Sequence[float]) -> RingLaw:
    """Least-squares fit of ln f = ln f_ref + k ln(I / I_ref), I_ref the geometric mean.

    The residual is the largest distance of a point from the law, in percent.
    """
    current = _finite("tail current", current)
    frequency = _finite("ring frequency", frequency)
    if current.shape != frequency.shape or current.size < 2:
        raise ModelError("the ring law needs two or more transients, each with a current")
    if np.any(current <= 0) or np.any(frequency <= 0):
        raise ModelError("currents and frequencies of the ring law must be positive")
    if np.unique(current).size < 2:
        raise ModelError("the ring law needs two different currents")
    x = np.log(current)
    i_ref = float(np.exp(x.mean()))
    k, ln_f_ref = np.polyfit(x - x.mean(), np.log(frequency), 1)
    law = RingLaw(float(np.exp(ln_f_ref)), i_ref, float(k), 0.0)
    fitted = np.array([ring_frequency(value, law) for value in current])
    residual = float(np.max(np.abs(fitted / frequency - 1))) * 100
    return law._replace(residual_pct=residual)


def frequency(code: int, vctrl: float, dac_current, tuning: Tuning, law: RingLaw) -> float:
    """f(code, Vctrl) = f_ref (I_T(code, Vctrl) / I_ref)^k."""
    return ring_frequency(tail_current(code, vctrl, dac_current, tuning), law)


def interpolate_amplitude(current: float, currents: Sequence[float], amplitudes: Sequence[float]) -> float:
    """Taps' peak at a tail current, linear in ln I between ring transients, held at the end values."""
    currents = _finite("tail current", currents)
    amplitudes = _finite("tap peak", amplitudes)
    if currents.shape != amplitudes.shape or currents.size < 2 or np.any(currents <= 0) or not current > 0:
        raise ModelError("the amplitude needs two or more positive currents with a peak each")
    order = np.argsort(currents)
    return float(np.interp(math.log(current), np.log(currents[order]), amplitudes[order]))


def read_law_table(path, corner: str, codes: int = 32) -> list[float]:
    """Frequency at every code of one corner in a ring law table (corner,code,f_hz)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"ring law table {path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [field.strip() for field in rows[0]] != ["corner", "code", "f_hz"]:
        raise ModelError(f"{path}: header {rows[:1]}, expected corner,code,f_hz")
    found: dict[int, float] = {}
    for row in rows[1:]:
        if len(row) != 3:
            raise ModelError(f"{path}: row {row} is not corner, code, f_hz")
        if row[0].strip() != corner:
            continue
        try:
            code, value = int(row[1]), float(row[2])
        except ValueError:
            raise ModelError(f"{path}: row {row} is garbled") from None
        if not 0 <= code < codes or code in found or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{path}: row {row} is out of range, repeated or not a frequency")
        found[code] = value
    if len(found) != codes:
        raise ModelError(f"{path}: corner {corner} has {len(found)} codes, not {codes}")
    return [found[code] for code in range(codes)]


def law_table_error_pct(table_hz: Sequence[float], law_hz: Sequence[float]) -> float:
    """Largest distance of a table's frequencies from the law's, in percent of the law."""
    table_hz = _finite("table frequency", table_hz)
    law_hz = _finite("law frequency", law_hz)
    if table_hz.shape != law_hz.shape or np.any(law_hz <= 0):
        raise ModelError("the table and the law need one positive frequency a code each")
    return float(np.max(np.abs(table_hz / law_hz - 1))) * 100


# Calibration search

def calibrate(ring_hz, start_code: int = 16, start_step: int = 8, phase: float = 0.0):
    """Final code and steps of cal_ctrl's search on ring_hz(code).

    Counts are the logic's: div_clk edges in 16 refclk periods, 7 bits,
    with the first edge phase of a period into the window.
    """
    return search.binary_search(search.counter(ring_hz, phase), start_code, start_step)


# The count of a window is floor(n + phase), so a late phase reads one more count.
LATE_PHASE = 1 - 1e-9


def search_steps(start_step: int) -> int:
    """Number of counts that a search from start_step takes."""
    count, step = 1, start_step
    while step > 1:
        step = search.next_step(step)
        count += 1
    return count


def calibrate_every_phase(ring_hz, start_code: int = 16, start_step: int = 8) -> set[int]:
    """Every final code of the search, with each window opening early or late in a div_clk period."""
    finals = set()
    for pattern in range(2 ** search_steps(start_step)):
        windows = iter(range(search_steps(start_step)))

        # Take each window early or late
        def count(code: int) -> int:
            late = pattern >> next(windows) & 1
            return search.ideal_count(ring_hz(code), LATE_PHASE if late else 0.0)

        finals.add(search.binary_search(count, start_code, start_step)[0])
    return finals


def error_pct(f_hz: float, target_hz: float = F0_HZ) -> float:
    return 100 * abs(f_hz - target_hz) / target_hz


def agreement_pct(f_model_hz: float, f_transistor_hz: float) -> float:
    """Model against transistor frequency at the code where the transistors' search ended."""
    if not f_model_hz > 0 or not f_transistor_hz > 0:
        raise ModelError(f"frequencies {f_model_hz} and {f_transistor_hz} Hz must be positive")
    return 100 * abs(f_model_hz - f_transistor_hz) / f_transistor_hz


# Phase noise

# The ring's delay cells, whose own white noise adds in the cell formula
CELLS = 4


def four_cells(cell_density: float) -> float:
    """Sv of the formula: the white differential density of one cell times the ring's cells."""
    if not cell_density > 0:
        raise ModelError(f"cell noise density {cell_density} V^2/Hz must be positive")
    return CELLS * cell_density


def density_at(frequency: Sequence[float], density: Sequence[float], at_hz: float) -> float:
    """A noise spectrum read at at_hz, interpolated in log frequency and log density."""
    frequency = _finite("noise frequency", frequency)
    density = _finite("noise density", density)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("a noise spectrum needs two or more points with a density each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must be positive and rise")
    if np.any(density <= 0):
        raise ModelError("noise densities must be positive")
    if not frequency[0] * (1 - 1e-9) <= at_hz <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{at_hz:.4g} Hz lies outside the spectrum's {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(density))))


def cell_phase_noise(sv: float, amplitude: float, f0: float, fm: float = FM_HZ) -> float:
    """L(fm) = Sv / (2 pi^2 A^2) (f0 / fm)^2, in dBc/Hz, f0 the ring's own frequency."""
    if not sv > 0 or not amplitude > 0 or not f0 > 0 or not fm > 0:
        raise ModelError(f"Sv {sv}, A {amplitude}, f0 {f0} and fm {fm} must be positive")
    return 10 * math.log10(sv / (2 * math.pi**2 * amplitude**2) * (f0 / fm) ** 2)


def fm_phase_noise(sf: float, fm: float = FM_HZ) -> float:
    """L(fm) = S_f / (2 fm^2), in dBc/Hz, for a frequency noise density S_f in Hz^2/Hz."""
    if not sf > 0 or not fm > 0:
        raise ModelError(f"S_f {sf} and fm {fm} must be positive")
    return 10 * math.log10(sf / (2 * fm**2))


def bias_phase_noise(si_rel: float, k: float, f0: float, fm: float = FM_HZ) -> float:
    """L(fm) = (k f0)^2 (S_I / I^2) / (2 fm^2), in dBc/Hz: the tail current's noise as FM."""
    if not si_rel > 0 or not k > 0 or not f0 > 0:
        raise ModelError(f"S_I/I^2 {si_rel}, k {k} and f0 {f0} must be positive")
    return fm_phase_noise((k * f0) ** 2 * si_rel, fm)


def replica_phase_noise(s_vbp: float, df_dvbp: float, fm: float = FM_HZ) -> float:
    """L(fm) = (df/dvbp)^2 S_vbp / (2 fm^2), in dBc/Hz: the replica loop's own noise on vbp as FM."""
    if not s_vbp > 0 or not math.isfinite(df_dvbp) or df_dvbp == 0:
        raise ModelError(f"S_vbp {s_vbp} must be positive and df/dvbp {df_dvbp} finite and not zero")
    return fm_phase_noise(df_dvbp**2 * s_vbp, fm)


class VrefStep(NamedTuple):
    """Two ring transients at one code, vref moved by a load on the divider in the second."""

    f_hz: float
    f_moved_hz: float
    vref_v: float
    vref_moved_v: float
    vbp_v: float
    vbp_moved_v: float

    def check(self, step_v: float, tolerance_v: float) -> None:
        """The move of vref must be the one that the loads were sized for."""
        moved = self.vref_moved_v - self.vref_v
        if not abs(moved - step_v) <= tolerance_v:
            raise ModelError(f"vref moved by {moved * 1e3:.3g} mV, not the {step_v * 1e3:.3g} mV that its loads were sized for")

    @property
    def df_dvref(self) -> float:
        return self._slope(self.f_moved_hz - self.f_hz, self.vref_moved_v - self.vref_v, "vref")

    @property
    def df_dvbp(self) -> float:
        return self._slope(self.f_moved_hz - self.f_hz, self.vbp_moved_v - self.vbp_v, "vbp")

    @property
    def loop_gain(self) -> float:
        """dvbp/dvref of the closed replica loop at DC."""
        return self._slope(self.vbp_moved_v - self.vbp_v, self.vref_moved_v - self.vref_v, "vref")

    @staticmethod
    def _slope(rise: float, run: float, name: str) -> float:
        if not math.isfinite(rise) or not math.isfinite(run) or abs(run) < 1e-4:
            raise ModelError(f"{name} moved by {run * 1e3:.3g} mV between the transients, too little to read a slope")
        return rise / run


def power_sum_db(*levels_db: float) -> float:
    """Sum of uncorrelated noise levels given in dB."""
    if not levels_db:
        raise ModelError("no levels to add")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_db))


def rms_jitter(fm: Sequence[float], level_dbc: Sequence[float], f0: float, f_low: float, f_high: float) -> float:
    """rms jitter in seconds from L(fm) integrated over f_low to f_high.

    Between two points L follows a power law, which is exact for the
    1/fm^2 and 1/fm^3 parts. sigma_phi^2 = 2 * integral of L, and the
    jitter is sigma_phi / (2 pi f0).
    """
    fm = _finite("offset", fm)
    level = _finite("phase noise", level_dbc)
    if fm.shape != level.shape or fm.size < 2 or np.any(np.diff(fm) <= 0) or fm[0] <= 0:
        raise ModelError("the phase noise curve needs two or more rising, positive offsets with a level each")
    if not f0 > 0 or not fm[0] * (1 - 1e-9) <= f_low < f_high <= fm[-1] * (1 + 1e-9):
        raise ModelError(f"band {f_low:.4g} to {f_high:.4g} Hz lies outside the curve's {fm[0]:.4g} to {fm[-1]:.4g} Hz")

    # cut the curve to the band
    log_level = np.log(10 ** (level / 10))
    edges = np.log([f_low, f_high])
    x = np.log(fm)
    x = np.concatenate([[edges[0]], x[(x > edges[0] + 1e-9) & (x < edges[1] - 1e-9)], [edges[1]]])
    y = np.interp(x, np.log(fm), log_level)

    # integrate each power-law piece
    total = 0.0
    for x1, x2, y1, y2 in zip(x[:-1], x[1:], y[:-1], y[1:]):
        slope = (y2 - y1) / (x2 - x1)
        start = math.exp(x1 + y1)
        span = x2 - x1
        total += start * span if abs(slope + 1) < 1e-9 else start * (math.exp((slope + 1) * span) - 1) / (slope + 1)
    return math.sqrt(2 * total) / (2 * math.pi * f0)


# Quadrature

def quadrature_share(taps_deg: float, outputs_deg: float) -> tuple[float, float]:
    """Systematic I/Q error of the taps (ring and its loads) and of the buffers.

    The buffers' share is what their delays add between the taps and the
    outputs: error at the outputs minus error at the taps.
    """
    return taps_deg, outputs_deg - taps_deg


def delay_error_deg(delay_difference_s: float, f_hz: float) -> float:
    """Δφ = 360 f Δτ, the phase that a delay difference between I and Q makes."""
    return 360.0 * f_hz * delay_difference_s


def quadrature_sigma_deg(buffer_delay_sigma_s: float, cell_delay_sigma_s: float, f_hz: float) -> float:
    """Spread of the I/Q error from independent delay mismatch.

    The I and Q buffers each add their own delay error, so their difference
    has sqrt(2) times one buffer's sigma. Between the I and Q taps lie two of
    the four cells, and a cell's delay error moves the taps on one side of it
    against the other, so the four cells add 180 f sqrt(4) sigma_cell degrees
    (360 f sigma_cell).
    """
    if buffer_delay_sigma_s < 0 or cell_delay_sigma_s < 0 or not f_hz > 0:
        raise ModelError("delay sigmas must not be negative and f must be positive")
    buffers = delay_error_deg(math.sqrt(2) * buffer_delay_sigma_s, f_hz)
    cells = delay_error_deg(cell_delay_sigma_s, f_hz)
    return math.hypot(buffers, cells)
