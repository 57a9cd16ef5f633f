"""Plots of the Oshtap datasheet, from the raw files that a bench run left."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spiceraw, spread

# the chopper's period, two periods of the 500 kHz clock
CHOP_PERIOD = 4e-6


class PlotError(Exception):
    pass


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    figure.clf()
    return output


def _runs(folder, pattern):
    runs = sorted(Path(folder).glob(pattern))
    if not runs:
        raise PlotError(f"{folder} holds no run folder {pattern}")
    return runs


def psrr_corners(folder, output):
    """Rejection at VREF in both held phases at every corner of the sign-off's psrr rows."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.8), dpi=100)
    corners = []
    for colour, run in enumerate(_runs(folder, "*_code_7")):
        corner = run.name.split("_")[0]
        corners.append(corner)
        for phase, style in (("a", "-"), ("b", ":")):
            sweep, = spiceraw.read(run / f"ac_{phase}.raw")
            frequency = np.real(sweep["frequency"])
            rejection = -20 * np.log10(np.abs(sweep["v(vref)"] / sweep["v(vdd)"]))
            axes.semilogx(frequency, rejection, style, color=f"C{colour}", label=f"{corner}, phase {phase.upper()}")
    axes.axhline(45, color="grey", linewidth=0.8)
    axes.axhline(20, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR at VREF (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    return _save(figure, output), f"code 7, at {', '.join(corners)}, both held phases"


def startup(fast_folder, slow_folder, output):
    """VREF after the 10 us ramp at both temperature ends, and after the 1 ms ramp, at typical."""
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for run in _runs(fast_folder, "tt_code_7_temp_*"):
        wave, = spiceraw.read(run / "startup.raw")
        left.plot(np.real(wave["time"]) * 1e6, wave["v(vref)"], label=run.name.rsplit("_", 1)[1] + " C")
    left.set_title("10 us supply ramp", fontsize=9)
    run = _runs(slow_folder, "tt_code_7")[0]
    wave, = spiceraw.read(run / "startslow.raw")
    right.plot(np.real(wave["time"]) * 1e3, wave["v(vref)"])
    right.set_title("1 ms supply ramp, 27 C", fontsize=9)
    left.set_xlabel("time (us)")
    right.set_xlabel("time (ms)")
    left.set_ylabel("VREF (V)")
    left.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    return _save(figure, output), "tt, code 7"


def codestep(folder, output):
    """VREF around the step from code 0 to 7 and the step back, at typical."""
    run = _runs(folder, "tt")[0]
    wave, = spiceraw.read(run / "codestep.raw")
    time = np.real(wave["time"])
    vref = np.real(wave["v(vref)"])
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for side, start, title in ((axes[0], 80.8e-6, "code 0 to 7"), (axes[1], 98.8e-6, "code 7 to 0")):
        window = (time >= start - 1e-6) & (time <= start + 6e-6)
        side.plot((time[window] - start) * 1e6, vref[window])
        side.set_title(title, fontsize=9)
        side.set_xlabel("time from the change (us)")
        side.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VREF (V)")
    return _save(figure, output), "tt"


def mismatch(folder, output):
    """Histogram of VREF at codes 0 and 7 over the sign-off's mismatch samples."""
    runs = spread.samples(folder)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    for plot, name, ideal in ((axes[0], "vref_code0", 0.40), (axes[1], "vref_code7", 0.75)):
        values = np.array([found[name] for found in runs.values()])
        plot.hist((values / ideal - 1) * 100, bins=10)
        plot.set_xlabel(f"VREF error at code {name[-1]} (%)")
        plot.set_ylabel("samples")
        plot.grid(True, linewidth=0.3)
    return _save(figure, output), f"tt, seeds 1 to {len(runs)}"


def ripple(folder, values_path, output):
    """VREF over the ripple window of the sample with the largest ripple."""
    with open(values_path, newline="") as table:
        found = [(record["where"], float(record["value"])) for record in csv.DictReader(table) if record["row"] == "ripple"]
    if not found:
        raise PlotError(f"{values_path} holds no ripple figure")
    worst = max(found, key=lambda item: item[1])
    corner, code, _, seed = worst[0].split()
    run = Path(folder) / f"{corner}_code_{code.split('=')[1]}_sample_{seed}"
    wave, = spiceraw.read(run / "ripple.raw")
    time, residue = measure.settled_residue(np.real(wave["time"]), np.real(wave["v(vref)"]), CHOP_PERIOD,
                                            periods=5, earliest=11e-6)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.0), dpi=100)
    axes.plot(time * 1e6, residue * 1e3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF less its settling (mV)")
    axes.grid(True, linewidth=0.3)
    return _save(figure, output), f"{corner}, code 7, seed {seed}, {worst[1]:.3g} mV peak to peak"


def _run_folder(folder):
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if len(folders) != 1:
        raise spiceraw.RawError(f"{folder} should hold one run, and holds {len(folders)}")
    return folders[0]


def psrr(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # the bench's own point; its low-supply rows add runs at both temperature ends beside it
    runs = [path for path in Path(folder).iterdir() if path.is_dir() and re.fullmatch(r"[a-z_]+_code_[0-9.]+", path.name)]
    if len(runs) != 1:
        raise spiceraw.RawError(f"{folder} should hold one run at the corner's own supply and temperature, "
                                f"and holds {len(runs)}")
    run = runs[0]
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
