import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from odira import measure, model

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BAND = (("2p40", 2.40e9), ("2p44", 2.44e9), ("2p48", 2.48e9))
PORT = 50.0
SPACING = 20e6


def record_dbm(path, frequency=model.CARRIER):
    time, found = measure.read(path, ["v(out)"])
    return measure.settled_dbm(time, found["v(out)"], frequency, PORT, 20e-9, 20)


def folder(run, bench, corner):
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise SystemExit(f"plots: {path} is missing; the plots need a whole sign-off run")
    return path


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, target):
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)
    print(f"plots: wrote {target}")


def power_against_code(run, target):
    fig, axes = figure()
    for corner in CORNERS:
        figures = model.evaluate(folder(run, "model", corner))
        codes = list(model.CODES)
        axes.plot(codes, [figures[f"pout_c{code}_model_dbm"] for code in codes], "-", color=COLOURS[corner], label=f"{corner} model")
        steps = folder(run, "steps", corner)
        measured = [record_dbm(steps / f"steps_{code}.txt") for code in (7, 6, 5, 4)]
        axes.plot([7, 6, 5, 4], measured, "o", color=COLOURS[corner], label=f"{corner} extracted")
    axes.set_xlabel("gain code")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7)
    save(fig, target)


def power_across_band(run, target):
    fig, axes = figure()
    frequencies = [frequency / 1e9 for _, frequency in BAND]
    for corner in CORNERS:
        pout = folder(run, "pout", corner)
        measured = [record_dbm(pout / f"pout_{name}.txt", frequency) for name, frequency in BAND]
        axes.plot(frequencies, measured, "o-", color=COLOURS[corner], label=f"{corner} extracted")
        figures = model.evaluate(folder(run, "model", corner))
        axes.plot(frequencies, [figures[f"pout_{name}_model_dbm"] for name, _ in BAND], "--", color=COLOURS[corner], label=f"{corner} model")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7)
    save(fig, target)


def wake_up(run, target, corner="tt"):
    names = ["v(out)", "v(en)", "v(bias_en_l)", "v(lo_en_l)", "v(core_en)", "v(ready)"]
    time, found = measure.read(folder(run, "top", corner) / "top.txt", names)
    edge = measure.rising_edge(time, found["v(en)"], 0.1)
    periods = int(np.floor((time[-1] - edge) * model.CARRIER))
    power = measure.envelope_mw(time, found["v(out)"], model.CARRIER, PORT, edge, periods)
    centres = (np.arange(periods) + 0.5) / model.CARRIER * 1e9

    fig, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 3.8), dpi=110, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    with np.errstate(divide="ignore"):
        upper.plot(centres, 10 * np.log10(power), color="tab:blue")
    upper.set_ylim(-40, 12)
    upper.set_ylabel("output (dBm)")
    upper.grid(True, alpha=0.3)
    for offset, name in enumerate(names[1:]):
        level = found[name] / found[name].max()
        lower.plot((time - edge) * 1e9, 0.8 * level + 1.2 * offset, color="black", linewidth=0.8)
        lower.text(-12, 1.2 * offset + 0.2, name[2:-1].removesuffix("_l"), fontsize=7, ha="right")
    lower.set_yticks([])
    lower.set_xlim(-20, (time[-1] - edge) * 1e9)
    lower.set_xlabel("time from en (ns)")
    save(fig, target)


def two_tone(run, target, corner="tt"):
    place = folder(run, "model", corner)
    model.evaluate(place)
    lines = np.loadtxt(place / "two_tone.txt", skiprows=1)
    fig, axes = figure()
    offsets = lines[:, 0] * SPACING / 2 / 1e6
    axes.vlines(offsets, -130, lines[:, 1], color="tab:blue")
    axes.plot(offsets, lines[:, 1], "o", color="tab:blue", markersize=3)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("offset from 2.44 GHz for tones 20 MHz apart (MHz)")
    axes.set_ylabel("line power (dBm)")
    save(fig, target)


def layout(target):
    klayout = os.environ.get("KLAYOUT", "klayout")
    subprocess.run([klayout, "-zz", "-rd", "gds=build/layout/odira_core.gds", "-rd", f"png={target}", "-r", "layout/picture.py"], check=True)
    print(f"plots: wrote {target}")


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--run", default="build/signoff/odira", help="folder of a whole sign-off run of signoff/odira.toml")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    out = Path(options.out)
    power_against_code(options.run, out / "pout_code.png")
    power_across_band(options.run, out / "pout_band.png")
    wake_up(options.run, out / "wakeup.png")
    two_tone(options.run, out / "two_tone.png")
    layout(out / "odira_core_layout.png")


if __name__ == "__main__":
    main()
