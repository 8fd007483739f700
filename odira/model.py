import argparse
import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from odira import measure

LOAD = 200.0
FULL_SCALE = 1.0
CODES = tuple(range(1, 8))
FINES = tuple(range(6))
COARSE_DB = 6
CARRIER = 2.44e9
OFFSET = 20e6
PORT = 50.0
WINDOW_PERIODS = 20
TWO_TONE_AMPLITUDE = 0.5
SPACINGS = (2e6, 5e6, 20e6)
AGREE_SPACING = 20e6
TWO_TONE_POINTS = 4096
LEVEL_PERIODS = 8
LEVEL_SETTLED = 1e-3
RESPONSE_BAND = 500e6
RESPONSE_FIT = 0.03
LEAK_PHASES = 72
DECKS = ("model/transfer", "model/switching_top", "model/levels", "model/network", "model/noise", "model/pout")
LADDER_DECKS = ("model/transfer", "model/switching", "model/network")
MISMATCH_DECKS = ("model/transfer", "model/levels", "model/pout")
AGREE_DECKS = ("model/transfer", "model/levels", "two_tone")


class ModelError(Exception):
    pass


# equations

def output_power(current, mirror, efficiency, loss_db, load=LOAD):
    """P = L ((4/pi) eta N G)^2 R / 2 in watts, G being the V/I's differential-mode output current."""
    loss = 10 ** (-loss_db / 10)
    return loss * (4 / np.pi * efficiency * mirror * current) ** 2 * load / 2


def dbm(watts):
    if not np.all(np.asarray(watts) > 0):
        raise ModelError("no output power")
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def path_response(frequency, zero, pole, second_pole, delay):
    """H(f) = exp(-j 2 pi f delay) (1 + j f / zero) / ((1 + j f / pole) (1 + j f / second_pole)), 1 at DC."""
    jf = 1j * np.asarray(frequency, dtype=float)
    return np.exp(-2j * np.pi * frequency * delay) * (1 + jf / zero) / ((1 + jf / pole) * (1 + jf / second_pole))


def group_delay(response, frequency, step=1e5):
    """-d(phase)/d(omega) of a response at one frequency."""
    turn = np.angle(response(frequency + step) / response(frequency - step))
    return -turn / (2 * np.pi * 2 * step)


def bandwidth(response, top=1e13):
    """The lowest frequency at which a response falls 3 dB under its DC value."""
    frequency = np.logspace(5, np.log10(top), 4001)
    below = np.flatnonzero(np.abs(response(frequency)) < np.abs(response(0.0)) / np.sqrt(2))
    if not below.size:
        raise ModelError(f"the response stays within 3 dB up to {top:.3g} Hz")
    return frequency[below[0]]


def static_curve(levels, carriers, leak=None):
    """The core's static AM-AM and AM-PM as a complex carrier against the envelope: the carrier held at each
    level less the carrier left at zero envelope, odd in the envelope because a negative envelope swaps the
    arrays, plus a leak, which is that zero-envelope carrier unless one is given."""
    levels = np.asarray(levels, dtype=float)
    intrinsic = np.asarray(carriers) - carriers[0]
    envelope = np.concatenate([-levels[:0:-1], levels])
    values = np.concatenate([-intrinsic[:0:-1], intrinsic])
    real = PchipInterpolator(envelope, values.real, extrapolate=False)
    imaginary = PchipInterpolator(envelope, values.imag, extrapolate=False)
    leak = carriers[0] if leak is None else leak

    def curve(envelope):
        carrier = real(envelope) + 1j * imaginary(envelope)
        if np.isnan(carrier).any():
            raise ModelError(f"the envelope reaches {np.max(np.abs(envelope)):.3f}, beyond the held levels")
        return carrier + leak

    return curve


def through_path(envelope, table, step):
    """The envelope, periodic and sampled every step, through the envelope path: at each instant, the
    responses of the characterised levels on either side of the envelope's level there, weighted by
    its distance from each."""
    levels = np.array([level for level, _ in table])
    frequency = np.fft.fftfreq(len(envelope), step)
    spectrum = np.fft.fft(envelope)
    result = np.zeros(len(envelope))
    for index, (_, parameters) in enumerate(table):
        weight = np.interp(envelope, levels, np.eye(len(levels))[index])
        result += weight * np.fft.ifft(spectrum * path_response(frequency, **parameters)).real
    return result


