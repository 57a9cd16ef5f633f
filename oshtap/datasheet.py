"""Oshtap's datasheet, written from the last sign-off's tables and run folders, the model's run
and the recorded sweeps.

Run as `python3 -m oshtap.datasheet --signoff build/signoff/oshtap --run NAME ...` (make datasheet).
It stops with an error where a table, a run folder or a figure that the datasheet needs is missing.
"""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from . import plots, spiceraw, spread, sweep

CORNERS = {
    "tt": "tt, 1.80 V, 27 C",
    "ss": "ss, 1.62 V, -40 C, res and cap high",
    "ff": "ff, 1.98 V, 125 C, res and cap low",
}


class DatasheetError(Exception):
    pass


def read_config(path):
    """The rows and benches of a sign-off configuration, with its included files."""
    path = Path(path)
    config = tomllib.loads(path.read_text())
    rows, benches = [], {}
    if "include" in config:
        included = read_config(path.parent.parent / config["include"])
        rows += included["rows"]
        benches.update(included["benches"])
    rows += config.get("spec", [])
    benches.update({bench["name"]: bench for bench in config.get("bench", [])})
    return {"rows": rows, "benches": benches}


def read_values(path):
    """{row: [(where, value, unit)]} from the sign-off's values.csv."""
    values = defaultdict(list)
    try:
        with open(path, newline="") as table:
            for record in csv.DictReader(table):
                try:
                    values[record["row"]].append((record["where"], float(record["value"]), record["unit"]))
                except (KeyError, ValueError):
                    raise DatasheetError(f"{path}: unreadable record {record}") from None
    except OSError as error:
        raise DatasheetError(f"the sign-off's values are missing: {error}") from None
    return values


def read_status(path):
    """{about text: status} from the sign-off's table.md."""
    status = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"the sign-off's table is missing: {error}") from None
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: unreadable line '{line}'")
        status[cells[0]] = cells[7]
    return status


ANALOG_LEAVES = ("oshtap_bgr", "oshtap_clamp", "oshtap_filter", "oshtap_gain", "oshtap_ladder", "oshtap_buffer")


def source_of(folder, bench):
    """What a bench simulated: the model, the logic, or the whole circuit with its analog leaves
    extracted or on their schematics, read from the cells of one of its run folders."""
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed"
    runs = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"the sign-off holds no run of bench {bench}")
    cells = runs[0].read_text()
    drawn = [leaf for leaf in ANALOG_LEAVES if f"* {leaf}, extracted by Magic" in cells]
    if len(drawn) == len(ANALOG_LEAVES):
        return "extracted"
    if not drawn:
        return "schematic"
    return "extracted but " + ", ".join(leaf for leaf in ANALOG_LEAVES if leaf not in drawn)


def corner_of(where):
    return where.split()[0].rstrip(",")


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.3g}"
    return f"{value:.3g}"


def limit_text(row, scale=1.0):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min'] * scale:g}")
    if "max" in row:
        parts.append(f"at most {row['max'] * scale:g}")
    return " and ".join(parts)


def status_text(state):
    """The sign-off's verdict on a row, without its netlist label, which the Source column gives."""
    words = state.replace(" on the schematic", "").replace(" on the extraction", "")
    return words


def characteristics(config, values, status, folder, run):
    """One line a row: least, typical (the worst at tt) and greatest over every corner and condition."""
    lines = ["| Row | Parameter | Min | Typ | Max | Unit | Limit | Status | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in config["rows"]:
        about = row.get("about", row["name"])
        state = status.get(about)
        if state is None:
            raise DatasheetError(f"the sign-off's table has no line for row {row['name']}")
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        if not found:
            lines.append(f"| {row['name']} | {about} | | | | {row.get('unit', '')} | {limit_text(row)} | {status_text(state)} | |")
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if corner_of(where) == "tt"]
        worst_typical = ""
        if typical:
            worst_typical = number(max(typical) if "max" in row else min(typical))
        unit, scale = row.get("unit", ""), 1.0
        if row.get("statistic") == "sigma/mean":
            unit, scale = "% (sigma/mean)", 100.0
            numbers = [value * scale for value in numbers]
            worst_typical = number(float(worst_typical) * scale) if worst_typical else ""
        lines.append(f"| {row['name']} | {about} | {number(min(numbers))} | {worst_typical} | {number(max(numbers))} "
                     f"| {unit} | {limit_text(row, scale)} | {status_text(state)} | {source_of(folder, bench)}, {run} |")
    return "\n".join(lines)


