import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from odira import measure
from odira.measure import MeasureError

F = 2.44e9
T = 1 / F


def times(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, int(stop / (0.2 * T / 50))) * T / 50
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write(path, time, columns):
    header = " ".join(["time", *columns])
    np.savetxt(path, np.column_stack([time, *columns.values()]), fmt="%.10e", header=header, comments="")


def sine(amplitude, frequency=F, phase=0.7, offset=0.0):
    return lambda time: offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


# keywords name the columns, v_out for v(out)
def record(path, stop=40e-9, **waves):
    time = times(stop)
    write(path, time, {name.replace("_", "(", 1) + ")": wave(time) for name, wave in waves.items()})
    return path


def figures(capsys, arguments):
    assert measure.main(arguments) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failure(capsys, arguments):
    assert measure.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    return error


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# tone power

def test_one_volt_peak_across_50_ohm_is_10_dbm(tmp_path):
    time, found = measure.read(record(tmp_path / "a.txt", v_out=sine(1.0)), ["v(out)"])
    assert measure.tone_dbm(time, found["v(out)"], F, 50, 20e-9, 40) == pytest.approx(10.0, abs=0.01)


def test_factor_of_two_moves_6_02_db(tmp_path):
    time, found = measure.read(record(tmp_path / "a.txt", v_one=sine(1.0), v_two=sine(2.0)), ["v(one)", "v(two)"])
    one, two = (measure.tone_dbm(time, found[name], F, 50, 20e-9, 40) for name in ("v(one)", "v(two)"))
    assert two - one == pytest.approx(6.02, abs=0.01)
    assert measure.tone_dbm(time, found["v(one)"], F, 200, 20e-9, 40) == pytest.approx(10.0 - 6.02, abs=0.01)


def test_differential_pair(folder, capsys):
    record(folder / "tone.txt", v_p=sine(0.5, offset=1.5), v_n=sine(-0.5, offset=1.5))
    both = figures(capsys, ["tone", "--signal", "v(p)", "--reference", "v(n)", "--load", "50"])
    assert both["tone_dbm"] == pytest.approx(10.0, abs=0.01)
    one = figures(capsys, ["tone", "--signal", "v(p)", "--name", "half_dbm"])
    assert one["half_dbm"] == pytest.approx(10.0 - 6.02, abs=0.01)


