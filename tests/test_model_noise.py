"""Phase-noise terms, noise listings and jitter on known answers"""

import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from qro import blocks, model, spice
from qro.waveform import RawPlot, WaveformError, read_raw

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
GRID = np.logspace(5, 9.3, 44)


def spectrum(white: float, corner_hz: float = 3e6, pole_hz: float = 1e9) -> np.ndarray:
    """White level with flicker below corner_hz and a pole at pole_hz, on GRID."""
    return white * (1 + corner_hz / GRID) / (1 + (GRID / pole_hz) ** 2)


def noise_of(sv_cell, si_rel=None, s_vbp=None) -> blocks.Noise:
    flat = np.full(GRID.size, 1e-16)
    return blocks.Noise(
        2e-3, 0.55, 0.3, 0.9, GRID, sv_cell,
        flat if si_rel is None else si_rel, flat if s_vbp is None else s_vbp, flat,
    )


# The formula's Sv

def test_four_cells_are_summed():
    assert model.CELLS == 4
    assert model.four_cells(2e-17) == pytest.approx(8e-17, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.four_cells(0.0)


def test_white_point_is_read_at_100_mhz_for_four_cells():
    # One cell's density is 2e-17 at 100 MHz, higher below (flicker) and lower above (pole)
    sv_cell = spectrum(2e-17 / ((1 + 3e6 / 1e8) / (1 + 0.1**2)))
    noise = noise_of(sv_cell)
    assert noise.sv_white() == pytest.approx(8e-17, rel=1e-3)
    assert noise.sv_white(10e6) > 1.1 * noise.sv_white()
    assert noise.sv_white(1.9e9) < 0.5 * noise.sv_white()


def test_density_between_grid_points_follows_the_power_law():
    # 1e-12 / f read between points of a coarse grid is exact in log-log
    frequency = np.array([1e5, 1e6 * 0.7, 1e6 * 1.9, 1e8])
    density = 1e-12 / frequency
    assert model.density_at(frequency, density, 1e6) == pytest.approx(1e-18, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.density_at(frequency, density, 2e8)
    with pytest.raises(model.ModelError):
        model.density_at(frequency[::-1], density[::-1], 1e6)
    with pytest.raises(model.ModelError):
        model.density_at(frequency, -density, 1e6)


def test_bias_noise_is_read_on_its_spectrum_at_the_offset():
    si_rel = 1e-9 / GRID
    noise = noise_of(spectrum(1e-17), si_rel=si_rel)
    assert noise.si_rel_at() == pytest.approx(1e-15, rel=1e-6)
    assert noise.si_rel_at(10e6) == pytest.approx(1e-16, rel=1e-6)
    # (0.7 * 2.5e9)^2 * 1e-15 / (2 * 1e12) = 1.531e-9, or -88.15 dBc/Hz
    assert model.bias_phase_noise(noise.si_rel_at(), 0.7, 2.5e9) == pytest.approx(-88.149, abs=0.01)


# Replica loop and its sensitivity

def test_replica_phase_noise_on_hand_numbers():
    # (5 MHz/mV)^2 * 1e-15 V^2/Hz / (2 * 1e12) = 1.25e-8, or -79.03 dBc/Hz
    assert model.replica_phase_noise(1e-15, 5e9) == pytest.approx(-79.031, abs=0.01)
    assert model.replica_phase_noise(1e-15, -5e9) == pytest.approx(-79.031, abs=0.01)
    assert model.replica_phase_noise(1e-15, 5e9, fm=10e6) == pytest.approx(-99.031, abs=0.01)
    with pytest.raises(model.ModelError):
        model.replica_phase_noise(1e-15, 0.0)
    with pytest.raises(model.ModelError):
        model.replica_phase_noise(0.0, 5e9)


def test_vref_step_slopes_and_signs():
    # vref down 10 mV: f down 23 MHz, vbp up 2.5 mV
    move = model.VrefStep(2.6e9, 2.577e9, 0.80, 0.79, 0.300, 0.3025)
    assert move.df_dvref == pytest.approx(2.3e9)
    assert move.loop_gain == pytest.approx(-0.25)
    assert move.df_dvbp == pytest.approx(-9.2e9)
    stuck = model.VrefStep(2.6e9, 2.577e9, 0.80, 0.80, 0.300, 0.3025)
    with pytest.raises(model.ModelError, match="vref moved"):
        stuck.df_dvref
    with pytest.raises(model.ModelError, match="vbp moved"):
        model.VrefStep(2.6e9, 2.577e9, 0.80, 0.79, 0.300, 0.30001).df_dvbp


# Amplitude between the ring transients

def test_amplitude_is_interpolated_in_log_current_in_either_order():
    currents, peaks = [1.0e-3, 4.0e-3], [0.16, 0.20]
    assert model.interpolate_amplitude(2.0e-3, currents, peaks) == pytest.approx(0.18)
    assert model.interpolate_amplitude(2.0e-3, currents[::-1], peaks[::-1]) == pytest.approx(0.18)
    assert model.interpolate_amplitude(1.0e-3 * 2 ** 0.5, [1.0e-3, 2.0e-3, 4.0e-3], [0.16, 0.19, 0.20]) == pytest.approx(0.175)
    # held at the ends
    assert model.interpolate_amplitude(8.0e-3, currents, peaks) == pytest.approx(0.20)
    with pytest.raises(model.ModelError):
        model.interpolate_amplitude(2.0e-3, [1.0e-3], [0.16])


# Jitter

def test_jitter_of_a_white_fm_curve():
    # L = 100 / fm^2 (-100 dBc/Hz at 1 MHz): 2 * 100 * (1/1e6 - 1/1.25e9) rad^2, over 2 pi 2.5 GHz
    fm = np.logspace(5, 9.5, 19)
    level = 10 * np.log10(100 / fm**2)
    expected = math.sqrt(2 * 100 * (1 / 1e6 - 1 / 1.25e9)) / (2 * math.pi * 2.5e9)
    assert model.rms_jitter(fm, level, 2.5e9, 1e6, 1.25e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(900e-15, rel=1e-3)
    expected_10 = math.sqrt(2 * 100 * (1 / 1e7 - 1 / 1.25e9)) / (2 * math.pi * 2.5e9)
    assert model.rms_jitter(fm, level, 2.5e9, 1e7, 1.25e9) == pytest.approx(expected_10, rel=1e-9)


def test_jitter_band_edge_on_a_grid_point():
    # An edge that falls on a point of the curve, as 10 MHz does on the .noise grid
    fm = np.logspace(5, 9.3, 44)
    level = 10 * np.log10(100 / fm**2)
    expected = math.sqrt(2 * 100 * (1 / 1e7 - 1 / 1.25e9)) / (2 * math.pi * 2.5e9)
    assert model.rms_jitter(fm, level, 2.5e9, 10e6, 1.25e9) == pytest.approx(expected, rel=1e-9)
    assert model.rms_jitter(fm, level, 2.5e9, fm[20], fm[30]) > 0


def test_jitter_of_a_flicker_fm_curve():
    # L = 1e8 / fm^3: integral 1e8 / 2 * (1/a^2 - 1/b^2)
    fm = np.logspace(5, 9.5, 10)
    level = 10 * np.log10(1e8 / fm**3)
    integral = 1e8 / 2 * (1 / 1e6**2 - 1 / 1e9**2)
    expected = math.sqrt(2 * integral) / (2 * math.pi * 2.5e9)
    assert model.rms_jitter(fm, level, 2.5e9, 1e6, 1e9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "fm, level, band",
    [
        ([1e6, 1e7], [-90.0, -110.0], (1e5, 1e7)),
        ([1e6, 1e7], [-90.0, -110.0], (1e6, 1e8)),
        ([1e7, 1e6], [-110.0, -90.0], (1e6, 1e7)),
        ([1e6, 1e7], [-90.0, math.nan], (1e6, 1e7)),
        ([1e6], [-90.0], (1e6, 1e6)),
    ],
)
def test_jitter_rejects_unusable_curves(fm, level, band):
    with pytest.raises(model.ModelError):
        model.rms_jitter(fm, level, 2.5e9, *band)


# Noise listings

def listing(columns: dict[str, np.ndarray]) -> RawPlot:
    names = ["frequency"] + list(columns)
    data = np.column_stack([GRID[:3]] + list(columns.values()))
    return RawPlot("listing.raw", "Noise Spectral Density Curves", names, data)


def shares_plot(tail_scale: float = 1.0) -> RawPlot:
    dut = np.array([3e-9, 2e-9, 1e-9])
    rep = np.array([4e-9, 4e-9, 4e-9])
    sense = np.array([1e-9, 1e-9, 1e-9])
    total = np.sqrt(dut**2 + rep**2 + sense**2) * tail_scale
    return listing({
        "inoise_spectrum": total,
        "onoise_n.xdut.xm3.nsg13_lv_nmos": dut,
        "onoise_n.xdut.xm3.nsg13_lv_nmos_flicker": dut * 0.8,
        "onoise_n.xdut.xm3.nsg13_lv_nmos_idid": dut * 0.6,
        "onoise_n.xrep.xloop.xd1.nr1": rep,
        "onoise_n.xrep.xloop.xd1.nr1_body thermal noise": rep,
        "onoise_rsense": sense,
        "onoise_rsense_thermal": sense,
        "onoise_spectrum": total,
    })


def test_top_instance_of_listed_devices():
    assert blocks.top_instance("n.xdut.xm3.nsg13_lv_nmos") == "xdut"
    assert blocks.top_instance("n.xbr.nsg13_lv_pmos") == "xbr"
    assert blocks.top_instance("rsense") == "rsense"
    assert blocks.top_instance("r.xrep.rc") == "xrep"


def test_device_shares_are_grouped_by_instance():
    devices = blocks.device_noise(shares_plot())
    assert sorted(devices) == ["n.xdut.xm3.nsg13_lv_nmos", "n.xrep.xloop.xd1.nr1", "rsense"]
    assert blocks.group_noise(devices, ("xdut",)) == pytest.approx([9e-18, 4e-18, 1e-18])
    assert blocks.group_noise(devices, ("xrep", "xbr")) == pytest.approx([16e-18] * 3)
    assert blocks.group_noise(devices, ("xdut", "xrep")) == pytest.approx([25e-18, 20e-18, 17e-18])
    assert "xdut" in blocks.largest_shares(devices, ("xdut", "xrep"), 2).split(",")[1]
    with pytest.raises(spice.SimulationError, match="no device of xdac"):
        blocks.group_noise(devices, ("xdac",))


def test_shares_that_miss_the_total_fail():
    with pytest.raises(spice.SimulationError, match="add up"):
        blocks.device_noise(shares_plot(tail_scale=1.2))


def test_listing_without_shares_fails():
    plot = listing({"inoise_spectrum": np.ones(3), "onoise_spectrum": np.ones(3)})
    with pytest.raises(spice.SimulationError, match="summary count"):
        blocks.device_noise(plot)


# ngspice rawfiles

RAW = """Title: two resistors
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_r1\tvoltage-density
\t2\tonoise_r1_body 1/f noise\tvoltage-density
Values:
 0\t1.0e+05
\t2.0e-09
\t1.0e-09
 1\t1.0e+06
\t3.0e-09
\t1.5e-09
"""


def test_raw_reads_names_with_spaces(tmp_path):
    path = tmp_path / "listing.raw"
    path.write_text(RAW)
    plot = read_raw(path)
    assert plot.names == ["frequency", "onoise_r1", "onoise_r1_body 1/f noise"]
    assert plot.scale.tolist() == [1e5, 1e6]
    assert plot["onoise_r1_body 1/f noise"].tolist() == [1e-9, 1.5e-9]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("\t3.0e-09\n\t1.5e-09\n", "\t3.0e-09\n", "truncated"),
        ("\t3.0e-09", "\t3.O-09", "not a number"),
        ("\t3.0e-09", "\tnan", "not finite"),
        ("Flags: real", "Flags: complex", "complex"),
        ("No. Points: 2", "No. Points: two", "count"),
        ("\t2\tonoise_r1_body", "\t7\tonoise_r1_body", "garbled"),
        ("Values:\n", "Binary:\n", "Values line"),
        (" 1\t1.0e+06", " 3\t1.0e+06", "numbered"),
    ],
)
def test_garbled_raw_fails(tmp_path, old, new, message):
    path = tmp_path / "listing.raw"
    assert old in RAW
    path.write_text(RAW.replace(old, new, 1))
    with pytest.raises(WaveformError, match=message):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_ngspice_listing_of_two_resistors(tmp_path):
    # Two 1 kohm resistors in series at 27 C: 4 k T (500 ohm) at their midpoint, half from each
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "pair.sp").write_text(
        "two resistors\nv1 a 0 dc 0 ac 1\nr1 a b 1k\nr2 b 0 1k\n"
        ".control\nnoise v(b) v1 dec 2 1e5 1e7 1\nsetplot previous\nset filetype=ascii\nwrite pair.raw\n.endc\n.end\n"
    )
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    print("running ngspice on two resistors", flush=True)
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    devices = blocks.device_noise(read_raw(tmp_path / "pair.raw"))
    expected = 4 * BOLTZMANN * 300.15 * 500
    assert blocks.group_noise(devices, ("r1", "r2")) == pytest.approx(np.full(5, expected), rel=1e-3)
    assert blocks.group_noise(devices, ("r2",)) == pytest.approx(np.full(5, expected / 2), rel=1e-3)


