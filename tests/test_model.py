from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from odira import model

CASES = Path(__file__).parent / "cases" / "model"
CARRIER = model.CARRIER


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


# two tones through a static curve

def static_im3(curve, amplitude=0.5, spacing=20e6):
    return model.im3_dbc(model.sidebands(model.polar_two_tone(curve, amplitude, spacing)))


def test_linear_curve_gives_im3_below_the_floor():
    assert static_im3(lambda envelope: 2e-3 * envelope) < -120


def test_cubic_curve_gives_the_analytic_im3():
    g1, g3, amplitude = 1.0, 0.4, 0.5
    analytic = 20 * np.log10((g3 * amplitude ** 3 / 4) / (g1 * amplitude - 3 * g3 * amplitude ** 3 / 4))
    found = static_im3(lambda envelope: g1 * envelope - g3 * envelope ** 3, amplitude)
    assert found == pytest.approx(analytic, abs=0.1)
    assert -32 < found < -31


def test_tones_carry_half_the_envelope_amplitude():
    lines = model.sidebands(model.polar_two_tone(lambda envelope: envelope, 0.5, 20e6))
    assert lines[1] == pytest.approx(0.25) and lines[-1] == pytest.approx(0.25)
    assert lines[0] < 1e-12 and lines[2] < 1e-12


def test_static_curve_from_held_levels_is_odd_and_keeps_its_leak():
    levels = np.linspace(0, 1, 11)
    carriers = (levels - 0.1 * levels ** 3) * np.exp(0.3j * levels) + 0.01j
    curve = model.static_curve(levels, carriers)
    assert curve(np.array([0.5]))[0] == pytest.approx((0.5 - 0.0125) * np.exp(0.15j) + 0.01j, abs=1e-3)
    assert curve(np.array([-0.5]))[0] - 0.01j == pytest.approx(-(curve(np.array([0.5]))[0] - 0.01j), abs=1e-12)
    assert curve(np.array([0.0]))[0] == pytest.approx(0.01j)
    moved = model.static_curve(levels, carriers, leak=0.02)
    assert moved(np.array([0.0]))[0] == pytest.approx(0.02)
    with pytest.raises(model.ModelError, match="beyond the held levels"):
        curve(np.array([1.2]))


def test_im3_takes_the_worse_side_in_either_order():
    lines = {order: 1e-9 for order in range(-7, 8)}
    lines.update({-1: 1.0, 1: 1.0, -3: 0.01, 3: 0.1})
    assert model.im3_dbc(lines) == pytest.approx(-20)
    lines.update({-3: 0.1, 3: 0.01})
    assert model.im3_dbc(lines) == pytest.approx(-20)


def test_worst_takes_the_largest_in_either_order():
    assert model.worst({"2mhz": -41.0, "5mhz": -39.5, "20mhz": -35.2}) == "20mhz"
    assert model.worst({"20mhz": -35.2, "5mhz": -39.5, "2mhz": -41.0}) == "20mhz"
    assert model.worst({"20mhz": -44.0, "2mhz": -41.0}) == "2mhz"
    with pytest.raises(model.ModelError):
        model.worst({})


def test_worst_step_in_either_order():
    assert model.worst_step_error([5.5, 6.8, 6.1]) == 6.8
    assert model.worst_step_error([6.1, 6.8, 5.5]) == 6.8
    assert model.worst_step_error([6.4, 5.2]) == 5.2
    assert model.worst_step_error([5.2, 6.4]) == 5.2
    with pytest.raises(model.ModelError):
        model.worst_step_error([])



# the power ladder

def ideal_powers(fine_db=1.0, coarse_db=6.0):
    return {(code, fine): 7.0 - coarse_db * (7 - code) - fine_db * fine for code in range(1, 8) for fine in range(6)}


def test_ladder_runs_from_code_7_fine_0_down_in_order():
    powers = ideal_powers()
    shuffled = dict(sorted(powers.items(), key=lambda item: (item[0][1], -item[0][0])))
    levels = model.ladder(shuffled)
    assert len(levels) == 42
    assert levels[0] == (7, 0, 7.0) and levels[-1] == (1, 5, -34.0)
    assert [level[:2] for level in levels[5:8]] == [(7, 5), (6, 0), (6, 1)]
    assert model.ladder_steps(levels) == pytest.approx([1.0] * 41)


