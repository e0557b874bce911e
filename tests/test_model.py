"""Model equations on hand-worked cases"""

import math

import numpy as np
import pytest

from qro import blocks, model, spice


def test_cell_phase_noise_on_hand_numbers():
    # 6.4e-17 / (2 pi^2 0.2^2) * 2500^2 = 5.066e-10, or -92.95 dBc/Hz
    assert model.cell_phase_noise(6.4e-17, 0.2, 2.5e9) == pytest.approx(-92.953, abs=0.01)


def test_cell_phase_noise_scales_with_swing_offset_and_frequency():
    base = model.cell_phase_noise(6.4e-17, 0.2, 2.5e9)
    assert model.cell_phase_noise(6.4e-17, 0.1, 2.5e9) - base == pytest.approx(6.02, abs=0.01)
    assert model.cell_phase_noise(6.4e-17, 0.2, 2.5e9, fm=10e6) - base == pytest.approx(-20.0, abs=1e-9)
    # f0 is the ring's own frequency: 2.6 GHz reads 20 log(2.6 / 2.5) = 0.34 dB higher
    assert model.cell_phase_noise(6.4e-17, 0.2, 2.6e9) - base == pytest.approx(0.3407, abs=1e-3)


def test_bias_phase_noise_on_hand_numbers():
    # (0.7 * 2.5e9)^2 * 1e-15 / (2 * 1e12) = 1.531e-9, or -88.15 dBc/Hz
    assert model.bias_phase_noise(1e-15, 0.7, 2.5e9) == pytest.approx(-88.149, abs=0.01)


@pytest.mark.parametrize("bad", [(0.0, 0.2, 2.5e9), (-1e-17, 0.2, 2.5e9), (6.4e-17, 0.0, 2.5e9), (math.nan, 0.2, 2.5e9), (6.4e-17, 0.2, 0.0)])
def test_phase_noise_rejects_bad_inputs(bad):
    with pytest.raises(model.ModelError):
        model.cell_phase_noise(*bad)


def test_power_sum_of_equal_levels_adds_3_db():
    assert model.power_sum_db(-90.0, -90.0) == pytest.approx(-86.99, abs=0.01)
    with pytest.raises(model.ModelError):
        model.power_sum_db()


def test_fit_recovers_known_exponent():
    current = np.array([1.4e-3, 1.8e-3, 2.3e-3])
    frequency = 2.6e9 * (current / 1.8e-3) ** 0.72
    law = model.fit_ring_law(current, frequency)
    assert law.k == pytest.approx(0.72, abs=1e-9)
    assert model.ring_frequency(1.8e-3, law) == pytest.approx(2.6e9, rel=1e-9)
    assert law.residual_pct == pytest.approx(0.0, abs=1e-9)


def test_fit_reports_its_residual():
    current = np.array([1.0e-3, 1.5e-3, 2.0e-3, 2.5e-3])
    frequency = 2.5e9 * (current / 1.5e-3) ** 0.7
    frequency[1] *= 1.02
    law = model.fit_ring_law(current, frequency)
    assert 0.5 < law.residual_pct < 2.0


@pytest.mark.parametrize(
    "current, frequency",
    [([1e-3], [2e9]), ([1e-3, 1e-3], [2e9, 2.1e9]), ([1e-3, -2e-3], [2e9, 2.5e9]), ([1e-3, 2e-3], [2e9, math.inf])],
)
def test_fit_rejects_unusable_points(current, frequency):
    with pytest.raises(model.ModelError):
        model.fit_ring_law(current, frequency)


def test_tail_current_adds_the_vtoi_share():
    tuning = model.tuning_from_sweep([0.3, 0.6, 0.9], [1.0e-3, 1.3e-3, 1.7e-3])
    dac = np.linspace(1.2e-3, 2.0e-3, 32)
    assert model.tail_current(10, 0.6, dac, tuning) == pytest.approx(dac[10])
    assert model.tail_current(10, 0.9, dac, tuning) == pytest.approx(dac[10] + 0.4e-3)
    assert model.tail_current(10, 0.3, dac, tuning) == pytest.approx(dac[10] - 0.3e-3)
    with pytest.raises(model.ModelError):
        model.tail_current(32, 0.6, dac, tuning)
    with pytest.raises(model.ModelError):
        model.tail_current(10, 1.0, dac, tuning)


def test_tuning_sweep_must_rise():
    with pytest.raises(model.ModelError):
        model.tuning_from_sweep([0.9, 0.6, 0.3], [1.7e-3, 1.3e-3, 1.0e-3])


def linear_law(target_code: float, slope: float = 0.01):
    return lambda code: 2.5e9 * (1 + slope * (code - target_code))


@pytest.mark.parametrize(
    "target, final",
    [
        # Counts 64 x f / 2.5 GHz: from 16 down through 8, 4, 6 (count 64, so lower) to 5
        (5.3, 5),
        # Up through 24, 28, 26 (count 63, so raise) to 27
        (26.7, 27),
        # Every count high: down to the lowest code that steps of 8, 4, 2 and 1 reach from 16
        (-20.0, 1),
        # Every count low: up to the top end
        (50.0, 31),
    ],
)
def test_search_in_both_directions_and_at_both_ends(target, final):
    code, steps = model.calibrate(linear_law(target))
    assert code == final
    assert [step.step for step in steps] == [8, 4, 2, 1]


