"""Fit of the Oshtap Verilog-A model from block runs, and its check against the whole chip."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import guard, spiceraw

ROOT = Path(__file__).resolve().parent.parent
CHIP = "xchip.xcore."
SUPPLY_RANGE = (1.62, 1.98)
TEMPERATURE_SWEEP = "dc temp 125 -40 -16.5"
KELVIN = 273.15

# the gain stage is fed at two levels near vbg, the buffer at the ends of the tap range
GAIN_INPUTS = (1.0, 0.98)
BUFFER_INPUTS = (0.75, 0.40)
LOAD_CURRENT = 5e-6

# junction leakage at vbgf grows about e-fold every 13 K
FILTER_LEAK_TEMPERATURE = 398.15
FILTER_LEAK_SCALE = 13.0

LOG_ERRORS = re.compile(r"error|aborted|singular matrix|timestep too small|cannot|no such", re.IGNORECASE)


class ModelError(Exception):
    pass


# Fits

def fit_linear(basis, values):
    """Least-squares coefficients of the columns of basis, which must be independent."""
    basis = np.atleast_2d(np.asarray(basis, dtype=float))
    values = np.asarray(values, dtype=float)
    if basis.ndim != 2 or values.ndim != 1 or basis.shape[0] != len(values):
        raise ModelError("a fit needs one value for every row of its basis")
    if basis.shape[0] < basis.shape[1]:
        raise ModelError(f"a fit of {basis.shape[1]} coefficients needs at least as many points, not {basis.shape[0]}")
    if not (np.all(np.isfinite(basis)) and np.all(np.isfinite(values))):
        raise ModelError("a fit was given a value that is not finite")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise ModelError("the fit's basis is degenerate, so its coefficients are not defined")
    return coefficients


def fit_polynomial(x, y, degree):
    """Coefficients of y in powers of x, the constant first."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ModelError("a polynomial fit needs a vector of abscissae")
    return fit_linear(np.vander(x, degree + 1, increasing=True), y)