def noise_section(folder, run):
    logs = sorted(Path(folder).glob("spec/noise/*/post.log"))
    if len(logs) != 1:
        raise DatasheetError(f"{folder} should hold one noise run, and holds {len(logs)} (make noise)")
    found = spread.figures(logs[0])
    lines = ["| Band | Held phase (worse) | Chopper running, estimate | Unit |", "|---|---|---|---|"]
    for label, band in (("0p1_10hz", "0.1 Hz to 10 Hz, rms"), ("10hz_100khz", "10 Hz to 100 kHz, rms")):
        lines.append(f"| {band} | {number(found[f'held_{label}_uv'])} | {number(found[f'chopped_{label}_uv'])} | uV |")
    lines.append(f"| density at 1 kHz | {number(found['held_1khz_nv'])} | {number(found['chopped_1khz_nv'])} | nV/rtHz |")
    corner, _, code = logs[0].parent.name.split("_")[:3]
    return "\n".join(lines) + f"\n\nRun `{run}`: {corner}, code {int(float(code))}, extracted core."


# what each fitted parameter of the model stands for, with its unit
MODEL_PARAMETERS = {
    "vbg_a": ("vbg in phase A at the fit's temperature and supply", "V"),
    "vbg_a_tc1": ("its first-order temperature coefficient", "V/K"),
    "vbg_a_tc2": ("its second-order temperature coefficient", "V/K2"),
    "vbg_a_supply": ("its supply coefficient", "V/V"),
    "vbg_b": ("vbg in phase B", "V"),
    "vbg_b_tc1": ("its first-order temperature coefficient", "V/K"),
    "vbg_b_tc2": ("its second-order temperature coefficient", "V/K2"),
    "vbg_b_supply": ("its supply coefficient", "V/V"),
    "filter_drop": ("drop across the filter at the fit's temperature", "V"),
    "filter_leak": ("junction leakage drop at the filter at 125 C", "V"),
    "gain": ("closed-loop gain of the gain stage", ""),
    "gain_offset": ("input offset of the gain stage", "V"),
    "tap_ratio0": ("ladder tap ratio at code 0 (8/24)", ""),
    "tap_ratio7": ("ladder tap ratio at code 7 (15/24)", ""),
    "buffer_offset": ("buffer offset at 0.75 V", "V"),
    "buffer_offset_input": ("change of the buffer offset with its input level", "V/V"),
    "buffer_rout": ("buffer output resistance", "ohm"),
    "idd": ("supply current", "A"),
    "idd_supply": ("supply current's supply coefficient", "A/V"),
}


