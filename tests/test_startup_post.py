"""Start-up measure of the startup benches"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import startup_post  # noqa: E402
from benches.startup_post import RingStopped, StartupError, measure  # noqa: E402
from qro.waveform import WaveformError  # noqa: E402

VDD = 1.2
F_RING = 2.5e9
T_EN = 10e-9
T_END = 60e-9
STEP = 2e-12


def record(envelope, end=T_END, frequency=F_RING):
    """Time, vd, en, clk_i and vdd of a ring whose peak follows envelope(t - T_EN) after en."""
    time = np.arange(0.0, end, STEP)
    after = np.clip(time - T_EN, 0.0, None)
    amplitude = np.where(time > T_EN, envelope(after), 0.0)
    vd = amplitude * np.sin(2 * math.pi * frequency * after)
    enable = np.where(time > T_EN, VDD, 0.0)
    # the buffer switches on 20 mV of tap signal
    clock = np.where(vd > 0.02, VDD, 0.0)
    supply = np.full_like(time, VDD)
    return time, vd, enable, clock, supply


def growing(tau):
    return lambda after: 0.2 * (1 - np.exp(-after / tau))


def write(path, columns):
    time, vd, enable, clock, supply = columns
    lines = ["time vd v(en) v(clk_i) v(vdd)"]
    lines += [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e} {d:.6e}" for t, a, b, c, d in zip(time, vd, enable, clock, supply)]
    path.write_text("\n".join(lines) + "\n")


def test_exponential_start_known_answer():
    # 80% of the final peak at tau ln 5 after en
    print("start time of a 3 ns exponential envelope")
    result = measure(*record(growing(3e-9)))
    expected = 3e-9 * math.log(5)
    assert result.t_start_s == pytest.approx(expected, abs=0.25e-9)
    assert result.peak_v == pytest.approx(0.2, rel=0.01)
    assert result.edges in (24, 25, 26)


def test_slower_start_reads_longer():
    print("start times of 3 ns and 6 ns envelopes")
    fast = measure(*record(growing(3e-9))).t_start_s
    slow = measure(*record(growing(6e-9))).t_start_s
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_overshoot_counts_until_it_settles():
    # 1.5 times the final peak until 12 ns, then the final peak
    print("start time of an envelope that overshoots")
    result = measure(*record(lambda after: np.where(after < 12e-9, 0.3, 0.2)))
    assert result.t_start_s == pytest.approx(12e-9, abs=0.25e-9)


@pytest.mark.parametrize("first, second", [(8e-9, 30e-9), (30e-9, 8e-9)])
def test_last_excursion_sets_the_start(first, second):
    # two dips to half the peak, in either order: the later one counts
    print(f"dips at {first * 1e9:.0f} ns and {second * 1e9:.0f} ns")

    def envelope(after):
        dip = (np.abs(after - first) < 1e-9) | (np.abs(after - second) < 1e-9)
        return np.where(dip, 0.1, 0.2)

    result = measure(*record(envelope))
    assert result.t_start_s == pytest.approx(max(first, second) + 1e-9, abs=0.25e-9)


def test_stopped_ring_fails():
    print("a ring that dies after 20 ns")
    with pytest.raises(RingStopped) as caught:
        measure(*record(lambda after: 0.2 * np.exp(-after / 5e-9)))
    assert caught.value.edges < startup_post.MIN_EDGES


def test_slow_ring_fails():
    print("a ring at 1 GHz gives too few edges")
    with pytest.raises(RingStopped):
        measure(*record(growing(3e-9), frequency=1e9))


def test_enable_that_never_rises_fails():
    print("en held low")
    time, vd, enable, clock, supply = record(growing(3e-9))
    with pytest.raises(StartupError, match="en never rises"):
        measure(time, vd, np.zeros_like(enable), clock, supply)


def test_record_cut_short_fails():
    print("a record that ends 5 ns after en")
    with pytest.raises(StartupError, match="within the last window"):
        measure(*record(growing(3e-9), end=T_EN + 5e-9))


def test_ragged_columns_fail():
    print("columns of unequal length")
    time, vd, enable, clock, supply = record(growing(3e-9))
    with pytest.raises(StartupError, match="differ in length"):
        measure(time, vd[:-3], enable, clock, supply)


def test_file_round_trip(tmp_path, capsys, monkeypatch):
    print("main on a written record")
    write(tmp_path / "startup_code16.txt", record(growing(3e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main(["t_start_ns=startup_code16.txt"]) == 0
    out = capsys.readouterr().out
    figure = float(out.split("t_start_ns = ")[1].split()[0])
    assert figure == pytest.approx(1e9 * 3e-9 * math.log(5), abs=0.25)
    assert "final_edges_startup_code16 = " in out


def test_missing_and_garbled_files_fail(tmp_path, capsys, monkeypatch):
    print("a missing record and a garbled one")
    (tmp_path / "garbled.txt").write_text("time vd v(en) v(clk_i) v(vdd)\n0 0 0 x 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main(["t_start_ns=missing.txt"]) == 1
    assert startup_post.main(["t_start_ns=garbled.txt"]) == 1
    assert startup_post.main(["t_start_ns"]) == 1
    assert "t_start_ns =" not in capsys.readouterr().out
    with pytest.raises(WaveformError):
        startup_post.measure_file(tmp_path / "garbled.txt")


def test_stopped_ring_prints_its_figures_and_fails(tmp_path, capsys, monkeypatch):
    print("main on a stopped ring")
    write(tmp_path / "startup_code0.txt", record(lambda after: 0.2 * np.exp(-after / 5e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_post.main(["t_start_code0_ns=startup_code0.txt"]) == 1
    out = capsys.readouterr().out
    assert "final_edges_startup_code0 = " in out
    assert "t_start_code0_ns" not in out
