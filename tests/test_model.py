from pathlib import Path

import numpy as np
import pytest

from odira import model

CASES = Path(__file__).parent / "cases" / "model"


# output power

def test_power_has_its_known_value():
    # 1 mA of G through N = 16 and an ideal quad: (4/pi 16 mA)^2 100 ohm = 41.5 mW
    watts = model.output_power(1e-3, 16, 1.0, 0.0)
    assert watts == pytest.approx((4 / np.pi * 16e-3) ** 2 * 100, rel=1e-12)
    assert model.dbm(watts) == pytest.approx(16.18, abs=0.01)


def test_doubled_load_adds_3_db():
    single = model.dbm(model.output_power(1e-3, 16, 0.8, 0.9))
    double = model.dbm(model.output_power(1e-3, 16, 0.8, 0.9, load=2 * model.LOAD))
    assert double - single == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_loss_lowers_power_by_its_own_db():
    assert model.dbm(model.output_power(1e-3, 16, 0.8, 0.0)) - model.dbm(model.output_power(1e-3, 16, 0.8, 1.5)) == pytest.approx(1.5)


def test_no_power_fails():
    with pytest.raises(model.ModelError):
        model.dbm(0.0)


# two tones

def test_linear_transfer_gives_im3_below_the_floor():
    assert model.two_tone_im3(lambda envelope: 2e-3 * envelope, 0.5) < -120


def test_cubic_transfer_gives_the_analytic_im3():
    g1, g3, amplitude = 1.0, 0.4, 0.5
    analytic = 20 * np.log10((g3 * amplitude ** 3 / 4) / (g1 * amplitude - 3 * g3 * amplitude ** 3 / 4))
    found = model.two_tone_im3(lambda envelope: g1 * envelope - g3 * envelope ** 3, amplitude)
    assert found == pytest.approx(analytic, abs=0.1)
    assert -32 < found < -31


def test_tones_carry_half_the_envelope_amplitude():
    lines = model.sidebands(model.two_tone(lambda envelope: envelope, 0.5))
    assert lines[1] == pytest.approx(0.25) and lines[-1] == pytest.approx(0.25)
    assert lines[0] < 1e-12 and lines[2] < 1e-12


def test_im3_takes_the_worse_side_in_either_order():
    lines = {order: 1e-9 for order in range(-7, 8)}
    lines.update({-1: 1.0, 1: 1.0, -3: 0.01, 3: 0.1})
    assert model.im3_dbc(lines) == pytest.approx(-20)
    lines.update({-3: 0.1, 3: 0.01})
    assert model.im3_dbc(lines) == pytest.approx(-20)


def test_worst_step_in_either_order():
    assert model.worst_step_error([5.5, 6.8, 6.1]) == 6.8
    assert model.worst_step_error([6.1, 6.8, 5.5]) == 6.8
    assert model.worst_step_error([6.4, 5.2]) == 5.2
    assert model.worst_step_error([5.2, 6.4]) == 5.2
    with pytest.raises(model.ModelError):
        model.worst_step_error([])


# switching efficiency and noise

def test_delivered_current_takes_the_part_in_phase_with_the_falling_drain():
    frequency = 2.44e9
    time = np.arange(0, 40 / frequency, 1 / (frequency * 80))
    phase = 2 * np.pi * frequency * time
    voltage = 2.0 * np.cos(phase)
    current = -0.01 * np.cos(phase) + 0.005 * np.sin(phase)
    assert model.delivered_current(time, current, voltage, frequency, 0.0, 20) == pytest.approx(0.01, rel=1e-3)
    assert model.delivered_current(time, -current, voltage, frequency, 0.0, 20) == pytest.approx(-0.01, rel=1e-3)


def test_noise_has_its_known_value():
    # 1e-22 A^2/Hz of drain current difference at baseband: 200 / 4 (2/pi)^2 1e-22 W/Hz = -176.9 dBm/Hz
    found = 10 * np.log10(model.folded_noise_mw_hz(1e-22, 0.0, 1.0, 0.0))
    assert found == pytest.approx(10 * np.log10(50 * 4 / np.pi ** 2 * 1e-22 * 1e3), abs=1e-9)
    assert found == pytest.approx(-176.9, abs=0.1)
    assert 10 * np.log10(model.folded_noise_mw_hz(0.0, 1e-22, 0.5, 0.0)) == pytest.approx(-173.0, abs=0.05)


# characterisation files

def test_gain_curve_from_a_sweep():
    gain = model.gain_curve(CASES / "gain.txt")
    assert float(gain(1.0)) == pytest.approx(0.625e-3 * 0.85)
    assert float(gain(0.5)) == pytest.approx(0.625e-3 * 0.425)


def test_gain_curve_must_reach_full_scale():
    with pytest.raises(model.ModelError, match="not 0 to 1"):
        model.gain_curve(CASES / "gain_short.txt")


def test_mirror_gains_from_operating_points():
    gains = model.mirror_gains(CASES / "mirror.txt")
    assert gains[7] == pytest.approx(16)
    assert gains[1] == pytest.approx(0.25)


def test_missing_file_fails():
    with pytest.raises(model.ModelError, match="No such file"):
        model.mirror_gains(CASES / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.mirror_gains(CASES / "mirror_garbled.txt")


def test_wrong_columns_fail():
    with pytest.raises(model.ModelError, match="no column"):
        model.mirror_gains(CASES / "loss.txt")


def test_loss_is_interpolated_inside_the_band_only():
    loss = model.losses(CASES / "loss.txt")
    assert loss(2.45e9) == pytest.approx(0.925)
    assert np.isnan(loss(2.5e9))


def test_noise_densities_are_squared():
    baseband, carrier = model.noise_densities(CASES / "noise.txt")
    assert baseband == pytest.approx(1e-22) and carrier == pytest.approx(1e-24)