def test_harmonic_beside_fundamental_and_offset(folder, capsys):
    wave = lambda time: sine(1.0, offset=2.0)(time) + sine(0.1, 2 * F, 0.2)(time)
    record(folder / "tone.txt", v_out=wave)
    assert figures(capsys, ["tone"])["tone_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures(capsys, ["tone", "--harmonic", "2"])["tone_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert "twentieth" in failure(capsys, ["tone", "--harmonic", "3"])


def settling(final, start, tau):
    return lambda time: final * (1 - (1 - start) * np.exp(-time / tau)) * np.sin(2 * np.pi * F * time + 0.4)


@pytest.mark.parametrize("start", [0.5, 1.5])
def test_settled_tone_takes_the_later_window(start):
    time = times(40e-9)
    wave = settling(1.0, start, 5e-9)(time)
    # near the middle of each window the tone is 0.036 dB and then 0.007 dB from its final 10 dBm
    later = 10 + 20 * np.log10(1 - (1 - start) * np.exp(-32.2 / 5))
    assert measure.settled_dbm(time, wave, F, 50, 20e-9, 20) == pytest.approx(later, abs=0.01)


@pytest.mark.parametrize("start", [0.5, 1.5])
def test_tone_still_moving_fails(start):
    time = times(40e-9)
    wave = settling(1.0, start, 15e-9)(time)
    with pytest.raises(MeasureError, match="still moving"):
        measure.settled_dbm(time, wave, F, 50, 20e-9, 20)


def test_window_outside_record_fails(folder, capsys):
    record(folder / "tone.txt", v_out=sine(1.0))
    assert "not inside the record" in failure(capsys, ["tone", "--start", "30n", "--periods", "40"])


def test_coarse_time_step_fails():
    time = np.linspace(0, 40e-9, 500)
    with pytest.raises(MeasureError, match="twentieth"):
        measure.tone_dbm(time, sine(1.0)(time), F, 50, 20e-9, 40)


# bench figures

@pytest.mark.parametrize("amplitudes, currents", [((1.0, 0.9, 0.8), (1.0, 1.1, 1.2)), ((0.8, 0.9, 1.0), (1.2, 1.1, 1.0))])
def test_pout_takes_lowest_spread_and_largest_supply(folder, capsys, amplitudes, currents):
    for name, frequency, amplitude, scale in zip(["2p40", "2p44", "2p48"], [2.40e9, 2.44e9, 2.48e9], amplitudes, currents):
        record(folder / f"pout_{name}.txt", v_out=sine(amplitude, frequency), v_vdd=lambda time: 3.3 + 0 * time,
               i_vvdd=lambda time: scale * (-0.010 + 0.004 * np.sin(2 * np.pi * 2 * frequency * time)),
               **{"v_vdd_lo": lambda time: 1.2 + 0 * time, "i_vvdd_lo": lambda time: -0.020 + 0 * time})
    found = figures(capsys, ["pout"])
    assert found["pout_dbm"] == pytest.approx(10 + 20 * np.log10(0.8), abs=0.01)
    assert found["flat_db"] == pytest.approx(20 * np.log10(1 / 0.8), abs=0.01)
    assert found["pdc_mw"] == pytest.approx(1.2 * 33 + 24, abs=0.05)


def test_pout_supply_current_of_wrong_sign_fails(folder, capsys):
    for name, frequency in zip(["2p40", "2p44", "2p48"], [2.40e9, 2.44e9, 2.48e9]):
        record(folder / f"pout_{name}.txt", v_out=sine(1.0, frequency), v_vdd=lambda time: 3.3 + 0 * time,
               i_vvdd=lambda time: 0.010 + 0 * time)
    assert "wrong sign" in failure(capsys, ["pout", "--supply", "v(vdd)", "i(vvdd)"])


@pytest.mark.parametrize("amplitudes, sign", [((1.0, 0.5, 0.25, 0.125, 0.0625, 0.03125, 0.015625), 1),
                                              ((0.5, 1.0, 0.25, 0.125, 0.0625, 0.03125, 0.015625), -1)])
def test_steps_signs(folder, capsys, amplitudes, sign):
    for code, amplitude in zip(range(7, 0, -1), amplitudes):
        record(folder / f"steps_{code}.txt", v_out=sine(amplitude))
    found = figures(capsys, ["steps"])
    assert sorted(found) == [f"step{index}_db" for index in range(1, 7)]
    assert found["step1_db"] == pytest.approx(sign * 6.02, abs=0.01)
    assert found["step2_db"] == pytest.approx((6.02 if sign > 0 else 12.04), abs=0.01)
    for index in range(3, 7):
        assert found[f"step{index}_db"] == pytest.approx(6.02, abs=0.01)


def test_fine_steps_of_one_db(folder, capsys):
    names = [f"fine_{count}.txt" for count in range(6)]
    for count, name in enumerate(names):
        record(folder / name, v_out=sine(10 ** (-count / 20)))
    found = figures(capsys, ["steps", "--files", *names])
    assert sorted(found) == [f"step{index}_db" for index in range(1, 6)]
    for value in found.values():
        assert value == pytest.approx(1.0, abs=0.01)


def test_lower_steps_numbered_from_first(folder, capsys):
    names = [f"steps_{code}.txt" for code in range(4, 0, -1)]
    for name, amplitude in zip(names, (1.0, 0.5, 0.5, 0.125)):
        record(folder / name, v_out=sine(amplitude))
    found = figures(capsys, ["steps", "--first", "4", "--files", *names])
    assert sorted(found) == ["step4_db", "step5_db", "step6_db"]
    assert found["step4_db"] == pytest.approx(6.02, abs=0.01)
    assert found["step5_db"] == pytest.approx(0.0, abs=0.01)
    assert found["step6_db"] == pytest.approx(12.04, abs=0.01)
    assert "numbered 0" in failure(capsys, ["steps", "--first", "0", "--files", *names])


def test_steps_need_two_records(folder, capsys):
    record(folder / "steps_7.txt", v_out=sine(1.0))
    assert "at least 2 files" in failure(capsys, ["steps", "--files", "steps_7.txt"])
    assert "steps_6.txt" in failure(capsys, ["steps", "--files", "steps_7.txt", "steps_6.txt"])


@pytest.mark.parametrize("zero, full, expected", [(0.01, 1.0, -40.0), (1.0, 0.01, 40.0)])
def test_loft_is_zero_minus_full(folder, capsys, zero, full, expected):
    record(folder / "loft_zero.txt", v_out=sine(zero))
    record(folder / "loft_full.txt", v_out=sine(full))
    assert figures(capsys, ["loft"])["loft_dbc"] == pytest.approx(expected, abs=0.02)


def stepped(first, second):
    return lambda time: np.where(time < 20e-9 + 20 * T, first, second) * np.sin(2 * np.pi * F * time + 0.7)


@pytest.mark.parametrize("drift_db", [0.1, -0.1])
def test_loft_zero_tone_far_under_the_carrier_may_drift(folder, capsys, drift_db):
    zero = 10 ** (-55 / 20)
    record(folder / "loft_zero.txt", v_out=stepped(zero, zero * 10 ** (drift_db / 20)))
    record(folder / "loft_full.txt", v_out=sine(1.0))
    assert figures(capsys, ["loft"])["loft_dbc"] == pytest.approx(-55 + drift_db, abs=0.01)


# a zero tone 55 dB under the carrier whose amplitude moves by a tone of change_dbc, up or down
@pytest.mark.parametrize("change_dbc, sign", [(-73, 1), (-73, -1), (-67, 1), (-67, -1)])
def test_loft_zero_tone_change_against_the_carrier(folder, capsys, change_dbc, sign):
    zero = 10 ** (-55 / 20)
    later = zero + sign * 10 ** (change_dbc / 20)
    record(folder / "loft_zero.txt", v_out=stepped(zero, later))
    record(folder / "loft_full.txt", v_out=sine(1.0))
    if change_dbc < -70:
        assert figures(capsys, ["loft"])["loft_dbc"] == pytest.approx(20 * np.log10(later), abs=0.01)
    else:
        assert "still moving" in failure(capsys, ["loft"])


@pytest.mark.parametrize("drift_db", [0.07, -0.07])
def test_loft_full_tone_keeps_the_plain_rule(folder, capsys, drift_db):
    record(folder / "loft_zero.txt", v_out=sine(10 ** (-55 / 20)))
    record(folder / "loft_full.txt", v_out=stepped(1.0, 10 ** (drift_db / 20)))
    error = failure(capsys, ["loft"])
    assert "more than 0.05 dB apart" in error and "above" not in error


@pytest.mark.parametrize("missing", ["loft_zero.txt", "loft_full.txt"])
def test_loft_missing_record_fails(folder, capsys, missing):
    for name in ("loft_zero.txt", "loft_full.txt"):
        record(folder / name, v_out=sine(0.01 if name == "loft_zero.txt" else 1.0))
    (folder / missing).unlink()
    assert "No such file" in failure(capsys, ["loft"])


# wake time

def staircase(edge, steps):
    def wave(time):
        amplitude = np.zeros_like(time)
        for start, level in steps:
            amplitude[time >= edge + start * T] = level
        return amplitude * np.sin(2 * np.pi * F * time + 0.3)
    return wave


def enable(edge, rising=True):
    ramp = lambda time: 1.2 * np.clip((time - edge + 0.1e-9) / 0.2e-9, 0, 1)
    return ramp if rising else lambda time: 1.2 - ramp(time)


# 0.8 V is -1.9 dB and outside, and the period where it meets 0.95 V is -1.16 dB, so the last one outside is 80
SETTLING = [(50.5, 0.8), (80.5, 0.95), (100.5, 1.0)]


@pytest.mark.parametrize("edge", [10e-9, 17.3e-9])
def test_wake_time_from_edge(folder, capsys, edge):
    record(folder / "top.txt", edge + 140 * T, v_out=staircase(edge, SETTLING), v_en=enable(edge),
           v_ready=enable(edge + 110 * T))
    found = figures(capsys, ["wake"])
    assert found["wake_ns"] == pytest.approx(81 * T * 1e9, abs=1e-3)
    assert 10 + 20 * np.log10(0.95) < found["pout_dbm"] < 10.0
    after_ready = figures(capsys, ["wake", "--ready", "v(ready)"])
    assert after_ready["pout_dbm"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("ready_at, margin", [(110, 29), (60, -21)])
def test_ready_margin_sign(folder, capsys, ready_at, margin):
    edge = 10e-9
    record(folder / "top.txt", edge + 140 * T, v_out=staircase(edge, SETTLING), v_en=enable(edge),
           v_ready=enable(edge + ready_at * T))
    found = figures(capsys, ["wake", "--ready", "v(ready)"])
    assert found["ready_margin_ns"] == pytest.approx(margin * T * 1e9, abs=1e-3)


def test_wake_still_moving_at_the_end_fails(folder, capsys):
    edge = 10e-9
    record(folder / "top.txt", edge + 140 * T, v_out=staircase(edge, SETTLING + [(125.5, 0.98)]), v_en=enable(edge))
    assert "still moving" in failure(capsys, ["wake"])


@pytest.mark.parametrize("case, message", [("falling", "no rising edge"), ("missing", "no edge"),
                                           ("late", "never settles"), ("already on", "no wake-up")])
def test_wake_fails(folder, capsys, case, message):
    edge, stop, steps = 10e-9, 10e-9 + 140 * T, SETTLING
    en = enable(edge, rising=case != "falling")
    if case == "missing":
        en = lambda time: 0 * time
    if case == "late":
        stop, steps = edge + 110 * T, [(95.5, 1.0)]
    if case == "already on":
        steps = [(-30, 1.0)]
    record(folder / "top.txt", stop, v_out=staircase(edge, steps), v_en=en)
    assert message in failure(capsys, ["wake"])


# inputs

def good_lines(count=40):
    return ["time v(out)"] + [f"{index * 1e-12:.6e} {np.sin(index):.6e}" for index in range(count)]


@pytest.mark.parametrize("lines, message", [
    (None, "No such file"),
    (good_lines(), "no column v(rf_p)"),
    (good_lines()[:20] + ["2.0e-11 0.5x"] + good_lines()[21:], "not a number"),
    (good_lines()[:20] + ["2.0e-11"] + good_lines()[21:], "1 values under 2 names"),
    (good_lines()[:20] + ["2.0e-11 nan"] + good_lines()[21:], "nan or inf"),
    (good_lines(10), "fewer than"),
    (good_lines()[:20] + ["1.0e-11 0.5"] + good_lines()[21:], "does not increase"),
    (good_lines()[1:], "time first"),
])
def test_bad_input_fails(tmp_path, lines, message):
    path = tmp_path / "bad.txt"
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    names = ["v(rf_p)"] if "column" in message else ["v(out)"]
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        measure.read(path, names)


def test_numbers_with_scale():
    assert measure.number("20n") == pytest.approx(20e-9)
    assert measure.number("2.44G") == pytest.approx(2.44e9)
    assert measure.number("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        measure.number("fast")


def test_command_line(folder):
    record(folder / "tone.txt", v_out=sine(1.0))
    command = [sys.executable, "-m", "odira.measure", "tone"]
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run(command, capture_output=True, text=True, cwd=root)
    assert done.returncode == 0 and float(done.stdout.split(" = ")[1]) == pytest.approx(10.0, abs=0.01)
    done = subprocess.run(command + ["--file", "absent.txt"], capture_output=True, text=True, cwd=root)
    assert done.returncode != 0 and done.stdout == "" and done.stderr.count("\n") == 1
    done = subprocess.run(command + ["--periods", "many"], capture_output=True, text=True, cwd=root)
    assert done.returncode != 0 and done.stderr.count("\n") == 1


# two tones

def two_tones(lower, upper, carrier=1e9, spacing=100e6):
    def wave(time):
        total = np.zeros_like(time)
        for order, amplitude in ((-3, lower), (-1, 1.0), (1, 1.0), (3, upper)):
            total += amplitude * np.cos(2 * np.pi * (carrier + order * spacing / 2) * time + 0.3 * order)
        return total
    return wave


def test_two_tone_im3_takes_the_worse_side_in_either_order(tmp_path, capsys):
    arguments = ["two-tone", "--frequency", "1g", "--spacing", "100meg", "--start", "0", "--envelope-periods", "2"]
    found = {}
    for name, (lower, upper) in {"a": (0.01, 0.02), "b": (0.02, 0.01)}.items():
        path = tmp_path / f"{name}.txt"
        time = np.arange(0, 40e-9 + 1e-13, 1 / (1e9 * 64))
        write(path, time, {"v(out)": two_tones(lower, upper)(time)})
        found[name] = figures(capsys, arguments + ["--file", str(path)])
    for name in found:
        assert found[name]["im3_dbc"] == pytest.approx(20 * np.log10(0.02), abs=0.01)
        # 1 V peak tones into 50 ohm: 10 mW
        assert found[name]["tone_dbm"] == pytest.approx(10.0, abs=0.01)
    assert found["a"]["im3_upper_dbc"] > found["a"]["im3_lower_dbc"]
    assert found["b"]["im3_lower_dbc"] > found["b"]["im3_upper_dbc"]


def test_two_tone_needs_whole_carrier_periods(tmp_path):
    time = np.arange(0, 40e-9, 1 / (1e9 * 64))
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.two_tone_lines(time, two_tones(0.01, 0.01)(time), 1.003e9, 100e6, 0.0, 2)


def test_two_tone_missing_record_fails(tmp_path, capsys):
    assert measure.main(["two-tone", "--file", str(tmp_path / "absent.txt")]) == 1
