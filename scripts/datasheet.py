#!/usr/bin/env python3
"""Writes the datasheet of tia3 and its plots from a signoff run of signoff/tia.toml."""
import argparse
import difflib
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spec_values  # noqa: E402

CELL = "tia3"
WHERE = re.compile(r"^(?P<corner>\w+)(?: idc=(?P<idc>\S+))?(?: sample (?P<sample>\d+))?(?:, sigma of (?P<sigma>\d+) samples)?$")
SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

PORTS = {
    "in": ("input", "photocurrent input from the photodiode, held near the inverters' trip point"),
    "out": ("output", "output voltage, falling by the transimpedance times the input current"),
    "vdd": ("supply", "positive supply"),
    "vss": ("ground", "ground"),
}

# plots, each from one file that a bench writes into every run folder
CURVES = {
    "ac_z": ("ac", "ac_z"),
    "noise": ("noise", "noise_density"),
    "thd": ("compress", "compress_thd"),
    "step": ("step", "step_out"),
}

# Fixed salt, no dates and one shipped font, so two runs on the same figures give the same bytes.
STYLE = {
    "svg.hashsalt": "ocaline-sizer",
    "svg.fonttype": "path",
    "font.family": "DejaVu Sans",
    "font.size": 9,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "lines.linewidth": 1.2,
    "path.simplify": True,
}
SVG_METADATA = {"Date": None, "Creator": None}
NUMBER_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}
CORNER_COLORS = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2"]


DatasheetError = spec_values.SpecError
to_number = spec_values.to_number
NUMBER = spec_values.NUMBER
write = spec_values.write


# configuration

load_config = spec_values.load_config


def block_rows(rows, source):
    chosen = [row for row in rows if row.get("cell") == CELL]
    if not chosen:
        raise DatasheetError(f"{source}: no row of {CELL}")
    for row in chosen:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{source}: row {row['name']} has no limit")
    return chosen


# figures


def read_values(path, rows):
    """{row: [(where, value), ...]} in the file's order, for every row asked for."""
    found = {row["name"]: [] for row in rows}
    for _, row, place, value in spec_values.value_lines(path, rows):
        found[row["name"]].append((place, value))

    for name, entries in found.items():
        if not entries:
            raise DatasheetError(f"{path}: no figure of row {name}")
    return found


def margin(row, value):
    """(distance inside the nearer limit in the row's unit, negative outside it, and that limit)."""
    sides = []
    if "min" in row:
        sides.append((value - row["min"], row["min"]))
    if "max" in row:
        sides.append((row["max"] - value, row["max"]))
    return min(sides, key=lambda side: side[0])


def margin_percent(distance, limit):
    if limit == 0:
        return None
    return 100 * distance / abs(limit)


def worst(row, entries):
    """The entry nearest to its row's limit or farthest past it, the first of equals."""
    return min(entries, key=lambda entry: margin(row, entry[1])[0])