def polar_envelope(amplitude, spacing, table=None, skew=0.0, points=TWO_TONE_POINTS):
    """Over one envelope period 2 / df of two tones df apart, the envelope A |cos(pi df t)| through the
    envelope path, and the LO's sign, which turns over where cos(pi df (t - skew)) changes sign, skew
    being the LO path's delay. The samples sit half a step off the LO's turns, so that none falls on one."""
    period = 2 / spacing
    time = skew + (np.arange(points) + 0.5) * period / points
    envelope = amplitude * np.abs(np.cos(np.pi * spacing * time))
    if table is not None:
        envelope = through_path(envelope, table, period / points)
    return envelope, np.sign(np.cos(np.pi * spacing * (time - skew)))


def polar_two_tone(curve, amplitude, spacing, table=None, skew=0.0, points=TWO_TONE_POINTS):
    """Complex baseband of the polar two-tone: the envelope through the path and the core's static curve,
    times the LO's sign."""
    envelope, sign = polar_envelope(amplitude, spacing, table, skew, points)
    return sign * curve(envelope)


def sidebands(baseband):
    """Peak amplitude of each line at the carrier + k df / 2 for k = -7 to 7, from one envelope period."""
    spectrum = np.fft.fft(baseband) / len(baseband)
    return {order: abs(spectrum[order]) for order in range(-7, 8)}


def im3_sides(lines):
    """The two third-order products at the carrier -+ 3 df / 2 against the tone beside each, in dBc."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(lines[-3] / lines[-1]), 20 * np.log10(lines[3] / lines[1])


def im3_dbc(lines):
    return max(im3_sides(lines))


def worst(figures):
    """The key whose figure is largest."""
    if not figures:
        raise ModelError("no figure to judge")
    return max(figures, key=figures.get)


def ladder(powers):
    """The power ladder as (code, fine, dBm), from code 7 fine 0 down, in the order of the level
    6 (7 - code) + fine dB under the maximum."""
    if not powers:
        raise ModelError("no level in the ladder")
    return sorted(((code, fine, power) for (code, fine), power in powers.items()),
                  key=lambda level: COARSE_DB * (max(CODES) - level[0]) + level[1])


def ladder_steps(levels):
    """The fall in power from each level of the ladder to the next."""
    if len(levels) < 2:
        raise ModelError(f"{len(levels)} levels in the ladder, at least 2 needed")
    return [upper[2] - lower[2] for upper, lower in zip(levels, levels[1:])]


def worst_step_error(steps_db, nominal_db=6.0):
    """The step, in dB, that lies furthest from its nominal 6 dB."""
    steps = list(steps_db)
    if not steps:
        raise ModelError("no step to judge")
    return max(steps, key=lambda step: abs(step - nominal_db))


def folded_noise_mw_hz(baseband, carrier, efficiency, loss_db, load=LOAD):
    """Output noise at 20 MHz from the carrier in mW/Hz, from the differential drain current noise
    (A^2/Hz) at 20 MHz and at the output frequency, an estimate.

    The quad multiplies the baseband noise by the square wave's fundamental, (2/pi)^2 of it reaching
    the load, as the tone is scaled by eta; noise at the output frequency passes the held quad."""
    loss = 10 ** (-loss_db / 10)
    return loss * load / 4 * ((2 / np.pi * efficiency) ** 2 * baseband + carrier) * 1e3


# characterisation files

def read_columns(path, names, rows=None):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames, the scale first."""
    try:
        header, data = measure.table(path)
        found = measure.columns_of(path, header, data, names)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if rows is not None and len(data) != rows:
        raise ModelError(f"{path}: {len(data)} rows, {rows} expected")
    if not len(data):
        raise ModelError(f"{path}: no rows")
    return found


