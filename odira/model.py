import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from odira import measure

LOAD = 200.0
FULL_SCALE = 1.0
CODES = tuple(range(1, 8))
CARRIER = 2.44e9
OFFSET = 20e6
PORT = 50.0
SETTLED_DB = 0.05
WINDOW_PERIODS = 20
TWO_TONE_PERIODS = 8
TWO_TONE_POINTS = 2048
DECKS = ("transfer", "switching", "network", "noise", "pout")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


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


def two_tone(transfer, amplitude, periods=TWO_TONE_PERIODS, points=TWO_TONE_POINTS):
    """Baseband of two tones df apart: envelope A |cos(pi df t)| through G, with the LO phase
    turning over where cos(pi df t) changes sign; time is counted in units of 1 / df."""
    time = 2 * np.arange(periods * points) / points
    carrier_sign = np.sign(np.cos(np.pi * time))
    return carrier_sign * transfer(amplitude * np.abs(np.cos(np.pi * time)))


def sidebands(baseband, periods=TWO_TONE_PERIODS):
    """Peak amplitude of each line at the carrier + k df / 2 for k = -7 to 7, from one record of whole periods."""
    spectrum = np.fft.fft(baseband) / len(baseband)
    return {order: abs(spectrum[order * periods]) for order in range(-7, 8)}


def im3_dbc(lines):
    """Worse of the two third-order products at the carrier -+ 3 df / 2 against the tone beside it."""
    lower = 20 * np.log10(lines[-3] / lines[-1])
    upper = 20 * np.log10(lines[3] / lines[1])
    return max(lower, upper)


def two_tone_im3(transfer, amplitude):
    with np.errstate(divide="ignore"):
        return im3_dbc(sidebands(two_tone(transfer, amplitude)))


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


def efficiencies(folder):
    """eta(c): delivered drain current over (4/pi) times the arrays' current difference, at each code,
    from the last two windows of the record, which must agree within 0.05 dB."""
    path = Path(folder) / "switching_dc.txt"
    found = read_columns(path, ["code", "idrain_p", "idrain_n"], rows=len(CODES))
    codes_of(found, path)
    result = {}
    for code, difference in zip(CODES, found["idrain_p"] - found["idrain_n"]):
        if not difference > 0:
            raise ModelError(f"{path}: the arrays' output difference at code {code} is not positive")
        record = Path(folder) / f"switching_{code}.txt"
        try:
            time, waves = measure.read(record, ["i(vamp_p)", "i(vamp_n)", "v(rf_p)", "v(rf_n)"])
        except measure.MeasureError as error:
            raise ModelError(str(error)) from None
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
            raise ModelError(f"{record}: no current delivered at code {code}")
        if abs(20 * np.log10(values[1] / values[0])) > SETTLED_DB:
            raise ModelError(f"{record}: eta moves from {values[0]:.4f} to {values[1]:.4f} between the last two windows")
        result[code] = values[1]
    return result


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


def transistor_pout_dbm(path):
    try:
        time, found = measure.read(path, ["v(out)"])
        return measure.settled_dbm(time, found["v(out)"], CARRIER, PORT, 20e-9, WINDOW_PERIODS)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# the model at one corner

def evaluate(folder):
    folder = Path(folder)
    gain = gain_curve(folder / "gain.txt")
    mirror = mirror_gains(folder / "mirror.txt")
    efficiency = efficiencies(folder)
    loss = losses(folder / "loss.txt")

    def power_dbm(code, envelope=1.0, frequency=CARRIER):
        return float(dbm(output_power(gain(envelope), mirror[code], efficiency[code], loss(frequency))))

    pmax = power_dbm(7)
    steps = [power_dbm(code) - power_dbm(code - 1) for code in (7, 6, 5)]
    band = [power_dbm(7, frequency=frequency) for frequency in (2.40e9, 2.44e9, 2.48e9)]
    baseband, carrier = noise_densities(folder / "noise.txt")
    noise = folded_noise_mw_hz(baseband, carrier, efficiency[7], loss(CARRIER + OFFSET))
    transistors = transistor_pout_dbm(folder / "pout.txt")

    figures = {
        "im3_dbc": two_tone_im3(gain, 0.5),
        "agree_db": pmax - transistors,
        "pmax_model_dbm": pmax,
        "pout_transistors_dbm": transistors,
        "pmin_band_model_dbm": min(band),
        "flat_model_db": max(band) - min(band),
        "worst_step_model_db": worst_step_error(steps),
        "noise_estimate_dbm_hz": 10 * np.log10(noise),
    }
    for index, step in enumerate(steps, 1):
        figures[f"step{index}_model_db"] = step
    for frequency, power in zip(("2p40", "2p44", "2p48"), band):
        figures[f"pout_{frequency}_model_dbm"] = power
    for code in CODES:
        figures[f"pout_c{code}_model_dbm"] = power_dbm(code)
        figures[f"mirror_c{code}"] = mirror[code]
        figures[f"eta_c{code}"] = efficiency[code]
    figures["g_full_ma"] = 1e3 * float(gain(1.0))
    figures["loss_2p44_db"] = loss(CARRIER)
    write_spectrum(folder / "two_tone.txt", gain, 0.5, mirror[7], efficiency[7], loss(CARRIER))
    return figures


def write_spectrum(path, gain, amplitude, mirror, efficiency, loss_db):
    """The two-tone output lines in dBm at the carrier + k df / 2, for the datasheet's plot."""
    with np.errstate(divide="ignore"):
        lines = sidebands(two_tone(gain, amplitude))
        rows = [f"{order} {10 * np.log10(output_power(lines[order], mirror, efficiency, loss_db) / 1e-3):.4f}"
                for order in sorted(lines) if order % 2]
    Path(path).write_text("order dbm\n" + "\n".join(rows) + "\n")


# the command bench

def simulate(folder, root):
    """Runs every characterisation deck of the model in folder through the corner's header and netlist."""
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

    for name in DECKS:
        lines = (root / "bench" / "model" / f"{name}.sp").read_text().splitlines()
        deck = folder / f"model_{name}.sp"
        deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")
        log = folder / f"model_{name}.log"
        done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder)
        text = log.read_text(errors="replace") if log.exists() else ""
        errors = [line for line in text.splitlines() if ERROR.match(line)]
        if done.returncode != 0 or errors:
            raise ModelError(f"{deck.name}: ngspice exited with {done.returncode}" + (f", {errors[0].strip()}" if errors else ""))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m odira.model")
    parser.add_argument("--folder", help="evaluate the records already in this folder, without simulating")
    options = parser.parse_args(arguments)
    try:
        if options.folder:
            folder = Path(options.folder)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            simulate(folder, Path.cwd())
        figures = evaluate(folder)
    except ModelError as error:
        print(f"odira.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