def test_ladder_finds_a_fold_and_its_largest_step_in_either_place():
    # coarse steps of 4.6 dB under a 5 dB fine range fold the ladder back at every code
    steps = model.ladder_steps(model.ladder(ideal_powers(coarse_db=4.6)))
    assert min(steps) == pytest.approx(-0.4) and max(steps) == pytest.approx(1.0)
    powers = ideal_powers()
    powers[(7, 0)] += 0.7
    powers[(1, 5)] -= 0.5
    steps = model.ladder_steps(model.ladder(powers))
    assert max(steps) == pytest.approx(1.7) and steps[0] == pytest.approx(1.7)
    assert steps[-1] == pytest.approx(1.5)
    powers = ideal_powers()
    powers[(1, 5)] -= 0.9
    powers[(6, 3)] += 0.6
    steps = model.ladder_steps(model.ladder(powers))
    assert max(steps) == pytest.approx(1.9) and steps[-1] == pytest.approx(1.9)
    assert min(steps) == pytest.approx(0.4)


def test_ladder_needs_two_levels():
    with pytest.raises(model.ModelError):
        model.ladder({})
    with pytest.raises(model.ModelError):
        model.ladder_steps(model.ladder({(7, 0): 7.0}))


# the envelope path's memory

ALL_PASS = {"zero": np.inf, "pole": np.inf, "second_pole": np.inf, "delay": 0.0}


def one_pole(pole, delay=0.0):
    return [(0.0, {"zero": np.inf, "pole": pole, "second_pole": np.inf, "delay": delay})]


def simulated_im3(curve, pole, spacing, amplitude=0.5, delay=0.0, periods=6, steps=24000):
    """The polar two-tone through a one-pole filter, integrated in time by scipy to its steady state;
    returns the lower and upper products in dBc."""
    period = 2 / spacing
    time = np.arange(periods * steps) * period / steps
    envelope = amplitude * np.abs(np.cos(np.pi * spacing * (time - delay)))
    _, filtered, _ = signal.lsim(([1.0], [1 / (2 * np.pi * pole), 1.0]), envelope, time)
    last = slice((periods - 1) * steps, periods * steps)
    baseband = np.sign(np.cos(np.pi * spacing * time[last] + 1e-9)) * curve(filtered[last])
    spectrum = np.abs(np.fft.fft(baseband))
    return 20 * np.log10(spectrum[-3] / spectrum[-1]), 20 * np.log10(spectrum[3] / spectrum[1])


def model_sides(curve, table, spacing, amplitude=0.5, skew=0.0):
    return model.im3_sides(model.sidebands(model.polar_two_tone(curve, amplitude, spacing, table, skew)))


def test_all_pass_path_gives_the_static_figures_exactly():
    curve = lambda envelope: (envelope - 0.3 * envelope ** 3) * np.exp(0.4j * envelope ** 2)
    static = model.sidebands(model.polar_two_tone(curve, 0.5, 20e6))
    passed = model.sidebands(model.polar_two_tone(curve, 0.5, 20e6, [(0.0, ALL_PASS), (1.0, ALL_PASS)], 0.0))
    for order in static:
        assert passed[order] == pytest.approx(static[order], rel=1e-9, abs=1e-15)


def test_path_that_does_not_vary_filters_as_its_response():
    table = [(0.0, {"zero": 80e6, "pole": 110e6, "second_pole": 200e6, "delay": 0.15e-9})]
    period, points = 2 / 20e6, model.TWO_TONE_POINTS
    envelope = 0.5 * np.abs(np.cos(np.pi * 20e6 * (np.arange(points) + 0.5) * period / points))
    frequency = np.fft.fftfreq(points, period / points)
    expected = np.fft.ifft(np.fft.fft(envelope) * model.path_response(frequency, **table[0][1])).real
    assert np.abs(model.through_path(envelope, table, period / points) - expected).max() < 1e-12