def read_record(path, names):
    try:
        return measure.read(path, names)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def gain_curve(path):
    """G(r): half the difference of the V/I's output currents against the envelope as a fraction of full scale."""
    found = read_columns(path, ["v-sweep", "ia", "ib"])
    envelope = found["v-sweep"] / FULL_SCALE
    if len(envelope) < 11 or (np.diff(envelope) <= 0).any():
        raise ModelError(f"{path}: the envelope must rise through at least 11 points")
    if envelope[0] > 1e-9 or envelope[-1] < 1 - 1e-9:
        raise ModelError(f"{path}: the sweep runs from {envelope[0]:.3g} to {envelope[-1]:.3g} of full scale, not 0 to 1")
    if (found["ia"] <= 0).any() or (found["ib"] <= 0).any():
        raise ModelError(f"{path}: an array input current is not positive")
    return PchipInterpolator(envelope, (found["ia"] - found["ib"]) / 2, extrapolate=False)


def codes_of(found, path):
    if not np.array_equal(found["code"], np.array(CODES, dtype=float)):
        raise ModelError(f"{path}: codes {found['code']} are not 1 to 7")


def mirror_gains(path):
    """N(c): the arrays' output current difference over their input difference, full-scale envelope."""
    found = read_columns(path, ["code", "ia", "ib", "idrain_p", "idrain_n"], rows=len(CODES))
    codes_of(found, path)
    gains = (found["idrain_p"] - found["idrain_n"]) / (found["ia"] - found["ib"])
    if not (gains > 0).all():
        raise ModelError(f"{path}: a mirror gain is not positive")
    return dict(zip(CODES, gains))


def delivered_current(time, current, voltage, frequency, start, periods):
    """Peak of the drain current's fundamental in phase with the falling drain voltage."""
    drain = measure.phasors(time, current, frequency, start, periods).mean()
    output = measure.phasors(time, voltage, frequency, start, periods).mean()
    if not abs(output) > 0:
        raise ModelError("no output voltage at the carrier")
    return -(drain * np.conj(output)).real / abs(output)


def switching_efficiency(record, difference):
    """eta of one switching record: delivered drain current over (4/pi) times the arrays' current difference,
    from the last two windows of the record, which must agree within 0.05 dB."""
    time, waves = read_record(record, ["i(vamp_p)", "i(vamp_n)", "v(rf_p)", "v(rf_n)"])
    current = waves["i(vamp_p)"] - waves["i(vamp_n)"]
    voltage = waves["v(rf_p)"] - waves["v(rf_n)"]
    window = WINDOW_PERIODS / CARRIER
    values = []
    for start in (time[-1] - 2 * window, time[-1] - window):
        try:
            values.append(delivered_current(time, current, voltage, CARRIER, start, WINDOW_PERIODS) / (4 / np.pi * difference))
        except measure.MeasureError as error:
            raise ModelError(f"{record}: {error}") from None
    if not min(values) > 0:
        raise ModelError(f"{record}: no current delivered")
    if abs(20 * np.log10(values[1] / values[0])) > measure.SETTLED_DB:
        raise ModelError(f"{record}: eta moves from {values[0]:.4f} to {values[1]:.4f} between the last two windows")
    return values[1]


def differences(path, scale, values):
    """The arrays' output difference, from operating points with the quad held, at each value of the scale."""
    found = read_columns(path, [scale, "idrain_p", "idrain_n"], rows=len(values))
    if not np.array_equal(found[scale], np.array(values, dtype=float)):
        raise ModelError(f"{path}: {scale} {found[scale]} is not {values[0]} to {values[-1]}")
    result = dict(zip(values, found["idrain_p"] - found["idrain_n"]))
    for value, difference in result.items():
        if not difference > 0:
            raise ModelError(f"{path}: the arrays' output difference at {scale} {value} is not positive")
    return result