def test_search_counts_as_the_logic_does():
    # 2.5 GHz gives 16 x 2.5e9 / (4 x 156.25e6) = 64 counts, and 1% less gives 63
    _, steps = model.calibrate(lambda code: 2.5e9 * 0.99, start_code=16, start_step=1)
    assert steps[0].count == 63
    assert model.error_pct(2.45e9) == pytest.approx(2.0)


def test_quadrature_from_delays():
    # 1 ps between I and Q at 2.5 GHz is 0.9 degrees
    assert model.delay_error_deg(1e-12, 2.5e9) == pytest.approx(0.9)
    # Two buffers of 1 ps sigma each, no cell mismatch
    assert model.quadrature_sigma_deg(1e-12, 0.0, 2.5e9) == pytest.approx(0.9 * math.sqrt(2))
    # Four cells of 1 ps sigma each, two on each side of the taps
    assert model.quadrature_sigma_deg(0.0, 1e-12, 2.5e9) == pytest.approx(0.9)
    assert model.quadrature_share(0.4, 1.5) == pytest.approx((0.4, 1.1))


def test_points_read_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dac_point 0 0.0014\nnoise\ndac_point 1 0.00141\n")
    assert blocks._points(log, "dac_point") == [(0.0, 0.0014), (1.0, 0.00141)]


def test_garbled_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dac_point 0 0.0014\ndac_point 1 0.00x41\n")
    with pytest.raises(spice.SimulationError, match="garbled"):
        blocks._points(log, "dac_point")


def test_dac_sweep_with_missing_codes_fails(tmp_path, monkeypatch):
    def short_run(name, body, may_fail=()):
        lines = [f"dac_point {code} {1e-3 + code * 1e-5}" for code in range(30)]
        (tmp_path / f"{name}.log").write_text("\n".join(lines) + "\n")
        return {}

    monkeypatch.setattr(spice, "run", short_run)
    with pytest.raises(spice.SimulationError, match="codes 0 to 31"):
        blocks.dac_sweep(tmp_path)


def test_missing_noise_output_fails(tmp_path, monkeypatch):
    values = {"itail": 2e-3, "vbn_op": 0.6, "vbp_op": 0.3, "vin_op": 0.9}
    values.update({f"imbalance_{cell}_mv": 0.0 for cell, _, _ in blocks.BALANCE_NODES})
    monkeypatch.setattr(spice, "run", lambda name, body, may_fail=(): values)
    with pytest.raises(ValueError, match="cell_noise.raw"):
        blocks.cell_noise(tmp_path, 16)


def test_noise_output_missing_a_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda name, body, may_fail=(): {"itail": 2e-3})
    with pytest.raises(spice.SimulationError, match="vbn_op"):
        blocks.cell_noise(tmp_path, 16)


def test_delays_unwrap_about_their_median():
    period = 400e-12
    delays = blocks.unwrap([10e-12, 395e-12, 5e-12], period)
    assert delays == pytest.approx([10e-12, -5e-12, 5e-12])


def test_mean_delay_of_a_known_shift():
    # A sine and a square wave 30 ps behind it, on rising and falling edges alike
    f = 2.5e9
    time = np.arange(0, 8e-9, 1e-12)
    source = np.sin(2 * np.pi * f * time)
    follower = np.where(np.sin(2 * np.pi * f * (time - 30e-12)) > 0, 1.2, 0.0)
    assert blocks.mean_delay(time, source, follower, 1 / f, 2e-9) == pytest.approx(30e-12, abs=1.5e-12)


def test_mismatch_header_switches_every_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(
        ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
        ".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs_mismatch\n.temp 105\n"
    )
    text = spice.mismatch_header(header, tmp_path).read_text()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert "cap_wcs_mismatch_mismatch" not in text and ".temp 105" in text


def test_mismatch_header_steps_the_seed_into_its_own_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(
        ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
        ".lib /kit/cornerCAP.lib cap_typ\n.option seed=7 method=gear reltol=1e-4\n"
    )
    first = spice.mismatch_header(header, tmp_path)
    second = spice.mismatch_header(header, tmp_path, seed_step=1)
    assert first != second
    assert "seed=7 " in first.read_text() and "seed=8 " in second.read_text()
    header.write_text(header.read_text().replace("seed=7 ", ""))
    with pytest.raises(spice.SetupError, match="seed"):
        spice.mismatch_header(header, tmp_path, seed_step=1)


def test_mismatch_header_without_libraries_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(spice.SetupError):
        spice.mismatch_header(header, tmp_path)


def test_search_over_every_window_phase():
    # 63.5 counts read 63 early in a div_clk period and 64 late, so one step of 1 from 16 ends at 17 or 15
    finals = model.calibrate_every_phase(lambda code: 2.5e9 * 63.5 / 64, start_code=16, start_step=1)
    assert finals == {15, 17}
    assert model.search_steps(8) == 4 and model.search_steps(15) == 5 and model.search_steps(0) == 1


def test_agreement_at_the_transistors_final_code():
    # The last count at code 15 is 63.5: the transistors read 64 and end at 14, while the
    # model, reading 63, would end at 16. Agreement compares both at code 14 all the same.
    law = linear_law(15.78125, slope=0.01)
    transistor_final, model_final = 14, 16
    assert model.calibrate(law, start_code=15, start_step=1, phase=0.0)[0] == model_final
    assert model.calibrate(law, start_code=15, start_step=1, phase=1 - 1e-9)[0] == transistor_final
    f_transistor = law(transistor_final) * 1.004
    assert model.agreement_pct(law(transistor_final), f_transistor) == pytest.approx(0.398, abs=0.001)
    with pytest.raises(model.ModelError):
        model.agreement_pct(0.0, f_transistor)