def test_path_that_slows_with_the_level_adds_to_the_products_of_its_fast_end():
    slow, fast = 60e6, 120e6
    varying = [(0.0, one_pole(fast)[0][1]), (0.5, one_pole(slow)[0][1])]
    curve = lambda envelope: envelope
    found = max(model_sides(curve, varying, 20e6))
    assert found > max(model_sides(curve, one_pole(fast), 20e6)) + 3
    assert abs(found - max(model_sides(curve, one_pole(slow), 20e6))) > 0.2


def test_one_pole_gives_its_products_on_the_polar_two_tone():
    curve = lambda envelope: envelope
    found = model_sides(curve, one_pole(100e6), 20e6)
    expected = simulated_im3(curve, 100e6, 20e6)
    assert found[0] == pytest.approx(expected[0], abs=0.1)
    assert found[1] == pytest.approx(expected[1], abs=0.1)
    assert -45 < max(found) < -25
    assert max(model_sides(curve, one_pole(200e6), 20e6)) < max(found) - 3


def test_delay_between_the_paths_raises_the_products():
    curve = lambda envelope: envelope
    aligned = max(model_sides(curve, [(0.0, ALL_PASS)], 20e6))
    skewed = max(model_sides(curve, [(0.0, dict(ALL_PASS, delay=1e-9))], 20e6))
    assert aligned < -100 and -60 < skewed < -45


@pytest.mark.parametrize("turn", [0.3, -0.3])
def test_am_pm_with_a_pole_gives_unequal_sidebands_in_the_right_order(turn):
    curve = lambda envelope: envelope * np.exp(1j * turn * envelope)
    lower, upper = model_sides(curve, one_pole(100e6), 20e6)
    expected_lower, expected_upper = simulated_im3(curve, 100e6, 20e6)
    assert abs(lower - upper) > 1
    assert (lower > upper) == (expected_lower > expected_upper)
    assert lower == pytest.approx(expected_lower, abs=0.1) and upper == pytest.approx(expected_upper, abs=0.1)


def test_am_pm_of_the_other_sign_swaps_the_worse_side():
    sides = [model_sides(lambda envelope, turn=turn: envelope * np.exp(1j * turn * envelope), one_pole(100e6), 20e6)
             for turn in (0.3, -0.3)]
    assert (sides[0][0] > sides[0][1]) != (sides[1][0] > sides[1][1])


@pytest.mark.parametrize("phase", [0.0, np.pi / 2, np.pi])
def test_leak_adds_0_85_of_itself_to_each_product(phase):
    leak = 0.003 * np.exp(1j * phase)
    lower, upper = model_sides(lambda envelope: envelope + leak, None, 20e6)
    rule = 20 * np.log10(0.85 * abs(leak))
    assert lower == pytest.approx(rule, abs=0.1) and upper == pytest.approx(rule, abs=0.1)


def test_leak_in_its_worst_phase_adds_to_the_intrinsic_product():
    levels = np.linspace(0, 1, 41)
    carriers = levels - 0.1 * levels ** 3
    intrinsic = static_im3(model.static_curve(levels, carriers))
    leak = 10 ** (-50 / 20)
    table = [(0.0, dict(ALL_PASS, pole=1e12, second_pole=1e13)), (1.0, dict(ALL_PASS, pole=1e12, second_pole=1e13))]
    figures = model.envelope_figures(table, levels, carriers, 0.0, leak)
    expected = 20 * np.log10(10 ** (intrinsic / 20) + 0.85 * leak)
    assert figures["im3_mismatch_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_dbc"] == pytest.approx(intrinsic, abs=0.05)


def test_group_delay_of_a_pole_and_a_delay():
    response = lambda frequency: model.path_response(frequency, 1e12, 100e6, 1e12, 0.2e-9)
    assert model.group_delay(response, 1e6) == pytest.approx(1 / (2 * np.pi * 100e6) + 0.2e-9, rel=1e-3)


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


def write_response(path, pole, delay, zero=1e12, level=0.0, columns=("real_part", "imaginary_part", "level")):
    frequency = np.logspace(6, 9, 121)
    response = 0.02 * model.path_response(frequency, zero, pole, 1e12, delay)
    parts = {"real_part": response.real, "imaginary_part": response.imag, "level": np.full(len(frequency), level)}
    table = np.column_stack([frequency] + [parts[name] for name in columns])
    np.savetxt(path, table, header=" ".join(("frequency",) + tuple(columns)), comments="")
    return path