# Side-by-side runs

def test_side_by_side_keeps_order():
    def slow(value, delay):
        time.sleep(delay)
        return value

    assert spice.run_side_by_side([(slow, "a", 0.05), (slow, "b", 0.0), (slow, "c", 0.01)]) == ["a", "b", "c"]


def test_side_by_side_raises_after_every_job_ends():
    finished = []

    def fails():
        raise spice.SimulationError("first deck failed")

    def slow():
        time.sleep(0.05)
        finished.append(True)

    with pytest.raises(spice.SimulationError, match="first deck"):
        spice.run_side_by_side([(fails,), (slow,)])
    assert finished == [True]


# Ring law table

def write_table(path: Path, corners=("typ", "ss_hot")) -> None:
    lines = ["# test table", "corner,code,f_hz"]
    for number, corner in enumerate(corners):
        lines += [f"{corner},{code},{2.1e9 + 30e6 * code + 1e6 * number:.9g}" for code in range(32)]
    path.write_text("\n".join(lines) + "\n")


def test_law_table_is_read_by_corner(tmp_path):
    path = tmp_path / "law.csv"
    write_table(path)
    assert model.read_law_table(path, "typ")[16] == pytest.approx(2.58e9)
    assert model.read_law_table(path, "ss_hot")[16] == pytest.approx(2.581e9)
    with pytest.raises(model.ModelError, match="ff_cold has 0 codes"):
        model.read_law_table(path, "ff_cold")
    with pytest.raises(model.ModelError, match="not found"):
        model.read_law_table(tmp_path / "none.csv", "typ")