def efficiencies(folder):
    """eta at each code at fine 0, at code 7 at each fine count, and at codes 6 to 1 at fine 5."""
    folder = Path(folder)
    by_code = {code: switching_efficiency(folder / f"switching_{code}.txt", difference)
               for code, difference in differences(folder / "switching_dc.txt", "code", CODES).items()}
    by_fine = {fine: switching_efficiency(folder / f"switching_7_f{fine}.txt", difference)
               for fine, difference in differences(folder / "switching_fine_dc.txt", "fine", FINES[1:]).items()}
    lowest = {code: switching_efficiency(folder / f"switching_{code}_f{FINES[-1]}.txt", difference)
              for code, difference in differences(folder / "switching_f5_dc.txt", "code", CODES[:-1]).items()}
    return by_code, {0: by_code[max(CODES)], **by_fine}, lowest


def efficiency_table(by_code, by_fine, lowest):
    """eta at every code and fine count. Fewer units at each count lower eta at every code, so below code 7,
    between the measured fine 0 and fine 5, eta follows the shape that code 7 takes over the counts."""
    top, last = max(CODES), FINES[-1]
    span = np.log(by_fine[last] / by_fine[0])
    table = {(top, fine): by_fine[fine] for fine in FINES}
    for code in CODES[:-1]:
        for fine in FINES:
            share = np.log(by_fine[fine] / by_fine[0]) / span if abs(span) > 1e-9 else fine / last
            table[code, fine] = by_code[code] * (lowest[code] / by_code[code]) ** share
    return table


def losses(path):
    """L(f) in dB against frequency across the band."""
    found = read_columns(path, ["frequency", "loss_db"])
    frequency = found["frequency"]
    if len(frequency) < 3 or (np.diff(frequency) <= 0).any() or frequency[0] > 2.40e9 or frequency[-1] < 2.48e9:
        raise ModelError(f"{path}: the frequencies must rise across 2.40 to 2.48 GHz")
    if not ((found["loss_db"] > 0) & (found["loss_db"] < 10)).all():
        raise ModelError(f"{path}: a loss outside 0 to 10 dB")
    return lambda at: float(np.interp(at, frequency, found["loss_db"], left=np.nan, right=np.nan))


def noise_densities(path):
    """Differential drain current noise in A^2/Hz at 20 MHz and at the output frequency."""
    found = read_columns(path, ["frequency", "density"], rows=2)
    if not np.allclose(found["frequency"], [OFFSET, CARRIER + OFFSET]):
        raise ModelError(f"{path}: frequencies {found['frequency']} are not 20 MHz and 2.46 GHz")
    if not (found["density"] > 0).all():
        raise ModelError(f"{path}: a noise density is not positive")
    return found["density"][0] ** 2, found["density"][1] ** 2


def envelope_path(path):
    """The envelope path's zero, poles and delay at one envelope level, fitted to its response up to
    500 MHz normalised to the magnitude at the lowest frequency of the run."""
    found = read_columns(path, ["frequency", "real_part", "imaginary_part", "level"])
    frequency = found["frequency"]
    measured = found["real_part"] + 1j * found["imaginary_part"]
    if len(frequency) < 20 or (np.diff(frequency) <= 0).any() or frequency[0] > 2e6 or frequency[-1] < RESPONSE_BAND:
        raise ModelError(f"{path}: the frequencies must rise from 2 MHz or less to {RESPONSE_BAND / 1e6:g} MHz or more")
    if not measured[0].real > 0:
        raise ModelError(f"{path}: the response at {frequency[0]:.3g} Hz is not positive")
    inside = frequency <= RESPONSE_BAND
    frequency, measured = frequency[inside], measured[inside] / abs(measured[0])

    def misfit(parameters):
        zero, pole, second_pole = 10 ** parameters[:3]
        error = path_response(frequency, zero, pole, second_pole, parameters[3] * 1e-9) - measured
        return np.concatenate([error.real, error.imag])

    # starts on a grid of decades, because a zero near a pole can trap the fit
    best = None
    for decades in itertools.product((7.7, 8.0, 8.5, 9.5), repeat=3):
        fit = least_squares(misfit, [*decades, 0.1], bounds=([6, 6, 6, -2], [11, 11, 11, 5]))
        if best is None or fit.cost < best.cost:
            best = fit
    zero, pole, second_pole = 10 ** best.x[:3]

    # a zero on a pole cancels it, and both are dropped so that the figures name the poles that act
    for corner in (pole, second_pole):
        if abs(zero - corner) < 0.02 * corner:
            zero = np.inf
            pole, second_pole = (second_pole, np.inf) if corner == pole else (pole, np.inf)
            break
    pole, second_pole = sorted((pole, second_pole))
    parameters = {"zero": zero, "pole": pole, "second_pole": second_pole, "delay": best.x[3] * 1e-9}
    error = np.max(np.abs(path_response(frequency, **parameters) - measured))
    if error > RESPONSE_FIT:
        raise ModelError(f"{path}: the fitted response is {error:.3f} off the measured one, more than {RESPONSE_FIT:g}")
    return float(found["level"][0]), parameters