def test_envelope_path_fit_finds_its_pole_and_delay(tmp_path):
    level, found = model.envelope_path(write_response(tmp_path / "envelope.txt", 110e6, 0.14e-9, level=0.3))
    assert level == 0.3
    fitted = lambda frequency: model.path_response(frequency, **found)
    true = lambda frequency: model.path_response(frequency, 1e12, 110e6, 1e12, 0.14e-9)
    frequency = np.linspace(1e6, 500e6, 50)
    assert np.abs(fitted(frequency) - true(frequency)).max() < 0.005
    assert model.group_delay(fitted, 10e6) == pytest.approx(model.group_delay(true, 10e6), abs=5e-12)
    assert model.bandwidth(fitted) == pytest.approx(110e6, rel=0.01)


def test_envelope_path_fit_finds_a_zero_below_its_pole(tmp_path):
    _, found = model.envelope_path(write_response(tmp_path / "envelope.txt", 300e6, 0.1e-9, zero=150e6))
    response = lambda frequency: model.path_response(frequency, **found)
    assert abs(response(100e6)) == pytest.approx(abs(model.path_response(100e6, 150e6, 300e6, 1e12, 0.1e-9)), rel=0.01)


def test_envelope_path_without_its_imaginary_part_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no column"):
        model.envelope_path(write_response(tmp_path / "envelope.txt", 110e6, 0.1e-9, columns=("real_part", "level")))


def test_envelope_path_that_no_fit_follows_fails(tmp_path):
    path = write_response(tmp_path / "envelope.txt", 110e6, 0.1e-9)
    table = np.loadtxt(path, skiprows=1)
    table[60:, 1] *= -1
    np.savetxt(path, table, header="frequency real_part imaginary_part level", comments="")
    with pytest.raises(model.ModelError, match="fitted response"):
        model.envelope_path(path)


def test_envelope_paths_rise_from_zero_past_the_two_tone_peak(tmp_path):
    for index, (level, pole) in enumerate([(0.0, 110e6), (0.3, 100e6), (0.6, 90e6)]):
        write_response(tmp_path / f"envelope_{index}.txt", pole, 0.1e-9, level=level)
    table = model.envelope_paths(tmp_path)
    assert [level for level, _ in table] == [0.0, 0.3, 0.6]
    assert table[2][1]["pole"] == pytest.approx(90e6, rel=0.01)
    (tmp_path / "envelope_2.txt").unlink()
    with pytest.raises(model.ModelError, match="must rise from 0"):
        model.envelope_paths(tmp_path)


def write_levels(path, levels, carrier=20e-3, turn=-0.4, lo_delay=80e-12, hold=12e-9, drift=0.0, drop=None):
    """A held-level record: each level's drain current is level * carrier at a phase that grows with the
    level, the gates follow the LO source by lo_delay, and drift adds a slow ramp to one level."""
    step = 1 / (CARRIER * 64)
    edges = 20e-9 + hold * np.arange(len(levels) - 1)
    stop = edges[-1] + 2 * hold
    time = np.arange(0, stop, step)
    envelope = np.zeros_like(time)
    for edge, level in zip(edges, levels[1:]):
        envelope[time > edge] = level
    phase = 2 * np.pi * CARRIER * time
    size = envelope * carrier * (1 + drift * (time - 20e-9) / stop)
    columns = {
        "v(env_ps)": 0.8 + envelope / 2,
        "v(env_ns)": 0.8 - envelope / 2,
        "i(vamp_p)": size * np.cos(phase + turn * envelope) / 2,
        "i(vamp_n)": -size * np.cos(phase + turn * envelope) / 2,
        "v(lp)": 0.15 * np.cos(phase),
        "v(ln)": -0.15 * np.cos(phase),
        "v(lo_gp32)": 2 + 0.3 * np.cos(phase - 2 * np.pi * CARRIER * lo_delay),
        "v(lo_gn32)": 2 - 0.3 * np.cos(phase - 2 * np.pi * CARRIER * lo_delay),
    }
    if drop:
        del columns[drop]
    np.savetxt(path, np.column_stack([time] + list(columns.values())), header=" ".join(["time", *columns]), comments="")
    return path


