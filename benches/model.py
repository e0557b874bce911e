"""Model of the oscillator from block simulations at one corner"""

import csv
import os
import subprocess
import sys
from pathlib import Path

from qro import blocks, model, phase, ring, spice
from qro.waveform import WaveformError, read_wrdata

START_CODE = 16
START_STEP = 8
SETTLE_S = 24e-9
CURVE_HZ = (1e5, 1e9)
JITTER_FROM_HZ = (1e6, 10e6)
LAW_TABLE = ring.ROOT / "tests" / "cases" / "model_ring_law.csv"


def write_table(path: Path, title: str, header: list[str], rows: list[list[float]]) -> None:
    with path.open("w", newline="") as handle:
        handle.write(f"# {title}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows([[f"{value:.6g}" for value in row] for row in rows])


def commit() -> str:
    """The project's commit, marked dirty when the work tree differs from it."""
    try:
        result = subprocess.run(
            ["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ring.ROOT, capture_output=True, text=True
        )
    except FileNotFoundError:
        return "unknown (no git)"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown (not a git work tree)"


def moved_ring() -> tuple[ring.RingPoint, float]:
    return blocks.ring_with_vref(blocks.VREF_CODE, model.VCTRL_CAL, loads=blocks.vref_loads())


def main() -> int:
    folder, _, _ = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")

    # Block simulations, two side by side
    # Tail current against code and Vctrl, the ring at the law's codes, and
    # the ring with vref moved at one of them
    others = [code for code in blocks.LAW_CODES if code != blocks.VREF_CODE]
    base, moved, sweep, *rest = spice.run_side_by_side(
        [
            (blocks.ring_with_vref, blocks.VREF_CODE, model.VCTRL_CAL, "ring_iq.txt"),
            (moved_ring,),
            (blocks.dac_sweep, folder),
        ]
        + [(ring.point, code, model.VCTRL_CAL) for code in others]
    )
    points = dict(zip(others, rest))
    points[blocks.VREF_CODE] = base[0]
    law = blocks.ring_law(sweep, {code: item.f_hz for code, item in points.items()})
    vref_move = blocks.vref_step(base, moved)

    def ring_hz(code: int, vctrl: float = model.VCTRL_CAL) -> float:
        return model.frequency(code, vctrl, sweep.current, sweep.tuning, law)

    write_table(
        folder / "frequency_law.csv",
        f"Ring frequency against code at Vctrl 0.6 V, model, corner {corner}, commit {commit()}",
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
    # The cells' term is the specification's formula on the white density,
    # f0 the calibrated frequency. The bias chain's and the replica loop's
    # terms are frequency modulation, read on their spectra at each offset.
    # df/dvbp comes from code 16 and is taken to the calibrated code as a
    # share of f.
    noise = blocks.cell_noise(folder, code)
    codes = sorted(points)
    amplitude = model.interpolate_amplitude(sweep.current[code], [sweep.current[c] for c in codes], [points[c].a_v for c in codes])
    sv = noise.sv_white()
    df_dvbp = vref_move.df_dvbp * f_cal / vref_move.f_hz

    def terms(fm: float) -> list[float]:
        levels = [
            model.cell_phase_noise(sv, amplitude, f_cal, fm),
            model.bias_phase_noise(noise.si_rel_at(fm), law.k, f_cal, fm),
            model.replica_phase_noise(noise.s_vbp_at(fm), df_dvbp, fm),
        ]
        return levels + [model.power_sum_db(*levels)]

    pn_cell, pn_bias, pn_replica, pn_total = terms(model.FM_HZ)
    print(
        f"model: Sv {sv:.3g} V^2/Hz (four cells at 100 MHz), A {amplitude:.3f} V, f0 {f_cal / 1e9:.4f} GHz; "
        f"S_I/I^2 {noise.si_rel_at():.3g} /Hz, k {law.k:.3f}; S_vbp {noise.s_vbp_at():.3g} V^2/Hz, "
        f"S_rep {noise.s_rep_at():.3g} V^2/Hz, df/dvbp {df_dvbp * 1e-9:.3f} MHz/mV at 1 MHz",
        flush=True,
    )
    print(
        f"model: L(1 MHz) {pn_cell:.1f} dBc/Hz (cells), {pn_bias:.1f} (bias chain), {pn_replica:.1f} (replica loop), "
        f"{pn_total:.1f} (sum), estimates from .noise",
        flush=True,
    )
    offsets = noise.frequency[noise.frequency >= CURVE_HZ[0]]
    curve = [[fm] + terms(fm) for fm in offsets]
    write_table(
        folder / "phase_noise.csv",
        f"Phase noise against offset at code {code}, estimates from .noise, model, corner {corner}",
        ["fm_hz", "cell_dbc", "bias_dbc", "replica_dbc", "total_dbc"],
        [row for row in curve if row[0] <= CURVE_HZ[1]],
    )

    # rms jitter over the three terms' sum
    jitter = {low: model.rms_jitter(offsets, [row[-1] for row in curve], f_cal, low, f_cal / 2) for low in JITTER_FROM_HZ}
    print(
        "model: rms jitter to f0/2 "
        + ", ".join(f"from {low / 1e6:g} MHz {value * 1e15:.0f} fs" for low, value in jitter.items())
        + ", estimates from .noise",
        flush=True,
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
    spice.emit("s_vbp", noise.s_vbp_at())
    spice.emit("s_rep", noise.s_rep_at())
    spice.emit("df_dvref_mhz_per_mv", vref_move.df_dvref * 1e-9)
    spice.emit("dvbp_dvref", vref_move.loop_gain)
    spice.emit("df_dvbp_mhz_per_mv", df_dvbp * 1e-9)
    spice.emit("pn_1mhz_dbc", pn_cell)
    spice.emit("pn_bias_dbc", pn_bias)
    spice.emit("pn_replica_dbc", pn_replica)
    spice.emit("pn_total_dbc", pn_total)
    spice.emit("jitter_1m_fs", jitter[JITTER_FROM_HZ[0]] * 1e15)
    spice.emit("jitter_10m_fs", jitter[JITTER_FROM_HZ[1]] * 1e15)
    spice.emit("iq_taps_deg", taps_deg)
    spice.emit("iq_buffers_deg", buffers_deg)
    spice.emit("iq_systematic_deg", outputs.error_deg)
    spice.emit("buffer_delay_sigma_ps", spread.buffer_sigma_s * 1e12)
    spice.emit("cell_delay_sigma_ps", spread.cell_sigma_s * 1e12)
    spice.emit("iq_sigma_deg", iq_sigma)

    # Logic bench's ring law table against this law
    table = model.read_law_table(LAW_TABLE, corner, blocks.CODES)
    table_pct = model.law_table_error_pct(table, [ring_hz(c) for c in range(blocks.CODES)])
    print(f"model: {LAW_TABLE.name} lies up to {table_pct:.3f}% from this law at {corner}", flush=True)
    spice.emit("law_table_pct", table_pct)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spice.SetupError, model.ModelError, phase.PhaseError, WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