def test_garbled_law_table_fails(tmp_path):
    path = tmp_path / "law.csv"
    write_table(path)
    path.write_text(path.read_text().replace("typ,7,", "typ,7,x", 1))
    with pytest.raises(model.ModelError, match="garbled"):
        model.read_law_table(path, "typ")


def test_law_table_error_takes_the_worst_code_either_way():
    law = np.linspace(2.1e9, 3.0e9, 32)
    table = law.copy()
    table[3] *= 1.004
    table[20] *= 0.993
    assert model.law_table_error_pct(table, law) == pytest.approx(0.7)
    assert model.law_table_error_pct(table[::-1], law[::-1]) == pytest.approx(0.7)
    with pytest.raises(model.ModelError):
        model.law_table_error_pct(table[:31], law)


# Noise bench's post script

sys.path.insert(0, str(ROOT))
from benches import noise_post  # noqa: E402


def write_raw(path: Path, columns: dict[str, float], points: np.ndarray = GRID) -> None:
    """An ascii rawfile of flat densities (V/sqrt(Hz)), with their total."""
    total = math.sqrt(sum(value**2 for value in columns.values()))
    columns = dict({f"onoise_{device}": value for device, value in columns.items()}, onoise_spectrum=total)
    names = ["frequency"] + list(columns)
    lines = [
        "Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points.size}", "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, frequency in enumerate(points):
        lines.append(f" {index}\t{frequency:.12e}")
        lines += [f"\t{value:.12e}" for value in columns.values()]
    path.write_text("\n".join(lines) + "\n")


RUN_LOG = {
    "itail_16": 2e-3,
    "itail_24": 2e-3 * (2.8 / 2.5) ** (1 / 0.7),
    "vbn_op": 0.55, "vbp_op": 0.30, "vin_op": 0.90, "a_v": 0.2,
    "f16": 2.5e9, "f24": 2.8e9, "f16_moved": 2.477e9,
    "vbp16": 0.300, "vbp16_moved": 0.3025, "vref16": 0.80, "vref16_moved": 0.79,
}


def bench_folder(folder: Path, log: dict[str, float] = RUN_LOG) -> Path:
    (folder / "run.log").write_text("\n".join(f"{name} = {value:.10e}" for name, value in log.items()) + "\n")
    # the cell under test 1e-17 V^2/Hz, its driver as much again
    write_raw(folder / "cell_noise.raw", {"n.xbdut.xm1.nsg13_lv_nmos": math.sqrt(1e-17), "n.xbbal.xm1.nsg13_lv_nmos": math.sqrt(1e-17)})
    # 4e-21 V^2/Hz across 1 ohm from the chain, and the sense's own noise left out
    write_raw(folder / "tail_noise.raw", {"n.xbdac.xd1.nsg13_lv_nmos": math.sqrt(3e-21), "n.xbdut.xm3.nsg13_lv_nmos": math.sqrt(1e-21), "rbsense": 1e-9})
    # the replica's own 1e-15 V^2/Hz at vbp, and the DAC's left out
    write_raw(folder / "vbp_noise.raw", {"n.xbrep.xloop.xr4.nsg13_lv_pmos": math.sqrt(1e-15), "n.xbdac.xd1.nsg13_lv_nmos": 1e-7})
    write_raw(folder / "rep_noise.raw", {"n.xbrep.xloop.xo1.nsg13_lv_nmos": 1e-8})
    return folder


def test_noise_bench_terms_on_hand_numbers(tmp_path):
    figures = noise_post.terms(bench_folder(tmp_path))
    # 4e-17 / (2 pi^2 0.04) * 2500^2, (0.7 * 2.5e9)^2 * 1e-15 / 2e12, (9.2 MHz/mV)^2 * 1e-15 / 2e12
    assert figures["sv_4cells"] == pytest.approx(4e-17, rel=1e-6)
    assert figures["pn_cell_dbc"] == pytest.approx(-94.995, abs=0.01)
    assert figures["exponent"] == pytest.approx(0.7, rel=1e-6)
    assert figures["si_rel"] == pytest.approx(1e-15, rel=1e-6)
    assert figures["pn_bias_dbc"] == pytest.approx(-88.149, abs=0.01)
    assert figures["df_dvbp_mhz_per_mv"] == pytest.approx(-9.2, rel=1e-6)
    assert figures["pn_replica_dbc"] == pytest.approx(-73.735, abs=0.01)
    expected = 10 * math.log10(sum(10 ** (figures[name] / 10) for name in ("pn_cell_dbc", "pn_bias_dbc", "pn_replica_dbc")))
    assert figures["pn_total_dbc"] == pytest.approx(expected, abs=1e-9)


def test_noise_bench_with_a_missing_listing_fails(tmp_path):
    (bench_folder(tmp_path) / "vbp_noise.raw").unlink()
    with pytest.raises(WaveformError, match="vbp_noise.raw"):
        noise_post.terms(tmp_path)


def test_noise_bench_with_a_failed_measure_fails(tmp_path):
    bench_folder(tmp_path)
    with (tmp_path / "run.log").open("a") as handle:
        handle.write("Error: measure  tb  when(WHEN) : out of interval\n meas tran tb when v(clk_i)=0.6 rise=16 failed!\n")
    with pytest.raises(spice.SimulationError, match="tb"):
        noise_post.terms(tmp_path)


def test_noise_bench_without_a_value_fails(tmp_path):
    log = dict(RUN_LOG)
    del log["f16_moved"]
    bench_folder(tmp_path, log)
    with pytest.raises(spice.SimulationError, match="f16_moved"):
        noise_post.terms(tmp_path)


def test_noise_bench_with_vref_moved_too_little_fails(tmp_path):
    bench_folder(tmp_path, dict(RUN_LOG, vref16_moved=0.798))
    with pytest.raises(model.ModelError, match="sized for"):
        noise_post.terms(tmp_path)


def test_vref_move_is_checked_against_its_step():
    move = model.VrefStep(2.6e9, 2.577e9, 0.80, 0.79, 0.300, 0.3025)
    move.check(-0.01, 0.005)
    with pytest.raises(model.ModelError, match="sized for"):
        move.check(0.01, 0.005)
    with pytest.raises(model.ModelError, match="sized for"):
        move.check(-0.02, 0.005)


def test_noise_bench_with_code_24_slower_fails(tmp_path):
    bench_folder(tmp_path, dict(RUN_LOG, f24=2.4e9))
    with pytest.raises(model.ModelError, match="code 24"):
        noise_post.terms(tmp_path)


# vref loads and the ring deck's vref read

def test_vref_loads_must_be_read_and_positive(monkeypatch):
    values = {"vref_load": 3.2e4, "vmid_load": -1.0, "z11": 874.0, "z21": 681.0}
    monkeypatch.setattr(spice, "run", lambda name, body, may_fail=(): values)
    with pytest.raises(spice.SimulationError, match="positive"):
        blocks.vref_loads()
    monkeypatch.setattr(spice, "run", lambda name, body, may_fail=(): {"vref_load": 3.2e4})
    with pytest.raises(spice.SimulationError, match="vmid_load"):
        blocks.vref_loads()


def test_vref_loads_sit_on_the_divider(monkeypatch):
    decks = []

    def run(name, body, may_fail=()):
        decks.append(body)
        return {"vref_load": 3.2e4, "vmid_load": 3.4e4, "z11": 874.0, "z21": 681.0}

    monkeypatch.setattr(spice, "run", run)
    assert blocks.vref_loads() == (3.2e4, 3.4e4)
    assert "rvl xrep.xloop.vref 0 1e9" in decks[0] and "rvh vdd vmid 1e9" in decks[0]


def test_ring_deck_without_its_print_line_fails(monkeypatch):
    monkeypatch.setattr(blocks.ring, "frequency_deck", lambda code, vctrl, waveforms="": ".control\ntran 4p 34n\n.endc\n")
    with pytest.raises(spice.SetupError, match="vref read"):
        blocks.ring_with_vref(16, 0.6)


def test_ring_deck_with_loads_names_both_nodes(monkeypatch):
    decks = {}
    values = {"f_ghz": 2.57, "vbp_v": 0.3036, "rep_error_mv": 8.8, "a_v": 0.19, "vref_v": 0.7949, "div_ratio": 4.0}
    monkeypatch.setattr(blocks.ring, "frequency_deck", lambda code, vctrl, waveforms="": f".control\n{blocks.VREF_PRINT}.endc\n")
    monkeypatch.setattr(spice, "run", lambda name, body, may_fail=(): decks.setdefault(name, body) and values)
    point, vref = blocks.ring_with_vref(16, 0.6, loads=(3.2e4, 3.4e4))
    assert vref == pytest.approx(0.7949) and point.f_hz == pytest.approx(2.57e9)
    deck = decks["ring_c16_v600_vref"]
    assert "rvl xdut.xrep.xloop.vref 0 32000" in deck and "rvh vdd xdut.vmid 34000" in deck
    assert "print f_ghz vbp_v rep_error_mv a_v vref_v" in deck