def envelope_paths(folder):
    """(level, parameters) of the envelope path at every characterised level, rising from zero envelope."""
    table = sorted((envelope_path(path) for path in Path(folder).glob("envelope_*.txt")), key=lambda row: row[0])
    levels = [level for level, _ in table]
    if len(levels) < 3 or levels[0] != 0 or (np.diff(levels) <= 0).any() or levels[-1] < TWO_TONE_AMPLITUDE:
        raise ModelError(f"{folder}: the envelope path's levels {levels} must rise from 0 past {TWO_TONE_AMPLITUDE:g} in three or more steps")
    return table


def held_levels(path):
    """Levels, the drain current's carrier at each held level (phase against the LO source) and the LO
    path's delay to the quad gates, from the last periods of each level, whose halves must agree within a
    thousandth of the full-scale carrier."""
    names = ["v(env_ps)", "v(env_ns)", "i(vamp_p)", "i(vamp_n)", "v(lp)", "v(ln)", "v(lo_gp32)", "v(lo_gn32)"]
    time, found = read_record(path, names)
    envelope = (found["v(env_ps)"] - found["v(env_ns)"]) / FULL_SCALE
    drain = found["i(vamp_p)"] - found["i(vamp_n)"]
    lo = found["v(lp)"] - found["v(ln)"]
    gate = found["v(lo_gp32)"] - found["v(lo_gn32)"]

    # a level ends where the envelope starts to move, or with the record
    moving = np.flatnonzero(np.abs(np.diff(envelope)) > 1e-6)
    ends = [time[index] for index in moving if index == 0 or not np.abs(envelope[index] - envelope[index - 1]) > 1e-6]
    ends.append(time[-1])

    levels, carriers, halves, delays = [], [], [], []
    span = LEVEL_PERIODS / CARRIER
    for end in ends:
        start = end - span
        try:
            current = measure.phasors(time, drain, CARRIER, start, LEVEL_PERIODS)
            reference = measure.phasors(time, lo, CARRIER, start, LEVEL_PERIODS).mean()
            gates = measure.phasors(time, gate, CARRIER, start, LEVEL_PERIODS).mean()
        except measure.MeasureError as error:
            raise ModelError(f"{path}: {error}") from None
        held = envelope[(time >= start) & (time <= end)]
        if held.max() - held.min() > 1e-6:
            raise ModelError(f"{path}: the envelope moves in the {LEVEL_PERIODS} periods before {end * 1e9:.1f} ns")
        turn = np.conj(reference) / abs(reference)
        half = LEVEL_PERIODS // 2
        levels.append(held.mean())
        carriers.append(current.mean() * turn)
        halves.append(abs(current[half:].mean() - current[:half].mean()))
        delays.append((-np.angle(gates / reference)) % (2 * np.pi) / (2 * np.pi * CARRIER))

    levels, carriers = np.array(levels), np.array(carriers)
    if len(levels) < 8 or abs(levels[0]) > 1e-6 or (np.diff(levels) <= 0).any() or abs(levels[-1] - 1) > 1e-6:
        raise ModelError(f"{path}: the levels {np.round(levels, 4)} must rise from 0 to full scale through at least 8 steps")
    if max(halves) > LEVEL_SETTLED * abs(carriers[-1]):
        level = levels[int(np.argmax(halves))]
        raise ModelError(f"{path}: the carrier at level {level:g} is still moving, by {max(halves) / abs(carriers[-1]):.2g} of full scale")
    return levels, carriers, float(np.median(delays))


