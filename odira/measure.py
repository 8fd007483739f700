import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

POINTS = 64
LEAST_ROWS = 16
SETTLED_DB = 0.05
LOFT_CHANGE_DBC = -70
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
SUPPLIES = [["v(vdd)", "i(vvdd)"], ["v(vdd_lo)", "i(vvdd_lo)"]]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasureError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def place(name):
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def table(path):
    """Column names and numbers of a file from ngspice wrdata with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = lines[0].lower().split()
    rows = [(index, line.split()) for index, line in enumerate(lines[1:], 2) if line.strip()]
    data = np.empty((len(rows), len(header)))
    for row, (line_number, words) in enumerate(rows):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{line_number}: {len(words)} values under {len(header)} names")
        try:
            data[row] = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: not a number") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: holds nan or inf")
    return header, data


def columns_of(path, header, data, names):
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} among {' '.join(header)}")
    return {name: data[:, header.index(name.lower())] for name in names}


def read(path, names):
    """Time and the named columns of a file from ngspice wrdata with wr_singlescale and wr_vecnames."""
    header, data = table(path)
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, time first")
    if len(data) < LEAST_ROWS:
        raise MeasureError(f"{path}: {len(data)} time points, fewer than {LEAST_ROWS}")
    time = data[:, 0]
    if (np.diff(time) <= 0).any():
        raise MeasureError(f"{path}: time does not increase")
    return time, columns_of(path, header, data, names)


def resample(time, values, frequency, start, periods, harmonic=1):
    """Values on a uniform grid of POINTS a period over whole periods from start."""
    period = 1 / frequency
    stop = start + periods * period
    if periods < 1 or start < time[0] or stop > time[-1] + 1e-3 * period:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is not inside the record, {time[0]:.4g} s to {time[-1]:.4g} s")

    # linear interpolation loses up to sinc^2(f h) of a tone, 0.07 dB at h = T/20
    steps = np.diff(time)[(time[1:] > start) & (time[:-1] < stop)]
    if steps.max() > period / (20 * harmonic):
        raise MeasureError(f"time step of {steps.max():.3g} s in the window is longer than a twentieth of the tone's period")

    uniform = start + np.arange(periods * POINTS) * (period / POINTS)
    return np.interp(uniform, time, values)


def phasors(time, values, frequency, start, periods, harmonic=1):
    """Complex peak amplitude at harmonic * frequency in each period of the window."""
    cycles = resample(time, values, frequency, start, periods, harmonic).reshape(periods, POINTS)
    kernel = np.exp(-2j * np.pi * harmonic * np.arange(POINTS) / POINTS)
    return 2 * cycles @ kernel / POINTS


def milliwatts(peak, resistance):
    return np.abs(peak) ** 2 / (2 * resistance) * 1e3


def dbm(power_mw):
    if not power_mw > 0:
        raise MeasureError("no power in the tone")
    return 10 * np.log10(power_mw)


def tone_dbm(time, values, frequency, resistance, start, periods, harmonic=1):
    return dbm(milliwatts(phasors(time, values, frequency, start, periods, harmonic).mean(), resistance))


def settled_dbm(time, values, frequency, resistance, start, periods, harmonic=1, tolerance_db=SETTLED_DB, change_dbm=None):
    """Tone power in dBm over the later of two adjacent windows of periods each, which must agree within tolerance_db
    or, given change_dbm, differ in amplitude by no more than a tone of change_dbm."""
    first = tone_dbm(time, values, frequency, resistance, start, periods, harmonic)
    second = tone_dbm(time, values, frequency, resistance, start + periods / frequency, periods, harmonic)
    if abs(second - first) > tolerance_db:
        message = (f"the tone is still moving: {first:.3f} dBm from {start * 1e9:.1f} ns, then {second:.3f} dBm "
                   f"{periods} periods later, more than {tolerance_db:g} dB apart")
        if change_dbm is None:
            raise MeasureError(message)
        change = 20 * np.log10(abs(10 ** (second / 20) - 10 ** (first / 20)))
        if change > change_dbm:
            raise MeasureError(f"{message}, and the change between them is a tone of {change:.1f} dBm, above {change_dbm:.1f} dBm")
    return second


def envelope_mw(time, values, frequency, resistance, start, periods):
    return milliwatts(phasors(time, values, frequency, start, periods), resistance)


def supply_mw(time, pairs, frequency, start, periods):
    """Mean power that the supplies deliver, from (voltage, branch current) pairs."""
    total = 0.0
    for voltage, current in pairs:
        # ngspice gives a source that delivers power a negative branch current
        total -= 1e3 * np.mean(resample(time, voltage, frequency, start, periods) * resample(time, current, frequency, start, periods))
    if not total > 0:
        raise MeasureError(f"supply power is {total:.4g} mW, so a current has the wrong sign or is missing")
    return total


def rising_edge(time, values, least_swing):
    low, high = values.min(), values.max()
    if high - low < least_swing:
        raise MeasureError(f"no edge: the waveform swings {high - low:.3g} V, less than {least_swing:.3g} V")
    middle = (low + high) / 2
    above = values > middle
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if not crossings.size:
        raise MeasureError("the waveform has no rising edge")
    index = crossings[0]
    return time[index] + (middle - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def wake(time, values, enable, frequency, resistance, final_periods=20, tolerance_db=1.0, least_swing=0.1, settled_db=SETTLED_DB):
    """Wake time in seconds, the enable edge, and the power in mW of each LO period after the edge."""
    edge = rising_edge(time, enable, least_swing)
    periods = int(np.floor((time[-1] - edge) * frequency + 1e-6))
    if periods < 2 * final_periods:
        raise MeasureError(f"{periods} whole periods after the edge, fewer than two windows of the {final_periods} that set the final power")
    power = envelope_mw(time, values, frequency, resistance, edge, periods)
    final = power[-final_periods:].mean()
    if not final > 0:
        raise MeasureError("no output power at the end of the record")

    with np.errstate(divide="ignore"):
        outside = np.flatnonzero(np.abs(10 * np.log10(power / final)) > tolerance_db)
    if not outside.size:
        raise MeasureError(f"the output is within {tolerance_db:g} dB of final from the edge on, so no wake-up is seen")
    if outside[-1] >= periods - final_periods:
        raise MeasureError(f"the output never settles within {tolerance_db:g} dB of final")
    before = power[-2 * final_periods:-final_periods].mean()
    if not before > 0 or abs(10 * np.log10(final / before)) > settled_db:
        raise MeasureError(f"the output is still moving at the end of the record: the last two windows of {final_periods} "
                           f"periods are more than {settled_db:g} dB apart")
    return (outside[-1] + 1) / frequency, edge, power


def two_tone_lines(time, values, carrier, spacing, start, envelope_periods):
    """Peak amplitude of the lines at carrier + k spacing / 2, k = -3, -1, 1, 3, over whole envelope periods of 2 / spacing."""
    duration = envelope_periods * 2 / spacing
    carrier_periods = duration * carrier
    if envelope_periods < 1 or abs(carrier_periods - round(carrier_periods)) > 1e-6:
        raise MeasureError(f"{envelope_periods} envelope periods hold {carrier_periods:.6g} carrier periods, not a whole number")
    uniform = resample(time, values, carrier, start, int(round(carrier_periods)))
    spectrum = 2 * np.abs(np.fft.rfft(uniform)) / len(uniform)
    return {order: spectrum[int(round((carrier + order * spacing / 2) * duration))] for order in (-3, -1, 1, 3)}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def tone_options(parser, files, one_frequency=True, start="20n", periods=40):
    if len(files) == 1:
        parser.add_argument("--file", dest="files", type=lambda name: [name], default=files)
    else:
        parser.add_argument("--files", nargs="+", default=files)
    parser.add_argument("--signal", default="v(out)")
    parser.add_argument("--reference", help="subtracted from signal, for a differential output")
    if one_frequency:
        parser.add_argument("--frequency", type=number, default=2.44e9)
    parser.add_argument("--load", type=number, default=50.0)
    parser.add_argument("--start", type=number, default=number(start))
    parser.add_argument("--periods", type=int, default=periods)


def columns(options, extra=()):
    return [options.signal] + [options.reference] * bool(options.reference) + list(extra)


def output(options, found):
    return found[options.signal] - (found[options.reference] if options.reference else 0)


def power_of(options, name, harmonic=1):
    time, found = read(place(name), columns(options))
    return tone_dbm(time, output(options, found), options.frequency, options.load, options.start, options.periods, harmonic)


def settled_power_of(options, name, change_dbm=None):
    time, found = read(place(name), columns(options))
    return settled_dbm(time, output(options, found), options.frequency, options.load, options.start, options.periods,
                       change_dbm=change_dbm)


def expect(options, count):
    if len(options.files) != count:
        raise MeasureError(f"{count} files needed, {len(options.files)} given")


def run_pout(options):
    expect(options, len(options.frequencies))
    supplies = options.supply or SUPPLIES
    powers, totals = [], []
    for name, frequency in zip(options.files, options.frequencies):
        time, found = read(place(name), columns(options, [column for pair in supplies for column in pair]))
        powers.append(settled_dbm(time, output(options, found), frequency, options.load, options.start, options.periods))
        pairs = [(found[voltage], found[current]) for voltage, current in supplies]
        totals.append(supply_mw(time, pairs, frequency, options.start + options.periods / frequency, options.periods))
    return {"pout_dbm": min(powers), "flat_db": max(powers) - min(powers), "pdc_mw": max(totals)}


def run_steps(options):
    """The fall in power from each record to the next, in the order given, numbered from --first."""
    if len(options.files) < 2:
        raise MeasureError(f"at least 2 files needed, {len(options.files)} given")
    if options.first < 1:
        raise MeasureError(f"the first step is numbered {options.first}, not from 1 up")
    power = [settled_power_of(options, name) for name in options.files]
    return {f"step{index + options.first}_db": power[index] - power[index + 1] for index in range(len(power) - 1)}


def run_loft(options):
    expect(options, 2)
    zero_name, full_name = options.files
    full = settled_power_of(options, full_name)

    # the zero-envelope tone lies tens of dB under the carrier, so its drift is judged against the carrier
    zero = settled_power_of(options, zero_name, change_dbm=full + LOFT_CHANGE_DBC)
    return {"loft_dbc": zero - full}


def run_wake(options):
    expect(options, 1)
    names = columns(options, [options.enable] + [options.ready] * bool(options.ready))
    time, found = read(place(options.files[0]), names)
    settled, edge, power = wake(time, output(options, found), found[options.enable], options.frequency, options.load,
                                options.final_periods, options.tolerance_db, options.least_swing)
    figures = {"wake_ns": settled * 1e9}

    # pout after ready is the tone over the settled periods that follow ready
    first = int(round(settled * options.frequency))
    if options.ready:
        ready = rising_edge(time, found[options.ready], options.least_swing) - edge
        figures["ready_margin_ns"] = (ready - settled) * 1e9
        first = max(first, int(np.ceil(ready * options.frequency - 1e-6)))
    periods = len(power) - first
    if periods < 1:
        raise MeasureError("no whole period after ready")
    figures["pout_dbm"] = tone_dbm(time, output(options, found), options.frequency, options.load, edge + first / options.frequency, periods)
    return figures


def run_tone(options):
    expect(options, 1)
    if not 1 <= options.harmonic < POINTS // 2:
        raise MeasureError(f"harmonic {options.harmonic} is outside 1 to {POINTS // 2 - 1}")
    return {options.name: power_of(options, options.files[0], harmonic=options.harmonic)}


def run_two_tone(options):
    expect(options, 1)
    time, found = read(place(options.files[0]), columns(options))
    lines = two_tone_lines(time, output(options, found), options.frequency, options.spacing, options.start, options.envelope_periods)
    if not min(lines[-1], lines[1]) > 0:
        raise MeasureError("no power in a tone")
    lower = 20 * np.log10(lines[-3] / lines[-1])
    upper = 20 * np.log10(lines[3] / lines[1])
    return {"im3_dbc": max(lower, upper), "im3_lower_dbc": lower, "im3_upper_dbc": upper,
            "tone_dbm": dbm(milliwatts(lines[1], options.load))}


def parser():
    top = Parser(prog="python3 -m odira.measure")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    pout = commands.add_parser("pout")
    tone_options(pout, ["pout_2p40.txt", "pout_2p44.txt", "pout_2p48.txt"], one_frequency=False, periods=20)
    pout.add_argument("--frequencies", nargs="+", type=number, default=[2.40e9, 2.44e9, 2.48e9])
    pout.add_argument("--supply", nargs=2, action="append", metavar=("VOLTAGE", "CURRENT"), help="columns of one supply, once for each")
    pout.set_defaults(run=run_pout)

    steps = commands.add_parser("steps")
    tone_options(steps, [f"steps_{code}.txt" for code in range(7, 0, -1)], periods=20)
    steps.add_argument("--first", type=int, default=1, help="the number of the first step, from the first file to the second")
    steps.set_defaults(run=run_steps)

    loft = commands.add_parser("loft")
    tone_options(loft, ["loft_zero.txt", "loft_full.txt"], periods=20)
    loft.set_defaults(run=run_loft)

    wake = commands.add_parser("wake")
    tone_options(wake, ["top.txt"])
    wake.add_argument("--enable", default="v(en)")
    wake.add_argument("--ready", help="column of the ready flag; pout is taken after its rising edge")
    wake.add_argument("--final-periods", type=int, default=20)
    wake.add_argument("--tolerance-db", type=float, default=1.0)
    wake.add_argument("--least-swing", type=number, default=0.1)
    wake.set_defaults(run=run_wake)

    two_tone = commands.add_parser("two-tone")
    tone_options(two_tone, ["two_tone.txt"], start="30n")
    two_tone.add_argument("--spacing", type=number, default=20e6)
    two_tone.add_argument("--envelope-periods", type=int, default=2)
    two_tone.set_defaults(run=run_two_tone)

    tone = commands.add_parser("tone")
    tone_options(tone, ["tone.txt"])
    tone.add_argument("--harmonic", type=int, default=1)
    tone.add_argument("--name", default="tone_dbm")
    tone.set_defaults(run=run_tone)
    return top


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments=None):
    try:
        options = parser().parse_args(arguments)
        figures = options.run(options)
    except Exception as error:
        print(f"odira.measure: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