def parse_where(place, source):
    if place.startswith("the bounding box of "):
        return {"corner": "", "idc": None, "sample": None, "sigma": None, "layout": True}
    match = WHERE.match(place)
    if not match:
        raise DatasheetError(f"{source}: where {place!r} is not a corner, photocurrent and sample")
    return {**match.groupdict(), "layout": False}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise DatasheetError(f"photocurrent {text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2) or "", 1)


def summarize(rows, values, source):
    """One line of the specification table a row."""
    lines = []
    for row in rows:
        place, value = worst(row, values[row["name"]])
        distance, limit = margin(row, value)
        where = parse_where(place, source)
        lines.append({"row": row, "value": value, "where": where, "place": place, "margin": distance,
                      "percent": margin_percent(distance, limit), "met": distance >= 0,
                      "count": len(values[row["name"]])})
    return lines


# signoff's own table and report

def read_table(path):
    """{about: (worst, where, status)} from signoff's spec/table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst | Unit | Where |"):
        raise DatasheetError(f"{path}: the first line is not signoff's header of the spec table")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, not 8")
        about, _, value, _, where, _, _, status = cells
        table[about] = (to_number(value, f"{path}:{number}"), where, status)
    return table


def check_table(lines, table, source):
    """Holds our worst figure, its place and verdict to signoff's, which prints five digits."""
    for line in lines:
        row = line["row"]
        about = row.get("about", row["name"])
        if about not in table:
            raise DatasheetError(f"{source}: no line for row {row['name']} ({about!r})")
        value, where, status = table[about]
        if not math.isclose(value, line["value"], rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"{source}: row {row['name']} is worst at {value:g}, but values.csv gives "
                                 f"{line['value']:g}")
        if where != line["place"]:
            raise DatasheetError(f"{source}: row {row['name']} is worst at {where!r}, but values.csv gives "
                                 f"{line['place']!r}")
        if status.split()[0] != ("met" if line["met"] else "missed"):
            raise DatasheetError(f"{source}: row {row['name']} is {status!r}, but its worst figure is "
                                 f"{'inside' if line['met'] else 'past'} the limit")


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    version = report.get("version")
    verdict = report.get("verdict")
    if not isinstance(version, str) or not version:
        raise DatasheetError(f"{path}: no signoff version")
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: no verdict")
    return report


def read_loads(path):
    """csource and cload in farad from the netlister's parameter file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    found = dict(re.findall(rf"\b(\w+)=({NUMBER})", " ".join(re.findall(r"^\.param\s+(.*)$", text, re.MULTILINE))))
    loads = {}
    for name in ("csource", "cload"):
        if name not in found:
            raise DatasheetError(f"{path}: no .param {name}")
        loads[name] = to_number(found[name], f"{path}: {name}")
    return loads


def read_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} .subckt lines of {cell}, not one")
    ports = [word for word in found[0].split() if "=" not in word]
    for port in ports:
        if port not in PORTS:
            raise DatasheetError(f"{path}: port {port} of {cell} has no description")
    return ports


# curves

def read_curve(path, columns=2):
    """The columns of an ngspice wrdata file as lists of floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    data = [[] for _ in range(columns)]
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns, not {columns}")
        for column, field in zip(data, fields):
            column.append(to_number(field, f"{path}:{number}"))
    if len(data[0]) < 2:
        raise DatasheetError(f"{path}: {len(data[0])} points, too few for a curve")
    return data


def run_folder(run, bench, corner, idc=None):
    name = corner if idc is None else f"{corner}_idc_{idc}"
    return Path(run, "spec", bench, name)


def read_curves(run, corners):
    curves = {}
    for key, (bench, name) in CURVES.items():
        idc = "0" if bench in ("ac", "step") else None
        curves[key] = {corner["name"]: read_curve(run_folder(run, bench, corner["name"], idc) / name)
                       for corner in corners}
    return curves


def corner_label(corner):
    return f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"


def save(figure, path):
    figure.savefig(path, format="svg", metadata=SVG_METADATA)
    plt.close(figure)


def plot_transimpedance(curves, corners, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for color, corner in zip(CORNER_COLORS, corners):
        frequency, magnitude = curves[corner["name"]]
        axes.semilogx(frequency, [value / 1e3 for value in magnitude], color=color, label=corner_label(corner))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z| (kOhm)")
    axes.set_title("tia3 transimpedance, no photocurrent")
    axes.legend(loc="lower left")
    figure.tight_layout()
    save(figure, path)


def plot_noise(curves, corners, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for color, corner in zip(CORNER_COLORS, corners):
        frequency, density = curves[corner["name"]]
        axes.loglog(frequency, [value * 1e12 for value in density], color=color, label=corner_label(corner))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.set_title("tia3 input-referred noise current density")
    axes.legend(loc="upper left")
    figure.tight_layout()
    save(figure, path)


def plot_thd(curves, corners, limit, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for color, corner in zip(CORNER_COLORS, corners):
        amplitude, thd = sorted_pairs(*curves[corner["name"]])
        axes.loglog([value * 1e6 for value in amplitude], thd, marker="o", markersize=3, color=color,
                    label=corner_label(corner))
    if limit is not None:
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8, label=f"thd row, {limit:g} % at 10 uA")
        axes.axvline(10, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input amplitude at 10 MHz (uA peak to peak)")
    axes.set_ylabel("THD (%)")
    axes.set_title("tia3 harmonic distortion, harmonics 2 to 10, no photocurrent")
    axes.legend(loc="upper left")
    figure.tight_layout()
    save(figure, path)


def sorted_pairs(first, second):
    pairs = sorted(zip(first, second))
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def plot_step(curves, corners, path):
    figure, (whole, step) = plt.subplots(1, 2, figsize=(7.2, 3.6))
    for color, corner in zip(CORNER_COLORS, corners):
        time, output = curves[corner["name"]]
        whole.plot([value * 1e6 for value in time], output, color=color, label=corner_label(corner))
        window = [(t * 1e6, v * 1e3) for t, v in zip(time, output) if 0.95e-6 <= t <= 1.3e-6]
        step.plot([point[0] for point in window], [point[1] for point in window], color=color)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("out (V)")
    whole.set_title("start-up, supply ramp of 100 ns")
    whole.legend(loc="lower right", fontsize=7)
    step.set_xlabel("time (us)")
    step.set_ylabel("out (mV)")
    step.set_title("0.5 uA step at 1 us")
    figure.tight_layout()
    save(figure, path)


def draw_plots(curves, corners, rows, out):
    thd_limit = next((row.get("max") for row in rows if row["figure"] == "thd.thd_pct"), None)
    names = {key: f"{CELL}_{key}.svg" for key in CURVES}
    with matplotlib.rc_context(STYLE):
        plot_transimpedance(curves["ac_z"], corners, out / names["ac_z"])
        plot_noise(curves["noise"], corners, out / names["noise"])
        plot_thd(curves["thd"], corners, thd_limit, out / names["thd"])
        plot_step(curves["step"], corners, out / names["step"])
    return names


# document

def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return f"{row['statistic']} {text}" if "statistic" in row else text


def place_text(line):
    where = line["where"]
    if where["layout"]:
        return "layout", "not applied"
    corner = where["corner"]
    if where["sample"]:
        corner += f", sample {where['sample']}"
    if where["sigma"]:
        corner += f", {where['sigma']} samples"
    if where["idc"] is None:
        return corner, "not applied"
    current = spice_number(where["idc"])
    return corner, "0" if current == 0 else f"{current * 1e6:g} uA"


def margin_text(line):
    unit = line["row"].get("unit", "")
    text = f"{line['margin']:+.4g} {unit}".rstrip()
    if line["percent"] is not None:
        text += f" ({line['percent']:+.1f} %)"
    return text


def spec_table(lines):
    table = ["| Row | Condition | Limit | Worst | Corner | Photocurrent | Margin | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        row = line["row"]
        name = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
        verdict = "met" if line["met"] else "missed"
        corner, current = place_text(line)
        unit = f" {row['unit']}" if row.get("unit") else ""
        about = row.get("about", "").replace("|", "\\|")
        table.append(f"| {name} | {about} | {limit_text(row)} | {number(line['value'])}{unit} | {corner} | {current} "
                     f"| {margin_text(line)} | {verdict} |")
    return table


def corner_table(corners):
    table = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        parasitics = f"{corner['res']} R, {corner['cap']} C" if "res" in corner else "typical"
        table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {parasitics} |")
    return table


def area_text(lines, report):
    area = next((line for line in lines if line["row"]["figure"] == f"{CELL}.area_um2"), None)
    if area is None:
        raise DatasheetError(f"no row holds {CELL}.area_um2")
    figures = report.get("figures", {}) if isinstance(report.get("figures"), dict) else {}
    width, height = figures.get(f"{CELL}.width_um"), figures.get(f"{CELL}.height_um")
    text = f"The drawn block is {number(area['value'])} um2"
    if isinstance(width, (int, float)) and isinstance(height, (int, float)):
        text += f", {width:.4g} by {height:.4g} um"
    limit = area["row"].get("max")
    return text + f", against a stretch row of at most {limit:g} um2." if limit is not None else text + "."


def run_line(facts):
    return (f"_Generated by scripts/datasheet.py from `make datasheet`, from the run `{facts['command']}` of "
            f"`make signoff` at commit {facts['commit']}, {facts['version']}._")


def render(facts, ports, loads, corners, lines, report, plots):
    supplies = sorted({corner["vdd"] for corner in corners})
    temperatures = sorted({corner["temp"] for corner in corners})
    missed = [line["row"]["name"] for line in lines if not line["met"]]
    binding_missed = [line["row"]["name"] for line in lines if not line["met"] and not line["row"].get("stretch")]
    count = NUMBER_WORDS.get(len(corners), str(len(corners)))
    if binding_missed:
        summary = f"The binding rows {', '.join(binding_missed)} are missed in this run."
        at_corners = f"Some binding rows are missed at the {count} corners below."
    else:
        summary = "Every binding row is met in this run."
        at_corners = f"Every binding row is met at the {count} corners below."
    stretch_missed = [name for name in missed if name not in binding_missed]
    if len(stretch_missed) == 1:
        summary += f" The stretch row {stretch_missed[0]} is missed."
    elif stretch_missed:
        summary += f" The stretch rows {', '.join(stretch_missed[:-1])} and {stretch_missed[-1]} are missed."

    text = [
        run_line(facts),
        "",
        f"# {CELL}",
        "",
        f"{CELL} is a shunt-feedback transimpedance amplifier for a SKY130 photodiode. Three self-biased CMOS "
        "inverters stand in a chain, and a polysilicon R_F with a MIM C_F closes the loop from `out` back to `in`, "
        "so the input sits near the inverters' trip point and a photocurrent into `in` pulls `out` down by the "
        "transimpedance times the current. It needs no bias current or reference of its own.",
        "",
        "## Ports",
        "",
        "| Port | Kind | Function |",
        "|---|---|---|",
        *[f"| `{port}` | {PORTS[port][0]} | {PORTS[port][1]} |" for port in ports],
        "",
        f"The port order is that of the schematic's `.subckt {CELL}` line.",
        "",
        "## Supply and corners",
        "",
        f"The block runs from {supplies[0]:g} V to {supplies[-1]:g} V on `vdd` against `vss`, with the junction from "
        f"{temperatures[0]:g} C to {temperatures[-1]:g} C. {at_corners} The rows are judged on the extracted "
        f"netlist with its wiring, with {loads['csource'] * 1e15:g} fF of photodiode on `in` and "
        f"{loads['cload'] * 1e15:g} fF of load on `out`. Elsewhere in this range the block fails rows. Cold and "
        "low supply take the bandwidth, transimpedance, peaking and THD past their limits (at slow_cold, "
        "typical_cold and fast_high_rc, and at ss with high R and C at 27 C, among others). These misses are "
        "listed in `signoff/pending`.",
        "",
        *corner_table(corners),
        "",
        "## Specification",
        "",
        "The worst figure of a row is the one nearest to its limit, or farthest past it, over every corner, "
        "photocurrent and mismatch sample that the row names. The margin is its distance inside the nearer limit, "
        "negative when past it, in the row's unit and as a share of that limit. Stretch rows are printed but "
        f"gate nothing. {summary}",
        "",
        *spec_table(lines),
        "",
        "## Area",
        "",
        area_text(lines, report),
        "",
        "## Transimpedance",
        "",
        "The ac bench's |Z| at every corner with no photocurrent. The rows read it at 1 MHz and take the bandwidth "
        "where it first falls 3 dB below that value.",
        "",
        f"![transimpedance]({plots['ac_z']})",
        "",
        "## Input noise",
        "",
        "The input-referred noise current density of the noise bench at every corner. The input_noise row "
        "integrates it from 1 kHz to 150 MHz.",
        "",
        f"![input noise]({plots['noise']})",
        "",
        "## Distortion",
        "",
        "THD against the amplitude of a 10 MHz sine at every corner, with no photocurrent, from the amplitude steps "
        "of the compress bench. Each step is read over its last 5 periods, where the thd row's own bench reads 10, "
        "so near 10 uA the two agree only roughly.",
        "",
        f"![distortion]({plots['thd']})",
        "",
        "## Step response",
        "",
        "The output of the step bench at every corner with no photocurrent: the supply ramps up in 100 ns, and a "
        "0.5 uA step enters `in` at 1 us. The stability row takes the output's peak-to-peak in the last 200 ns.",
        "",
        f"![step response]({plots['step']})",
        "",
    ]
    return "\n".join(text)


def generate(args):
    rows, corners = load_config(args.config)
    rows = block_rows(rows, args.config)
    if not corners:
        raise DatasheetError(f"{args.config}: no corner")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{args.config}: a corner has no {key}")

    spec = Path(args.run, "spec")
    values = read_values(spec / "values.csv", rows)
    lines = summarize(rows, values, spec / "values.csv")
    check_table(lines, read_table(spec / "table.md"), spec / "table.md")
    report = read_report(Path(args.run, "report.json"))
    ports = read_ports(args.netlist, CELL)
    loads = read_loads(args.params)
    curves = read_curves(args.run, corners)

    facts = {"command": args.command, "commit": args.commit, "version": f"signoff {report['version']}"}
    if not re.fullmatch(r"[0-9a-f]{4,40}", facts["commit"]):
        raise DatasheetError(f"{facts['commit']!r} is not a commit")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob(f"{CELL}_*.svg"):
        old.unlink()
    plots = draw_plots(curves, corners, rows, out)
    write(out / f"{CELL}.md", render(facts, ports, loads, corners, lines, report, plots))
    return out


# comparison with the committed copy

def compare(fresh, committed):
    """Differences between two datasheet folders, the first line of the document left out."""
    fresh, committed = Path(fresh), Path(committed)
    differences = []
    document = f"{CELL}.md"
    texts = []
    for folder in (fresh, committed):
        try:
            texts.append((folder / document).read_text().splitlines(keepends=True))
        except OSError as error:
            raise DatasheetError(f"{folder / document}: {error.strerror or error}") from None
    for folder, lines in zip((fresh, committed), texts):
        if not lines or not lines[0].startswith("_Generated by scripts/datasheet.py"):
            raise DatasheetError(f"{folder / document}: the first line does not name its run")
    if texts[0][1:] != texts[1][1:]:
        diff = difflib.unified_diff(texts[1][1:], texts[0][1:], str(committed / document), str(fresh / document))
        differences.append("".join(diff))

    plots = {path.name for path in fresh.glob(f"{CELL}_*.svg")} | {path.name for path in committed.glob(f"{CELL}_*.svg")}
    for name in sorted(plots):
        ours, theirs = fresh / name, committed / name
        if not ours.is_file() or not theirs.is_file():
            differences.append(f"{name}: only in {fresh if ours.is_file() else committed}\n")
        elif ours.read_bytes() != theirs.read_bytes():
            differences.append(f"{theirs} and {ours} differ\n")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--run", default="build/signoff/tia", help="the folder that signoff run leaves")
    parser.add_argument("--netlist", default=f"build/netlist/{CELL}.spice")
    parser.add_argument("--params", default=f"build/netlist/{CELL}_params.spice")
    parser.add_argument("--commit", help="the commit the run was made at")
    parser.add_argument("--command", default="signoff run signoff/tia.toml")
    parser.add_argument("--out", help="folder for the document and its plots")
    parser.add_argument("--against", help="a committed folder that --out must match, its first line aside")
    args = parser.parse_args(argv)
    try:
        if args.out:
            if not args.commit:
                raise DatasheetError("--out needs --commit")
            out = generate(args)
            print(f"datasheet: wrote {out / (CELL + '.md')} and {len(CURVES)} plots")
        if args.against:
            if not args.out:
                raise DatasheetError("--against needs --out")
            differences = compare(args.out, args.against)
            if differences:
                sys.stdout.write("".join(differences))
                print(f"datasheet: {args.out} differs from {args.against}; `make datasheet-update` writes it",
                      file=sys.stderr)
                return 1
            print(f"datasheet: {args.out} matches {args.against}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