def macro_carriers(folder):
    """The macro's carrier at zero envelope over its full-scale carrier, complex, from one deck: the full
    tone must have settled within 0.05 dB and the zero-envelope tone as the loft bench judges it."""
    phasors = {}
    for name in ("pout", "pout_zero"):
        time, found = read_record(Path(folder) / f"{name}.txt", ["v(out)"])
        start = time[-1] - 2 * WINDOW_PERIODS / CARRIER
        try:
            if name == "pout":
                full = measure.settled_dbm(time, found["v(out)"], CARRIER, PORT, start, WINDOW_PERIODS)
            else:
                measure.settled_dbm(time, found["v(out)"], CARRIER, PORT, start, WINDOW_PERIODS,
                                    change_dbm=full + measure.LOFT_CHANGE_DBC)
            phasors[name] = measure.phasors(time, found["v(out)"], CARRIER, start + WINDOW_PERIODS / CARRIER, WINDOW_PERIODS).mean()
        except measure.MeasureError as error:
            raise ModelError(f"{name}.txt: {error}") from None
    return full, phasors["pout_zero"] / phasors["pout"]


def transistor_pout_dbm(path, frequency=CARRIER):
    """Output power of a record of the macro, over two adjacent settled windows from 20 ns."""
    time, found = read_record(path, ["v(out)"])
    try:
        return measure.settled_dbm(time, found["v(out)"], frequency, PORT, 20e-9, WINDOW_PERIODS)
    except measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None


def transistor_two_tone(path, spacing=AGREE_SPACING, start=30e-9, periods=1):
    """The lower and upper IM3 products of the macro's own two-tone record, in dBc."""
    time, found = read_record(path, ["v(out)"])
    try:
        lines = measure.two_tone_lines(time, found["v(out)"], CARRIER, spacing, start, periods)
    except measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None
    return im3_sides(lines)


# the model at one corner

def envelope_model(folder):
    """The envelope path at each level, the core's static curve at code 7 and the LO path's delay."""
    folder = Path(folder)
    table = envelope_paths(folder)
    levels, carriers, lo_delay = held_levels(folder / "levels.txt")
    return table, levels, carriers, lo_delay


def envelope_figures(table, levels, carriers, lo_delay, leak):
    """IM3 at each tone spacing with the circuit's own leak, the worst spacing with the given leak in its
    worst phase, and the paths' figures."""
    curve = static_curve(levels, carriers)
    envelopes = {spacing: polar_envelope(TWO_TONE_AMPLITUDE, spacing, table, lo_delay) for spacing in SPACINGS}
    figures = {}
    by_spacing = {}
    for spacing, (envelope, sign) in envelopes.items():
        lower, upper = im3_sides(sidebands(sign * curve(envelope)))
        name = f"{spacing / 1e6:g}mhz"
        by_spacing[name] = max(lower, upper)
        figures[f"im3_{name}_lower_dbc"] = lower
        figures[f"im3_{name}_upper_dbc"] = upper
    figures["im3_dbc"] = by_spacing[worst(by_spacing)]
    figures["im3_worst_spacing_mhz"] = float(worst(by_spacing).removesuffix("mhz"))

    mismatched = {}
    for phase in np.arange(LEAK_PHASES) * 2 * np.pi / LEAK_PHASES:
        turned = static_curve(levels, carriers, leak=abs(leak) * np.exp(1j * phase))
        for spacing, (envelope, sign) in envelopes.items():
            mismatched[(phase, spacing)] = im3_dbc(sidebands(sign * turned(envelope)))
    figures["im3_mismatch_dbc"] = mismatched[worst(mismatched)]
    figures["im3_static_dbc"] = im3_dbc(sidebands(polar_two_tone(curve, TWO_TONE_AMPLITUDE, AGREE_SPACING)))

    for level, parameters in (table[0], min(table, key=lambda row: abs(row[0] - TWO_TONE_AMPLITUDE))):
        path = lambda frequency: path_response(frequency, **parameters)
        name = f"{level:g}".replace(".", "p")
        figures[f"env_bandwidth_{name}_mhz"] = bandwidth(path) / 1e6
        figures[f"env_group_delay_{name}_ns"] = group_delay(path, 10e6) * 1e9
    zero_envelope = table[0][1]
    figures["env_zero_mhz"] = zero_envelope["zero"] / 1e6
    figures["env_pole_mhz"] = zero_envelope["pole"] / 1e6
    figures["env_second_pole_mhz"] = zero_envelope["second_pole"] / 1e6
    figures["env_delay_ns"] = zero_envelope["delay"] * 1e9
    figures["lo_delay_ns"] = lo_delay * 1e9
    figures["path_skew_ns"] = figures["env_group_delay_0_ns"] - figures["lo_delay_ns"]
    figures["ampm_half_deg"] = np.degrees(np.angle(curve(TWO_TONE_AMPLITUDE) / curve(FULL_SCALE)))
    figures["amam_half_db"] = 20 * np.log10(abs(curve(TWO_TONE_AMPLITUDE) / curve(FULL_SCALE)) / TWO_TONE_AMPLITUDE)
    return figures


