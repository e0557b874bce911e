"""Model of the oscillator from block simulations at one corner"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from qro import blocks, model, phase, ring, spice
from qro.waveform import WaveformError, read_wrdata

START_CODE = 16
START_STEP = 8
OFFSETS_HZ = tuple(10 ** (5 + 0.25 * step) for step in range(13))
SETTLE_S = 24e-9


def write_table(path: Path, title: str, header: list[str], rows: list[list[float]]) -> None:
    with path.open("w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])


def amplitude_at(current: float, sweep: blocks.DacSweep, points: dict[int, ring.RingPoint]) -> float:
    """Taps' peak at a tail current, interpolated in ln I between the ring transients."""
    codes = sorted(points, key=lambda code: sweep.current[code])
    x = np.log([sweep.current[code] for code in codes])
    return float(np.interp(np.log(current), x, [points[code].a_v for code in codes]))


def main() -> int:
    folder, _, _ = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")

    # Tail current against code and Vctrl
    sweep = blocks.dac_sweep(folder)

    # Ring frequency against tail current
    points = {
        code: ring.point(code, model.VCTRL_CAL, waveforms="ring_iq.txt" if code == START_CODE else "")
        for code in blocks.LAW_CODES
    }
    law = blocks.ring_law(sweep, {code: item.f_hz for code, item in points.items()})

    def ring_hz(code: int, vctrl: float = model.VCTRL_CAL) -> float:
        return model.frequency(code, vctrl, sweep.current, sweep.tuning, law)

    write_table(
        folder / "frequency_law.csv",
        f"Ring frequency against code at Vctrl 0.6 V, model, corner {corner}",
        ["code", "vctrl_v", "tail_ua", "f_hz"],
        [[code, model.VCTRL_CAL, sweep.current[code] * 1e6, ring_hz(code)] for code in range(blocks.CODES)],
    )

    # Full search of cal_ctrl
    code, steps = model.calibrate(ring_hz, START_CODE, START_STEP)
    for step in steps:
        print(f"model: search at code {step.code}: {ring_hz(step.code) / 1e9:.4f} GHz, count {step.count}, step {step.step}", flush=True)
    f_cal = ring_hz(code)
    print(f"model: calibrated code {code}, {f_cal / 1e9:.4f} GHz", flush=True)

    # Every phase of div_clk in the windows
    finals = sorted(model.calibrate_every_phase(ring_hz, START_CODE, START_STEP))
    worst_pct = max(model.error_pct(ring_hz(final)) for final in finals)
    print(f"model: final codes over every window phase {finals}, worst error {worst_pct:.3f}%", flush=True)

    # Tuning at the calibrated code
    tuning = [[vctrl, ring_hz(code, vctrl)] for vctrl in blocks.VCTRL_SWEEP]
    write_table(folder / "tuning.csv", f"Frequency against Vctrl at code {code}, model, corner {corner}", ["vctrl_v", "f_hz"], tuning)
    down = 100 * (f_cal - ring_hz(code, 0.3)) / f_cal
    up = 100 * (ring_hz(code, 0.9) - f_cal) / f_cal

    # Phase noise, estimates from .noise
    noise = blocks.cell_noise(folder, code)
    amplitude = amplitude_at(sweep.current[code], sweep, points)
    sv = noise.sv_white()
    pn_cell = model.cell_phase_noise(sv, amplitude)
    pn_bias = model.bias_phase_noise(noise.si_rel_at(), law.k)
    pn_total = model.power_sum_db(pn_cell, pn_bias)
    print(
        f"model: Sv {sv:.3g} V^2/Hz (four cells at 100 MHz), A {amplitude:.3f} V, S_I/I^2 {noise.si_rel_at():.3g} /Hz at 1 MHz, "
        f"k {law.k:.3f}: L(1 MHz) {pn_cell:.1f} dBc/Hz (cells), {pn_bias:.1f} (bias chain), {pn_total:.1f} (sum), estimates from .noise",
        flush=True,
    )
    curve = []
    for fm in OFFSETS_HZ:
        cell_level = model.cell_phase_noise(sv, amplitude, fm=fm)
        bias_level = model.bias_phase_noise(noise.si_rel_at(fm), law.k, fm=fm)
        curve.append([fm, cell_level, bias_level, model.power_sum_db(cell_level, bias_level)])
    write_table(
        folder / "phase_noise.csv",
        f"Phase noise against offset at code {code}, estimates from .noise, model, corner {corner}",
        ["fm_hz", "cell_dbc", "bias_dbc", "total_dbc"],
        curve,
    )

    # Systematic quadrature error at code 16
    waves = read_wrdata(folder / "ring_iq.txt")
    taps = phase.measure_iq(waves.time, waves["tap_i"], waves["tap_q"], settle=SETTLE_S)
    outputs = phase.measure_iq(waves.time, waves["v(clk_i)"], waves["v(clk_q)"], settle=SETTLE_S)
    taps_deg, buffers_deg = model.quadrature_share(taps.error_deg, outputs.error_deg)
    print(f"model: I/Q error at code {START_CODE} {outputs.error_deg:+.2f} deg, taps {taps_deg:+.2f}, buffers {buffers_deg:+.2f}", flush=True)

    # Spread of the I/Q error over mismatch
    spread = blocks.delay_spread(folder, f_cal, amplitude, noise.vin, noise.vbn, noise.vbp)
    iq_sigma = model.quadrature_sigma_deg(spread.buffer_sigma_s, spread.cell_sigma_s, f_cal)
    print(f"model: I/Q error sigma over mismatch {iq_sigma:.2f} deg", flush=True)

    spice.emit("code", code, ".0f")
    spice.emit("f_cal_ghz", f_cal / 1e9)
    spice.emit("fcal_error_pct", worst_pct)
    spice.emit("fcal_error_phase0_pct", model.error_pct(f_cal))
    spice.emit("exponent", law.k)
    spice.emit("fit_residual_pct", law.residual_pct)
    spice.emit("band_bottom_pct", 100 * (model.F0_HZ - ring_hz(0)) / model.F0_HZ)
    spice.emit("band_top_pct", 100 * (ring_hz(blocks.CODES - 1) - model.F0_HZ) / model.F0_HZ)
    spice.emit("tune_down_pct", down)
    spice.emit("tune_up_pct", up)
    spice.emit("sv_4cells", sv)
    spice.emit("a_v", amplitude)
    spice.emit("si_rel", noise.si_rel_at())
    spice.emit("pn_1mhz_dbc", pn_cell)
    spice.emit("pn_bias_dbc", pn_bias)
    spice.emit("pn_total_dbc", pn_total)
    spice.emit("iq_taps_deg", taps_deg)
    spice.emit("iq_buffers_deg", buffers_deg)
    spice.emit("iq_systematic_deg", outputs.error_deg)
    spice.emit("buffer_delay_sigma_ps", spread.buffer_sigma_s * 1e12)
    spice.emit("cell_delay_sigma_ps", spread.cell_sigma_s * 1e12)
    spice.emit("iq_sigma_deg", iq_sigma)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spice.SetupError, model.ModelError, phase.PhaseError, WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
