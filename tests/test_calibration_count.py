"""Calibration bench's check of the logic's last move against its count"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.calibration import CountError, move_error, window_count  # noqa: E402

VDD = 1.2
STEP = 5e-12
REF_PERIOD = 6.4e-9
REF_FIRST = 3.2e-9
RELEASE = 0.5e-9


def square(time, first, period):
    """0 to VDD clock with rising edges at first + k period, half high."""
    phase = np.mod(time - first, period) / period
    return np.where((time >= first) & (phase < 0.5), VDD, 0.0)


def record(f_div, end=200e-9, div_first=1.1e-9):
    time = np.arange(0.0, end, STEP)
    refclk = square(time, REF_FIRST, REF_PERIOD)
    div_clk = square(time, div_first, 1 / f_div)
    rst_n = np.where(time > RELEASE, VDD, 0.0)
    return time, div_clk, refclk, rst_n


def test_known_count():
    # 16 refclk cycles of 6.4 ns hold 64 periods of 625 MHz
    print("window count at 625 MHz and 600 MHz")
    assert window_count(*record(625e6), VDD / 2) in ((64, 64), (63, 64), (64, 65))
    fewest, most = window_count(*record(600e6), VDD / 2)
    assert 61 <= fewest <= most <= 62


def test_count_follows_frequency():
    print("window count at 500 MHz and 700 MHz")
    slow, _ = window_count(*record(500e6), VDD / 2)
    fast, _ = window_count(*record(700e6), VDD / 2)
    assert slow in (51, 52) and fast in (71, 72)


def test_window_is_the_first_after_release():
    # no div_clk before 60 ns: the window (60.8 to 163.2 ns) still sees full counts
    print("div_clk starting late, before the window")
    fewest, _ = window_count(*record(625e6, div_first=59e-9), VDD / 2)
    assert fewest >= 63
    # div_clk starting inside the window loses counts
    fewest, _ = window_count(*record(625e6, div_first=100e-9), VDD / 2)
    assert fewest < 45


def test_edge_on_window_boundary_widens_the_range():
    print("a div_clk edge on the window's opening edge")
    opening = REF_FIRST + 9 * REF_PERIOD
    fewest, most = window_count(*record(620e6, div_first=opening + 2e-12), VDD / 2)
    assert most == fewest + 1


@pytest.mark.parametrize("count, final", [(60, 17), (63, 17), (64, 15), (70, 15), (10, 15)])
def test_move_that_follows_the_count(count, final):
    print(f"count {count}, code 16 to {final}")
    assert move_error(16, final, (count, count), 1) == 0


@pytest.mark.parametrize("count, final", [(60, 15), (63, 15), (64, 17), (70, 17), (10, 17), (60, 16)])
def test_move_against_the_count(count, final):
    print(f"count {count}, code 16 to {final}: wrong way or no move")
    assert move_error(16, final, (count, count), 1) >= 1


def test_ambiguous_count_allows_both_moves():
    print("count 63 or 64 allows either move")
    assert move_error(16, 17, (63, 64), 1) == 0
    assert move_error(16, 15, (63, 64), 1) == 0
    assert move_error(16, 19, (63, 64), 1) == 2


def test_saturated_moves():
    print("moves at the ends of the code range")
    assert move_error(31, 31, (60, 60), 1) == 0
    assert move_error(0, 0, (70, 70), 1) == 0
    assert move_error(31, 30, (60, 60), 1) == 1


def test_garbled_inputs_fail():
    print("garbled codes, counts and records")
    with pytest.raises(CountError):
        move_error(16.5, 17, (60, 60), 1)
    with pytest.raises(CountError):
        move_error(16, float("nan"), (60, 60), 1)
    with pytest.raises(CountError):
        move_error(16, 17, (65, 60), 1)
    with pytest.raises(CountError):
        move_error(16, 17, (-1, 60), 1)
    time, div_clk, refclk, rst_n = record(625e6)
    with pytest.raises(CountError, match="rst_n never rises"):
        window_count(time, div_clk, refclk, np.zeros_like(rst_n), VDD / 2)
    with pytest.raises(CountError, match="refclk edges"):
        window_count(*record(625e6, end=100e-9), VDD / 2)
    with pytest.raises(CountError, match="differ in length"):
        window_count(time, div_clk[:-1], refclk, rst_n, VDD / 2)
    with pytest.raises(CountError, match="does not increase"):
        window_count(time[::-1], div_clk, refclk, rst_n, VDD / 2)