def mismatch_figures(folder):
    """The envelope path's figures with the macro's own leak, all that a mismatch sample needs."""
    folder = Path(folder)
    transistors, leak = macro_carriers(folder)
    table, levels, carriers, lo_delay = envelope_model(folder)
    figures = envelope_figures(table, levels, carriers, lo_delay, leak * carriers[-1])
    figures.update({"leak_dbc": 20 * np.log10(abs(leak)), "leak_phase_deg": np.degrees(np.angle(leak)),
                    "pout_transistors_dbm": transistors})
    return figures


def top_efficiency(folder):
    """eta at code 7 and fine 0, from the switching deck that runs that setting alone."""
    folder = Path(folder)
    difference = differences(folder / "switching_top_dc.txt", "code", (max(CODES),))[max(CODES)]
    return switching_efficiency(folder / f"switching_{max(CODES)}.txt", difference)


def evaluate(folder):
    """The model at code 7: maximum power across the band against the macro's own, IM3, and noise."""
    folder = Path(folder)
    gain = gain_curve(folder / "gain_0.txt")
    mirror = mirror_gains(folder / "mirror.txt")
    efficiency = top_efficiency(folder)
    loss = losses(folder / "loss.txt")
    top = max(CODES)

    def power_dbm(frequency=CARRIER):
        return float(dbm(output_power(gain(1.0), mirror[top], efficiency, loss(frequency))))

    pmax = power_dbm()
    band = [power_dbm(frequency) for frequency in (2.40e9, 2.44e9, 2.48e9)]
    baseband, carrier = noise_densities(folder / "noise.txt")
    noise = folded_noise_mw_hz(baseband, carrier, efficiency, loss(CARRIER + OFFSET))

    figures = mismatch_figures(folder)
    transistors = figures["pout_transistors_dbm"]
    figures.update({
        "agree_db": pmax - transistors,
        "pmax_model_dbm": pmax,
        "pmin_band_model_dbm": min(band),
        "flat_model_db": max(band) - min(band),
        "noise_estimate_dbm_hz": 10 * np.log10(noise),
        f"eta_c{top}": efficiency,
        "loss_2p44_db": loss(CARRIER),
    })
    for frequency, power in zip(("2p40", "2p44", "2p48"), band):
        figures[f"pout_{frequency}_model_dbm"] = power
    for code in CODES:
        figures[f"mirror_c{code}"] = mirror[code]
    return figures


