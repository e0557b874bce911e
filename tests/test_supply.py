"""Supply bench's measures"""

import math

import pytest

from benches import supply


def test_window_frequency_counts_whole_periods():
    print("supply: 10 periods over 4 ns read as 2.5 GHz")
    assert supply.window_frequency(1e-9, 5e-9, 10) == pytest.approx(2.5e9)


def test_window_frequency_rejects_crossings_out_of_order():
    print("supply: a last crossing before the first must fail")
    with pytest.raises(ValueError):
        supply.window_frequency(5e-9, 1e-9, 10)
    with pytest.raises(ValueError):
        supply.window_frequency(1e-9, 1e-9, 10)


def test_window_frequency_rejects_an_empty_window():
    with pytest.raises(ValueError):
        supply.window_frequency(1e-9, 5e-9, 0)


def test_sensitivity_keeps_sign_and_scale():
    print("supply: +12 MHz over +12 mV is +1 MHz/mV, and the sign follows")
    assert supply.sensitivity_mhz_per_mv(2.512e9, 2.5e9, 0.012) == pytest.approx(1.0)
    assert supply.sensitivity_mhz_per_mv(2.488e9, 2.5e9, 0.012) == pytest.approx(-1.0)
    assert supply.sensitivity_mhz_per_mv(2.5e9, 2.512e9, -0.012) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        supply.sensitivity_mhz_per_mv(2.5e9, 2.5e9, 0.0)


def test_sideband_of_a_known_tone():
    print("supply: 2 kHz of deviation at 1 MHz gives -60 dBc")
    # 2 MHz/V with a 1 mV tone deviates the ring by 2 kHz
    assert supply.sideband_dbc(2e6, 1e-3, 1e6) == pytest.approx(-60.0)
    assert supply.sideband_dbc(-2e6, 1e-3, 1e6) == pytest.approx(-60.0)
    assert supply.sideband_dbc(0.0, 1e-3, 1e6) == -math.inf


def test_supply_line_must_be_found_once():
    print("supply: a fixture without its supply line must fail")
    deck = "title\n" + supply.SUPPLY_LINE + "r1 a b 1k\n"
    assert "vdd vdd 0 1.3" in supply.with_supply(deck, "vdd vdd 0 1.3\n")
    with pytest.raises(supply.spice.SetupError):
        supply.with_supply("title\nr1 a b 1k\n", "vdd vdd 0 1.3\n")
    with pytest.raises(supply.spice.SetupError):
        supply.with_supply(deck + supply.SUPPLY_LINE, "vdd vdd 0 1.3\n")
