"""Plots of the Oshtap datasheet, from the raw files that a bench run left."""

import sys
from pathlib import Path

import numpy as np

from . import spiceraw


def _run_folder(folder):
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if len(folders) != 1:
        raise spiceraw.RawError(f"{folder} should hold one run, and holds {len(folders)}")
    return folders[0]


def psrr(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    run = _run_folder(folder)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for phase, style in (("a", "-"), ("b", "--")):
        sweep, = spiceraw.read(run / f"ac_{phase}.raw")
        frequency = sweep["frequency"]
        rejection = -20 * np.log10(np.abs(sweep["v(vref)"] / sweep["v(vdd)"]))
        axes.semilogx(frequency, rejection, style, label=f"phase {phase.upper()} held")
    axes.axhline(45, color="grey", linewidth=0.8)
    axes.axhline(20, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR at VREF (dB)")
    axes.set_title(f"Oshtap PSRR, schematic, {run.name.replace('_', ' ')}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def model(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    run = _run_folder(folder)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for source, colour in (("chip", "tab:blue"), ("model", "tab:orange")):
        label = "transistors" if source == "chip" else "model"
        sweeps = [spiceraw.read(run / f"{source}_{phase}.raw")[0] for phase in "ab"]
        temperature = sweeps[0]["temp-sweep"]
        for sweep, phase, style in zip(sweeps, "AB", (":", "--")):
            axes.plot(temperature, sweep["v(vref)"] * 1e3, style, color=colour, linewidth=1,
                      label=f"{label}, phase {phase} held")
        mean = (sweeps[0]["v(vref)"] + sweeps[1]["v(vref)"]) / 2
        axes.plot(temperature, mean * 1e3, "-", color=colour, marker="o" if source == "chip" else None,
                  markersize=3, label=f"{label}, mean")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF at code 7 (mV)")
    axes.set_title(f"Oshtap model against transistors, extracted core, {run.name}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


PLOTS = {"psrr": psrr, "model": model}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: python3 -m oshtap.plots {{{'|'.join(PLOTS)}}} RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except (spiceraw.RawError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