def ladder_figures(folder):
    """The model at every gain code and fine count: the coarse and fine steps and the 42-level ladder."""
    folder = Path(folder)
    gains = {fine: gain_curve(folder / f"gain_{fine}.txt") for fine in FINES}
    mirror = mirror_gains(folder / "mirror.txt")
    efficiency, fine_efficiency, lowest = efficiencies(folder)
    eta = efficiency_table(efficiency, fine_efficiency, lowest)
    loss = losses(folder / "loss.txt")

    def power_dbm(code, fine=0):
        return float(dbm(output_power(gains[fine](1.0), mirror[code], eta[code, fine], loss(CARRIER))))

    steps = [power_dbm(code) - power_dbm(code - 1) for code in CODES[:0:-1]]
    levels = ladder({(code, fine): power_dbm(code, fine) for code in CODES for fine in FINES})
    rungs = ladder_steps(levels)
    figures = {"ladder_min_db": min(rungs), "ladder_max_db": max(rungs), "worst_step_model_db": worst_step_error(steps)}
    for index, step in enumerate(steps, 1):
        figures[f"step{index}_model_db"] = step
    for fine in FINES[1:]:
        figures[f"fine_step{fine}_model_db"] = power_dbm(7, fine - 1) - power_dbm(7, fine)
    for code, fine, power in levels:
        figures[f"ladder_c{code}_f{fine}_dbm"] = power
    for code in CODES:
        figures[f"pout_c{code}_model_dbm"] = power_dbm(code)
        figures[f"eta_c{code}"] = efficiency[code]
    for fine in FINES[1:]:
        figures[f"eta_c7_f{fine}"] = fine_efficiency[fine]
    for code in CODES[:-1]:
        figures[f"eta_c{code}_f5"] = lowest[code]
    for fine in FINES:
        figures[f"g_full_f{fine}_ma"] = 1e3 * float(gains[fine](1.0))
    return figures


def agreement(folder):
    """The model's worse IM3 at 20 MHz less that of the macro's own two-tone run at the same corner."""
    folder = Path(folder)
    table, levels, carriers, lo_delay = envelope_model(folder)
    envelope, sign = polar_envelope(TWO_TONE_AMPLITUDE, AGREE_SPACING, table, lo_delay)
    model = im3_dbc(sidebands(sign * static_curve(levels, carriers)(envelope)))
    lower, upper = transistor_two_tone(folder / "two_tone.txt")
    return {"im3_agree_db": model - max(lower, upper), "im3_model_dbc": model,
            "im3_transistors_dbc": max(lower, upper), "im3_transistors_lower_dbc": lower,
            "im3_transistors_upper_dbc": upper}


# the command bench

def simulate(folder, root, decks):
    """Runs the named decks in folder through the corner's header and netlist."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set") from None
    for path in (header, netlist, kit):
        if not path.exists():
            raise ModelError(f"{path} is missing")

    init = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath '{root}' )"]
    init += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    for name in decks:
        lines = (root / "bench" / f"{name}.sp").read_text().splitlines()
        stem = Path(name).name
        deck = folder / f"model_{stem}.sp"
        deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")
        log = folder / f"model_{stem}.log"
        done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder)
        text = log.read_text(errors="replace") if log.exists() else ""
        errors = [line for line in text.splitlines() if measure.NGSPICE_ERROR.match(line)]
        if done.returncode != 0 or errors:
            raise ModelError(f"{deck.name}: ngspice exited with {done.returncode}" + (f", {errors[0].strip()}" if errors else ""))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m odira.model")
    parser.add_argument("--agree", action="store_true", help="the two-tone agreement with the macro's own run, not the whole model")
    parser.add_argument("--ladder", action="store_true", help="the steps and the power ladder over every gain code and fine count")
    parser.add_argument("--sample", action="store_true", default=bool(os.environ.get("SIGNOFF_SEED")),
                        help="a mismatch sample, which characterises only the envelope path and the macro's leak")
    parser.add_argument("--folder", help="evaluate the records already in this folder, without simulating")
    options = parser.parse_args(arguments)
    if options.agree:
        decks, figures_of = AGREE_DECKS, agreement
    elif options.ladder:
        decks, figures_of = LADDER_DECKS, ladder_figures
    elif options.sample:
        decks, figures_of = MISMATCH_DECKS, mismatch_figures
    else:
        decks, figures_of = DECKS, evaluate
    try:
        if options.folder:
            folder = Path(options.folder)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            simulate(folder, Path.cwd(), decks)
        figures = figures_of(folder)
    except ModelError as error:
        print(f"odira.model: {error}", file=sys.stderr)
        return 1
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
