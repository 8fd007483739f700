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
TONE_SPACINGS = np.union1d(np.geomspace(1e6, 40e6, 31), model.SPACINGS)
NARROW_SPACING = 5e6


def folder(run, bench, corner, source="a whole sign-off run"):
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise SystemExit(f"plots: {path} is missing; the plots need {source}")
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


def steps_record(run, corner, code):
    """The steps bench holds codes 7 to 4 and the steps_low bench codes 4 to 1."""
    return folder(run, "steps" if code >= 4 else "steps_low", corner) / f"steps_{code}.txt"


def power_against_code(run, figures_of, target):
    fig, axes = figure()
    for corner in CORNERS:
        figures = figures_of[corner]
        codes = list(model.CODES)
        axes.plot(codes, [figures[f"pout_c{code}_model_dbm"] for code in codes], "-", color=COLOURS[corner], label=f"{corner} model")
        measured = [model.transistor_pout_dbm(steps_record(run, corner, code)) for code in codes]
        axes.plot(codes, measured, "o", color=COLOURS[corner], label=f"{corner} extracted")
    axes.set_xlabel("gain code")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7)
    save(fig, target)


def ladder(run, figures_of, target):
    fig, axes = figure()
    for corner in CORNERS:
        figures = figures_of[corner]
        levels = [(model.COARSE_DB * (7 - code) + fine, figures[f"ladder_c{code}_f{fine}_dbm"])
                  for code in model.CODES for fine in model.FINES]
        levels.sort()
        axes.plot([level for level, _ in levels], [power for _, power in levels], "-", color=COLOURS[corner], label=f"{corner} model")

        # the transistors' own levels: the fine counts at code 7 and the codes at fine 0
        fine = folder(run, "fine", corner)
        measured = [(count, model.transistor_pout_dbm(fine / f"fine_{count}.txt")) for count in model.FINES]
        measured += [(model.COARSE_DB * (7 - code), model.transistor_pout_dbm(steps_record(run, corner, code))) for code in model.CODES[:-1]]
        axes.plot(*zip(*measured), "o", color=COLOURS[corner], markersize=3, label=f"{corner} extracted")
    axes.set_xlabel("level, 6 (7 - gain) + fine")
    axes.set_ylabel("output power (dBm)")
    axes.legend(fontsize=7)
    save(fig, target)


def power_across_band(run, figures_of, target):
    fig, axes = figure()
    frequencies = [frequency / 1e9 for _, frequency in BAND]
    for corner in CORNERS:
        pout = folder(run, "pout", corner)
        measured = [model.transistor_pout_dbm(pout / f"pout_{name}.txt", frequency) for name, frequency in BAND]
        axes.plot(frequencies, measured, "o-", color=COLOURS[corner], label=f"{corner} extracted")
        figures = figures_of[corner]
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
    power = measure.envelope_mw(time, found["v(out)"], model.CARRIER, model.PORT, edge, periods)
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


def am_pm(run, target):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 3.8), dpi=110, sharex=True)
    for corner in CORNERS:
        levels, carriers, _ = model.held_levels(folder(run, "model", corner) / "levels.txt")
        curve = model.static_curve(levels, carriers)
        envelope = np.linspace(levels[1], 1, 200)
        line = curve(envelope) / curve(1.0)
        held = carriers[1:] / carriers[-1]
        gain.plot(envelope, 20 * np.log10(np.abs(line) / envelope), "-", color=COLOURS[corner], label=f"{corner} model")
        gain.plot(levels[1:], 20 * np.log10(np.abs(held) / levels[1:]), "o", color=COLOURS[corner], markersize=3, label=f"{corner} extracted")
        phase.plot(envelope, np.degrees(np.angle(line)), "-", color=COLOURS[corner])
        phase.plot(levels[1:], np.degrees(np.angle(held)), "o", color=COLOURS[corner], markersize=3)
    gain.set_ylabel("AM-AM (dB)")
    gain.legend(fontsize=7, ncol=3)
    phase.set_ylabel("AM-PM (degrees)")
    phase.set_xlabel("envelope (fraction of full scale)")
    for axes in (gain, phase):
        axes.grid(True, alpha=0.3)
    save(fig, target)


def im3_against_spacing(run, two_tone, target):
    fig, axes = figure()
    for corner in CORNERS:
        table, levels, carriers, lo_delay = model.envelope_model(folder(run, "model", corner))
        curve = model.static_curve(levels, carriers)
        products = []
        for spacing in TONE_SPACINGS:
            envelope, sign = model.polar_envelope(model.TWO_TONE_AMPLITUDE, spacing, table, lo_delay)
            products.append(model.im3_dbc(model.sidebands(sign * curve(envelope))))
        axes.plot(TONE_SPACINGS / 1e6, products, "-", color=COLOURS[corner], label=f"{corner} model")

        # the macro's own two-tone, 20 MHz at every corner and 5 MHz at tt
        spacings = [model.AGREE_SPACING]
        measured = [max(model.transistor_two_tone(folder(run, "two_tone_agree", corner) / "two_tone.txt"))]
        if corner == "tt":
            narrow = folder(Path(two_tone) / "tones_5mhz", "two_tone_5mhz", corner, "a run of make two-tone")
            spacings.append(NARROW_SPACING)
            measured.append(max(model.transistor_two_tone(narrow / "two_tone.txt", NARROW_SPACING, periods=1)))
        axes.plot(np.array(spacings) / 1e6, measured, "o", color=COLOURS[corner], label=f"{corner} extracted")
    axes.set_xscale("log")
    axes.minorticks_off()
    axes.set_xticks([1, 2, 5, 10, 20, 40], ["1", "2", "5", "10", "20", "40"])
    axes.set_xlabel("tone spacing (MHz)")
    axes.set_ylabel("worse IM3 product (dBc)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, target)


def layout(target):
    klayout = os.environ.get("KLAYOUT", "klayout")
    subprocess.run([klayout, "-zz", "-rd", "gds=build/layout/odira_core.gds", "-rd", f"png={target}", "-r", "layout/picture.py"], check=True)
    print(f"plots: wrote {target}")


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--run", default="build/signoff/odira", help="folder of a whole sign-off run of signoff/odira.toml")
    parser.add_argument("--two-tone", default="build/two_tone", help="folder of a run of make two-tone")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    out = Path(options.out)
    try:
        figures_of = {corner: model.evaluate(folder(options.run, "model", corner)) for corner in CORNERS}
        ladder_of = {corner: model.ladder_figures(folder(options.run, "ladder", corner)) for corner in CORNERS}
        power_against_code(options.run, ladder_of, out / "pout_code.png")
        ladder(options.run, ladder_of, out / "ladder.png")
        power_across_band(options.run, figures_of, out / "pout_band.png")
        wake_up(options.run, out / "wakeup.png")
        am_pm(options.run, out / "am_pm.png")
        im3_against_spacing(options.run, options.two_tone, out / "im3_spacing.png")
    except (model.ModelError, measure.MeasureError) as error:
        raise SystemExit(f"plots: {error}") from None
    layout(out / "odira_core_layout.png")


if __name__ == "__main__":
    main()