LEVELS = [0, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 1.0]


def test_held_levels_give_the_curve_and_the_lo_delay(tmp_path):
    levels, carriers, lo_delay = model.held_levels(write_levels(tmp_path / "levels.txt", LEVELS))
    assert levels == pytest.approx(LEVELS, abs=1e-9)
    assert abs(carriers[-1]) == pytest.approx(20e-3, rel=1e-3)
    assert abs(carriers[7]) == pytest.approx(10e-3, rel=1e-3)
    assert np.angle(carriers[7] / carriers[-1]) == pytest.approx(0.4 * 0.5, abs=1e-3)
    assert lo_delay == pytest.approx(80e-12, abs=0.5e-12)


def test_held_levels_still_moving_fail(tmp_path):
    with pytest.raises(model.ModelError, match="still moving"):
        model.held_levels(write_levels(tmp_path / "levels.txt", LEVELS, drift=0.5))


def test_held_levels_that_miss_full_scale_fail(tmp_path):
    with pytest.raises(model.ModelError, match="full scale"):
        model.held_levels(write_levels(tmp_path / "levels.txt", LEVELS[:-1]))


def test_held_levels_without_the_gates_fail(tmp_path):
    with pytest.raises(model.ModelError, match="no column"):
        model.held_levels(write_levels(tmp_path / "levels.txt", LEVELS, drop="v(lo_gn32)"))


def write_tone(path, amplitude, phase, stop=37e-9):
    time = np.arange(0, stop, 1 / (CARRIER * 64))
    np.savetxt(path, np.column_stack([time, amplitude * np.cos(2 * np.pi * CARRIER * time + phase)]), header="time v(out)", comments="")


def test_macro_carriers_give_the_leak_with_its_phase(tmp_path):
    write_tone(tmp_path / "pout.txt", 1.0, 0.3)
    write_tone(tmp_path / "pout_zero.txt", 0.01, 0.3 + 2.0)
    full, leak = model.macro_carriers(tmp_path)
    assert full == pytest.approx(10.0, abs=0.01)
    assert abs(leak) == pytest.approx(0.01, rel=1e-3)
    assert np.angle(leak) == pytest.approx(2.0, abs=1e-3)


def test_macro_carriers_without_the_zero_envelope_record_fail(tmp_path):
    write_tone(tmp_path / "pout.txt", 1.0, 0.3)
    with pytest.raises(model.ModelError, match="No such file"):
        model.macro_carriers(tmp_path)


# switching efficiency

def write_switching(path, delivered, quadrature=0.0, stop=30e-9):
    """A switching record whose differential drain current has delivered in phase with the falling drain
    voltage and quadrature at right angles to it."""
    time = np.arange(0, stop, 1 / (CARRIER * 64))
    phase = 2 * np.pi * CARRIER * time
    current = delivered * np.cos(phase) + quadrature * np.sin(phase)
    voltage = -0.7 * np.cos(phase)
    columns = [time, current / 2 + 1e-3, -current / 2 + 1e-3, 3.3 + voltage / 2, 3.3 - voltage / 2]
    np.savetxt(path, np.column_stack(columns), header="time i(vamp_p) i(vamp_n) v(rf_p) v(rf_n)", comments="")
    return path


def write_differences(path, scale, values, differences):
    rows = [[value, 1e-3 + difference / 2, 1e-3 - difference / 2] for value, difference in zip(values, differences)]
    np.savetxt(path, rows, header=f"{scale} idrain_p idrain_n", comments="")


def test_switching_efficiency_takes_the_delivered_part_only(tmp_path):
    record = write_switching(tmp_path / "switching_7.txt", 8e-3, quadrature=5e-3)
    assert model.switching_efficiency(record, 10e-3) == pytest.approx(8e-3 / (4 / np.pi * 10e-3), rel=1e-3)
    record = write_switching(tmp_path / "switching_6.txt", -8e-3)
    with pytest.raises(model.ModelError, match="no current delivered"):
        model.switching_efficiency(record, 10e-3)