def model_section(folder, run):
    logs = sorted(Path(folder).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise DatasheetError(f"{folder} should hold one run of the model bench, and holds {len(logs)}")
    found = spread.figures(logs[0])
    corner = logs[0].parent.name
    netlist = "core extracted" if sweep.core_extracted(logs[0].parent) else "core on its schematic"
    lines = [f"The Verilog-A model (OpenVAF) gives VREF as vbg(T, vdd) of the held phase, less the filter's drop, "
             f"times the gain stage's closed-loop gain with its offset, times the tap ratio of the code, plus the "
             f"buffer's offset, behind its output resistance. The model bench fits every parameter from block runs "
             f"at {corner} ({netlist}) and then runs the model beside the whole circuit at code 7 from -40 to "
             f"125 C. In run `{run}` the two differ by at most {found['vref_error_mv']:.3g} mV (limit 3 mV), and "
             f"the fit of vbg leaves {found['vbg_fit_residue_mv']:.3g} mV. A running clock is modelled as the mean "
             f"of the two held phases (instance parameter chopper_running = 1).", "",
             "| Parameter | Meaning | Value | Unit |", "|---|---|---|---|"]
    for name, (meaning, unit) in MODEL_PARAMETERS.items():
        if name not in found:
            raise DatasheetError(f"the model run printed no {name}")
        lines.append(f"| {name} | {meaning} | {found[name]:.6g} | {unit} |")
    return "\n".join(lines), logs[0].parent


def pending_section(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows.append(f"| {key} | {reason.strip()} |")
    if not rows:
        return "Nothing is open."
    return "| Item | Why it is open |\n|---|---|\n" + "\n".join(rows)


def records_section(folder):
    """The recorded long sweeps, each a generated Markdown file with its run named inside."""
    texts = [path.read_text().split("\n", 1)[1].strip() for path in sorted(Path(folder).glob("*.md"))]
    if not texts:
        raise DatasheetError(f"no recorded sweep in {folder}")
    return "\n\n".join(texts)


def schematics_section(folder, output):
    pictures = sorted(Path(folder).glob("*.png"))
    if not pictures:
        raise DatasheetError(f"no schematic picture in {folder} (make schematic-plots)")
    lines = []
    for picture in pictures:
        lines.append(f"![{picture.stem} schematic]({picture.relative_to(Path(output).parent).as_posix()})")
        lines.append("")
    return "\n".join(lines + ["The leaves' schematics, as xschem draws them."])


def write(arguments):
    folder = Path(arguments.signoff)
    config = read_config(arguments.config)
    values = read_values(folder / "spec" / "values.csv")
    status = read_status(folder / "spec" / "table.md")
    run = arguments.run
    figures = Path(arguments.plots)

    # plots from the sign-off's run folders
    made = {
        "psrr": plots.psrr_corners(folder / "spec" / "psrr", figures / "datasheet_psrr.png"),
        "startup": plots.startup(folder / "spec" / "startup", folder / "spec" / "startslow",
                                 figures / "datasheet_startup.png"),
        "mismatch": plots.mismatch(folder / "spec" / "mc", figures / "datasheet_mismatch.png"),
        "ripple": plots.ripple(folder / "spec" / "ripple", folder / "spec" / "values.csv",
                               figures / "datasheet_ripple.png"),
        "codestep": plots.codestep(folder / "spec" / "codestep", figures / "datasheet_codestep.png"),
    }
    model_text, model_run = model_section(folder, run)
    sweeps = sweep.run(model_run, Path(arguments.work) / "sweep")
    made["model"] = (sweep.plot(sweeps, figures / "datasheet_vref_temperature.png"),
                     f"run `{run}`, chopper running, the band spans 1.62 to 1.98 V")
    template = Path(arguments.template).read_text()
    text = template.format(
        run=run,
        characteristics=characteristics(config, values, status, folder, run),
        model=model_text,
        noise=noise_section(arguments.noise, arguments.noise_run),
        records=records_section(arguments.records),
        pending=pending_section(arguments.pending),
        schematics=schematics_section(arguments.schematics, arguments.output),
        **{f"{name}_plot": Path(path).relative_to(Path(arguments.output).parent).as_posix()
           for name, (path, _) in made.items()},
        **{f"{name}_where": where for name, (_, where) in made.items()},
    )
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m oshtap.datasheet")
    parser.add_argument("--config", default="signoff/oshtap.toml")
    parser.add_argument("--signoff", default="build/signoff/oshtap")
    parser.add_argument("--run", required=True, help="name of the sign-off run")
    parser.add_argument("--work", default="build/datasheet", help="folder for the datasheet's own model runs")
    parser.add_argument("--noise", default="build/noise", help="run folder of make noise")
    parser.add_argument("--noise-run", required=True)
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--schematics", default="doc/plots/schematics")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--output", default="doc/datasheet.md")
    arguments = parser.parse_args(argv[1:])
    try:
        write(arguments)
    except (DatasheetError, spread.SpreadError, plots.PlotError, sweep.SweepError, spiceraw.RawError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