def largest_error(model, reference):
    """Largest |model - reference| over points taken in the same order."""
    model, reference = np.asarray(model, dtype=float), np.asarray(reference, dtype=float)
    if model.ndim != 1 or model.shape != reference.shape or not len(model):
        raise ModelError("model and reference must be vectors of the same points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise ModelError("model or reference holds a value that is not finite")
    return float(np.max(np.abs(model - reference)))


def held_mean(phase_a, phase_b):
    return (np.asarray(phase_a) + np.asarray(phase_b)) / 2


def second_supply(vdd):
    """The end of the supply range that lies farther from the corner's own supply, the low one on a tie."""
    low, high = SUPPLY_RANGE
    return high if vdd - low < high - vdd else low


# Runs

def check_log(path, returncode):
    """Raise ModelError where ngspice exited badly, left no log, or logged an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    errors = [line.strip() for line in path.read_text(errors="replace").splitlines() if LOG_ERRORS.search(line)]
    if returncode != 0 or errors:
        raise ModelError(f"ngspice failed (exit {returncode}, log {path.name}): " + "; ".join(errors[:3]))


class Bench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"]) + KELVIN
        except (KeyError, ValueError) as error:
            raise ModelError(f"the run's folder, header, netlist, vdd or temperature is not set: {error}") from None
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise ModelError(f"{path} is missing")
        self.lines = []
        self.parameters = {}
        self.constants = {"filter_leak_temperature": FILTER_LEAK_TEMPERATURE, "filter_leak_scale": FILTER_LEAK_SCALE}

    def simulate(self, name, title, includes, control, circuit=()):
        """Write NAME.sp, run ngspice on it in the run folder, and fail on any sign of an error."""
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in includes]
        lines += list(circuit)
        lines += [".control", "set filetype=ascii", "set num_threads=1", *control, ".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment)
        check_log(log, result.returncode)

    def plot(self, name):
        return spiceraw.read(self.folder / name)[0]

    def figure(self, name, value):
        if not np.isfinite(value):
            raise ModelError(f"{name} is not a finite number")
        self.lines.append(f"{name} = {value:.8g}")

    def parameter(self, name, value):
        self.parameters[name] = float(value)
        self.figure(name, value)


def sweep_control(runs):
    """Control lines that set each run's parameters, reset and sweep temperature into its raw file."""
    lines = []
    for raw, changes in runs:
        lines += [f"alterparam {name}={value}" for name, value in changes.items()]
        lines += ["reset", TEMPERATURE_SWEEP, f"write {raw}"]
    return lines


def temperatures(plot):
    return plot["temp-sweep"] + KELVIN


def same_temperatures(*plots):
    first = plots[0]["temp-sweep"]
    for plot in plots[1:]:
        if len(plot["temp-sweep"]) != len(first) or np.any(plot["temp-sweep"] != first):
            raise ModelError(f"'{plot.name}' was swept over other temperatures than '{plots[0].name}'")
    return first


# Blocks

def fit_core(bench):
    supplies = (bench.vdd, second_supply(bench.vdd))
    runs = [(f"core_{phase}_{index}.raw", {"phase": number, "supply": supply})
            for index, supply in enumerate(supplies) for number, phase in enumerate("ab")]
    bench.simulate("core", "Oshtap model fit: core and clamp in each held phase at two supplies",
                   [ROOT / "benches/model_core.sp"], sweep_control(runs))

    plots = {}
    for raw, changes in runs:
        plot = bench.plot(raw)
        guard.check(plot, changes["supply"], "")
        plots[raw] = plot
    same_temperatures(*plots.values())

    temperature_fit = bench.parameters["temperature_fit"]
    residue = 0.0
    for phase in "ab":
        sweeps = [(plots[f"core_{phase}_{index}.raw"], supply) for index, supply in enumerate(supplies)]
        delta_t = np.concatenate([temperatures(plot) - temperature_fit for plot, _ in sweeps])
        delta_v = np.concatenate([np.full(len(plot["temp-sweep"]), supply - bench.vdd) for plot, supply in sweeps])
        vbg = np.concatenate([plot["v(vbg)"] for plot, _ in sweeps])
        basis = np.column_stack([np.ones_like(delta_t), delta_t, delta_t ** 2, delta_v])
        coefficients = fit_linear(basis, vbg)
        for suffix, value in zip(("", "_tc1", "_tc2", "_supply"), coefficients):
            bench.parameter(f"vbg_{phase}{suffix}", value)
        residue = max(residue, largest_error(basis @ coefficients, vbg))
    bench.figure("vbg_fit_residue_mv", residue * 1e3)

    # filter leakage, held-phase mean at the corner's supply
    first_a, first_b = plots["core_a_0.raw"], plots["core_b_0.raw"]
    drop = held_mean(first_a["v(vbg)"] - first_a["v(vbgf)"], first_b["v(vbg)"] - first_b["v(vbgf)"])
    leak = np.exp((temperatures(first_a) - FILTER_LEAK_TEMPERATURE) / FILTER_LEAK_SCALE)
    offset, amplitude = fit_linear(np.column_stack([np.ones_like(leak), leak]), drop)
    bench.parameter("filter_drop", offset)
    bench.parameter("filter_leak", amplitude)

    # supply current's slope; its level comes from the amplifiers' run, where the core carries its loads
    slopes = []
    for phase in "ab":
        low, high = (-plots[f"core_{phase}_{index}.raw"]["i(vsupply)"] for index in range(2))
        slopes.append((high - low) / (supplies[1] - supplies[0]))
    bench.parameter("idd_supply", float(np.mean(slopes)))


def fit_amplifiers(bench):
    levels = [{"gain_input": gain_input, "buffer_input": buffer_input, "load": 0}
              for gain_input, buffer_input in zip(GAIN_INPUTS, BUFFER_INPUTS)]
    runs = [(f"amplifiers_{index}.raw", changes) for index, changes in enumerate(levels)]
    control = sweep_control(runs)
    for index, load in enumerate((0, LOAD_CURRENT)):
        control += [f"alterparam gain_input={GAIN_INPUTS[0]}", f"alterparam buffer_input={BUFFER_INPUTS[0]}",
                    f"alterparam load={load}", "reset", "op", f"write load_{index}.raw"]
    bench.simulate("amplifiers", "Oshtap model fit: gain stage with its ladder, and buffer, in phase A",
                   [ROOT / "benches/model_amplifiers.sp"], control)

    high, low = (bench.plot(raw) for raw, _ in runs)
    loads = [bench.plot(f"load_{index}.raw") for index in range(2)]
    for plot in (high, low, *loads):
        guard.check(plot, bench.vdd, "")
    same_temperatures(high, low)
    delta_t = temperatures(high) - bench.parameters["temperature_fit"]

    # gain stage: vr12 = gain (1 + tc dT) (vin + offset)
    gain = (high["v(vr12)"] - low["v(vr12)"]) / (GAIN_INPUTS[0] - GAIN_INPUTS[1])
    gain_fit = fit_polynomial(delta_t, gain, 1)
    bench.parameter("gain", gain_fit[0])
    bench.parameter("gain_tc1", gain_fit[1])
    offset = high["v(vr12)"] / np.polyval(gain_fit[::-1], delta_t) - GAIN_INPUTS[0]
    for suffix, value in zip(("", "_tc1", "_tc2"), fit_polynomial(delta_t, offset, 2)):
        bench.parameter(f"gain_offset{suffix}", value)

    # buffer: offset at the code-7 level, its slope with the input, and the output resistance
    offset_high = high["v(vref)"] - BUFFER_INPUTS[0]
    offset_low = low["v(vref)"] - BUFFER_INPUTS[1]
    for suffix, value in zip(("", "_tc1", "_tc2"), fit_polynomial(delta_t, offset_high, 2)):
        bench.parameter(f"buffer_offset{suffix}", value)
    bench.parameter("buffer_offset_input", float(np.mean((offset_high - offset_low) / (BUFFER_INPUTS[0] - BUFFER_INPUTS[1]))))
    bench.parameter("buffer_input_fit", BUFFER_INPUTS[0])
    rout = (float(loads[0]["v(vref)"][0]) - float(loads[1]["v(vref)"][0])) / LOAD_CURRENT
    if rout <= 0:
        raise ModelError(f"the buffer's output resistance comes out at {rout:.4g} ohm")
    bench.parameter("buffer_rout", rout)

    # supply current of the whole IP but its logic, whose static current is leakage
    for suffix, value in zip(("", "_tc1", "_tc2"), fit_polynomial(delta_t, -high["i(vsupply)"], 2)):
        bench.parameter(f"idd{suffix}", value)


def fit_ladder(bench):
    top_level = 1.2
    runs = [(f"ladder_{code}.raw", {"code": code}) for code in range(8)]
    bench.simulate("ladder", "Oshtap model fit: ladder with a source at its top, every code",
                   [ROOT / "benches/pins.sp", ROOT / "benches/model_ladder.sp"], sweep_control(runs))
    spread = 0.0
    for code in range(8):
        plot = bench.plot(f"ladder_{code}.raw")
        guard.check_nodes(plot, bench.vdd)
        ratio = plot["v(vtapf)"] / top_level
        bench.parameter(f"tap_ratio{code}", float(np.mean(ratio)))
        spread = max(spread, float(np.ptp(ratio)))
    bench.figure("tap_ratio_spread_ppm", spread * 1e6)


# Model against the chip

def compile_model(bench):
    output = bench.folder / "oshtap.osdi"
    log = bench.folder / "openvaf.log"
    with log.open("w") as stream:
        result = subprocess.run(["openvaf", str(ROOT / "model/oshtap.va"), "-o", str(output)],
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"openvaf failed (exit {result.returncode}), see {log}")
    return output


def instance_line(parameters):
    words = [f"{name}={value:.10g}" for name, value in parameters.items()]
    lines, line = [], "nchip vdd 0 code0 code1 code2 clk rst_n vref oshtap_model"
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def compare(bench, osdi):
    phases = [(f"{{}}_{phase}.raw", {"phase": number}) for number, phase in enumerate("ab")]

    pins = [ROOT / "benches/pins.sp", ROOT / "benches/model_chip.sp"]
    bench.simulate("model", "Oshtap model at code 7 in each held phase", pins,
                   [f"pre_osdi {osdi}"] + sweep_control([(raw.format("model"), changes) for raw, changes in phases]),
                   [".model oshtap_model oshtap", *instance_line({**bench.constants, **bench.parameters})])
    bench.simulate("chip", "Oshtap whole chip at code 7 in each held phase",
                   [ROOT / "spice/oshtap.spice", *pins, ROOT / "benches/nodesets.sp"],
                   sweep_control([(raw.format("chip"), changes) for raw, changes in phases]),
                   ["xchip vdd 0 code0 code1 code2 clk hold rst_n en vref oshtap"])

    chip = [bench.plot(f"chip_{phase}.raw") for phase in "ab"]
    model = [bench.plot(f"model_{phase}.raw") for phase in "ab"]
    for plot in chip:
        guard.check(plot, bench.vdd, CHIP)
    same_temperatures(*chip, *model)
    chip_vref = held_mean(*(plot["v(vref)"] for plot in chip))
    model_vref = held_mean(*(plot["v(vref)"] for plot in model))
    bench.figure("vref_error_mv", largest_error(model_vref, chip_vref) * 1e3)
    bench.figure("vref_chip_min", chip_vref.min())
    bench.figure("vref_chip_max", chip_vref.max())
    chip_split = chip[0]["v(vref)"] - chip[1]["v(vref)"]
    model_split = model[0]["v(vref)"] - model[1]["v(vref)"]
    bench.figure("split_error_mv", largest_error(model_split, chip_split) * 1e3)


def run(bench):
    bench.parameter("temperature_fit", bench.temperature)
    bench.parameter("supply_fit", bench.vdd)
    fit_core(bench)
    fit_amplifiers(bench)
    fit_ladder(bench)
    compare(bench, compile_model(bench))


def main(environment=os.environ):
    try:
        bench = Bench(environment)
        run(bench)
    except (ModelError, guard.GuardError, spiceraw.RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(bench.lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