def test_top_efficiency_reads_code_7_alone(tmp_path):
    write_differences(tmp_path / "switching_top_dc.txt", "code", [7], [10e-3])
    write_switching(tmp_path / "switching_7.txt", 0.8 * 4 / np.pi * 10e-3)
    assert model.top_efficiency(tmp_path) == pytest.approx(0.8, rel=1e-3)
    write_differences(tmp_path / "switching_top_dc.txt", "code", [6], [10e-3])
    with pytest.raises(model.ModelError, match="code"):
        model.top_efficiency(tmp_path)
    (tmp_path / "switching_top_dc.txt").unlink()
    with pytest.raises(model.ModelError, match="No such file"):
        model.top_efficiency(tmp_path)


def test_efficiencies_at_each_code_and_at_each_fine_count(tmp_path):
    write_differences(tmp_path / "switching_dc.txt", "code", model.CODES, [10e-3 / 2 ** (7 - code) for code in model.CODES])
    write_differences(tmp_path / "switching_fine_dc.txt", "fine", model.FINES[1:], [8e-3] * 5)
    write_differences(tmp_path / "switching_f5_dc.txt", "code", model.CODES[:-1], [6e-3 / 2 ** (6 - code) for code in model.CODES[:-1]])
    for code in model.CODES:
        write_switching(tmp_path / f"switching_{code}.txt", 0.8 * 4 / np.pi * 10e-3 / 2 ** (7 - code))
    for fine in model.FINES[1:]:
        write_switching(tmp_path / f"switching_7_f{fine}.txt", (0.8 - 0.01 * fine) * 4 / np.pi * 8e-3)
    for code in model.CODES[:-1]:
        write_switching(tmp_path / f"switching_{code}_f5.txt", 0.7 * 4 / np.pi * 6e-3 / 2 ** (6 - code))
    by_code, by_fine, lowest = model.efficiencies(tmp_path)
    assert list(by_code) == list(model.CODES) and list(by_fine) == list(model.FINES)
    assert list(lowest) == list(model.CODES[:-1])
    assert by_code[1] == pytest.approx(0.8, rel=1e-3) and by_fine[0] == by_code[7]
    assert by_fine[5] == pytest.approx(0.75, rel=1e-3) and by_fine[1] == pytest.approx(0.79, rel=1e-3)
    assert lowest[2] == pytest.approx(0.7, rel=1e-3)

    (tmp_path / "switching_7_f3.txt").unlink()
    with pytest.raises(model.ModelError, match="No such file"):
        model.efficiencies(tmp_path)
    write_differences(tmp_path / "switching_fine_dc.txt", "fine", [1, 2, 3, 4, 6], [8e-3] * 5)
    with pytest.raises(model.ModelError, match="fine"):
        model.efficiencies(tmp_path)


def test_eta_below_code_7_takes_code_7s_shape_between_its_own_ends():
    by_code = {code: 0.8 + 0.01 * code for code in model.CODES}
    by_fine = {0: by_code[7], 1: 0.85, 2: 0.84, 3: 0.835, 4: 0.832, 5: 0.83}
    lowest = {code: 0.7 for code in model.CODES[:-1]}
    table = model.efficiency_table(by_code, by_fine, lowest)
    assert len(table) == 42
    assert [table[7, fine] for fine in model.FINES] == [by_fine[fine] for fine in model.FINES]
    assert table[3, 0] == pytest.approx(0.83) and table[3, 5] == pytest.approx(0.7)
    share = np.log(0.85 / 0.87) / np.log(0.83 / 0.87)
    assert table[3, 1] == pytest.approx(0.83 * (0.7 / 0.83) ** share)
    assert table[6, 1] < table[6, 0] and table[6, 4] > table[6, 5]

    # a code 7 that does not move gives equal shares of the fall
    flat = {fine: 0.87 for fine in model.FINES}
    table = model.efficiency_table(by_code, flat, lowest)
    assert table[3, 1] == pytest.approx(0.83 * (0.7 / 0.83) ** 0.2)
