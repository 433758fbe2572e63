#!/usr/bin/env python3
"""Second simulations of the gm/ID tables: single devices and the stage's trip point in ngspice."""
import argparse
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid_lengths
from gmid_lengths import DEVICES, CheckError, read_instances, run

POLARITY = {"nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1, "nfet_03v3_nvt": 1}

# the length check's limits and columns, and the noise coefficient, which it does not sweep
LIMITS = {**gmid_lengths.LIMITS, "gamma": 0.10}
COLUMNS = {**gmid_lengths.COLUMNS, "gamma": "gamma"}
TRIP_LIMIT_MV = 10.0
POINT_KEYS = {"name", "device", "l", "vgs", "vds", "miss"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def parse_figures(text, source):
    """Every `name = number` line; a value that is not a finite number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise CheckError(f"{source}: {name} = {value} is not finite")
        if name in figures:
            raise CheckError(f"{source}: {name} is printed twice")
        figures[name] = number
    return figures


def load_points(path):
    """The bias points of a points file, each checked: a bad one fails naming its key."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    points = data.get("point")
    if not isinstance(points, list) or not points:
        raise CheckError(f"{path}: point: no [[point]] is given")
    names = set()
    for index, point in enumerate(points):
        where = f"{path}: point[{index}]"
        unknown = set(point) - POINT_KEYS
        if unknown:
            raise CheckError(f"{where}.{sorted(unknown)[0]}: unknown key")
        name = point.get("name")
        if not isinstance(name, str) or not NAME.match(name):
            raise CheckError(f"{where}.name: {name!r} is not a lower-case name")
        if name in names:
            raise CheckError(f"{where}.name: {name} is given twice")
        names.add(name)
        if point.get("device") not in DEVICES:
            raise CheckError(f"{where}.device: {point.get('device')!r} is not a tabled device")
        for key in ("l", "vgs", "vds"):
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CheckError(f"{where}.{key}: {value!r} is not a positive number")
        miss = point.setdefault("miss", {})
        if not isinstance(miss, dict):
            raise CheckError(f"{where}.miss: is not a table of figures")
        for figure, reason in miss.items():
            if figure not in LIMITS or not isinstance(reason, str) or not reason:
                raise CheckError(f"{where}.miss.{figure}: is not a figure of {', '.join(LIMITS)} with a reason")
    return points


def read_geometry(path):
    """The finger that the tables were swept at: every parameter of each device's first
    instance in the table run's devices.spice but L, as written there."""
    return read_instances(path)[1]


def point_deck(points, geometry):
    """One ngspice deck that biases every point on its own sources and prints its
    figures: ID/W and gm/ID from .op, the capacitances from 10 MHz .ac and the noise
    coefficient from .noise at 100 MHz."""
    lines = ["Second simulation of the gm/ID tables, written by checks/gmid_compare.py", "",
             "* the table run's corner", ".include corner.spice", ""]
    for p in points:
        n, sign = p["name"], POLARITY[p["device"]]
        lines += [f"* {n}: {p['device']} L {p['l']} um, VGS {p['vgs']} V, VDS {p['vds']} V",
                  f"vg_{n} g_{n} 0 dc {sign * p['vgs']} ac 0",
                  f"vd_{n} d_{n} 0 dc {sign * p['vds']} ac 0",
                  f"x{n} d_{n} g_{n} 0 0 sky130_fd_pr__{p['device']} l={p['l']} {geometry[p['device']]}"]
    lines += ["", "* every drain current summed onto one noise output"]
    last = "0"
    for index, p in enumerate(points):
        node = "out" if index == len(points) - 1 else f"sum_{index}"
        lines.append(f"h_{p['name']} {node} {last} vd_{p['name']} 1")
        last = node
    lines += ["", "* absolute temperature, for 4kT", "btemp kelvin 0 v=temper+273.15", "", ".control",
              "set numdgt=10", "op", "let kelvin = v(kelvin)"]
    for p in points:
        n, m = p["name"], f"@m.x{p['name']}.msky130_fd_pr__{p['device']}"
        lines += [f"let w_{n} = {m}[w] * 1e6", f"let l_{n} = {m}[l] * 1e6", f"let vgs_{n} = abs(v(g_{n}))",
                  f"let vds_{n} = abs(v(d_{n}))", f"let gm_{n} = {m}[gm]", f"let id_w_{n} = abs({m}[id]) / w_{n}",
                  f"let gm_id_{n} = gm_{n} / abs({m}[id])"]
        lines += [f'echo "{n}.{q} = $&{q}_{n}"' for q in ("w", "l", "vgs", "vds", "id_w", "gm_id")]
    lines += ["", "* gate capacitance from the gate current, i = j omega C v"]
    lines += [f"alter vg_{p['name']} ac = 1" for p in points]
    lines.append("ac lin 1 10meg 10meg")
    for p in points:
        n = p["name"]
        lines += [f"let cgg_w_{n} = imag(-i(vg_{n})) / (2 * pi * 10e6) / op1.w_{n}", f'echo "{n}.cgg_w = $&cgg_w_{n}"']
    lines += ["", "* drain-side capacitances from the drain and gate currents, drains driven"]
    for p in points:
        lines += [f"alter vg_{p['name']} ac = 0", f"alter vd_{p['name']} ac = 1"]
    lines.append("ac lin 1 10meg 10meg")
    for p in points:
        n = p["name"]
        lines += [f"let cdd_w_{n} = imag(-i(vd_{n})) / (2 * pi * 10e6) / op1.w_{n}",
                  f"let cgd_w_{n} = imag(i(vg_{n})) / (2 * pi * 10e6) / op1.w_{n}",
                  f'echo "{n}.cdd_w = $&cdd_w_{n}"', f'echo "{n}.cgd_w = $&cgd_w_{n}"']
    lines += ["", "* channel noise at the summed output, far above the flicker corner"]
    lines += [f"alter vd_{p['name']} ac = 0" for p in points]
    first = points[0]["name"]
    lines += [f"alter vg_{first} ac = 1", f"noise v(out) vg_{first} lin 1 100meg 100meg 1"]
    for p in points:
        n, m = p["name"], f"m.x{p['name']}.msky130_fd_pr__{p['device']}"
        lines += [f"let gamma_{n} = onoise.{m}.id^2 / (4 * boltz * op1.kelvin * op1.gm_{n})",
                  f'echo "{n}.gamma = $&gamma_{n}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def relative_error(table, simulated):
    if simulated == 0:
        raise CheckError("the simulated value is zero, so no relative error can be taken")
    return (table - simulated) / abs(simulated)


def judge(label, figure, table, simulated, limit, miss=None):
    """(failed, line) for one comparison; a listed miss never fails."""
    error = relative_error(table, simulated)
    inside = abs(error) <= limit
    if inside:
        verdict = "pass" if miss is None else "pass (a listed miss, inside its limit here)"
    else:
        verdict = "FAIL" if miss is None else f"listed miss: {miss}"
    line = f"{label:28s} {figure:6s} table {table:.5g} ngspice {simulated:.5g} error {100 * error:+.2f} % (limit {100 * limit:g} %) {verdict}"
    return (not inside and miss is None), line


def judge_trip(stage, tabled, simulated):
    """(failed, line) for the trip point in mV from the tables against ngspice's .op."""
    difference = tabled - simulated
    bad = abs(difference) > TRIP_LIMIT_MV
    line = (f"{stage:28s} trip   table {tabled:.2f} mV ngspice .op {simulated:.2f} mV "
            f"difference {difference:+.2f} mV (limit {TRIP_LIMIT_MV:g} mV) {'FAIL' if bad else 'pass'}")
    return bad, line


def ngspice(folder, deck):
    output = run(["ngspice", "-b", deck], cwd=folder)
    bad = [line for line in output.splitlines() if "error" in line.lower()]
    if bad:
        raise CheckError(f"ngspice {deck} in {folder}: {bad[0].strip()}")
    return parse_figures(output, f"{folder}/{deck}")


def need(figures, name, source):
    if name not in figures:
        raise CheckError(f"{source} printed no {name}")
    return figures[name]


def compare(args, corner, points):
    table_run = Path(args.tables) / "run" / corner
    folder = Path(args.out) / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("corner.spice", "devices.spice", ".spiceinit"):
        source = table_run / name
        if not source.is_file():
            raise CheckError(f"{source} is missing: run make tables first")
        shutil.copy(source, folder / name)
    (folder / "point.sp").write_text(point_deck(points, read_geometry(folder / "devices.spice")))
    shutil.copy(Path(args.benches) / "trip.sp", folder / "trip.sp")
    shutil.copy(args.netlist, folder / "stage.spice")

    failed = 0
    simulated = ngspice(folder, "point.sp")
    for point in points:
        label, source = point["name"], f"{corner} point.sp ({point['name']})"
        bias = [need(simulated, f"{label}.{key}", source) for key in ("l", "vgs", "vds")]
        for key, value in zip(("l", "vgs", "vds"), bias):
            if abs(value - point[key]) > 1e-6:
                raise CheckError(f"{source}: {key} is {value}, not the {point[key]} asked for")
        query = [args.sizer, "gmid", point["device"], "--corner", corner, "--tables", args.tables,
                 "--l", f"{bias[0]}", "--vgs", f"{bias[1]}", "--vds", f"{bias[2]}"]
        table = parse_figures(run(query), "ocaline-sizer gmid")
        for figure, limit in LIMITS.items():
            bad, line = judge(label, figure, need(table, COLUMNS[figure], "ocaline-sizer gmid"),
                              need(simulated, f"{label}.{figure}", source), limit, point["miss"].get(figure))
            failed += bad
            print(f"{corner:3s} {line}")

    trip = need(ngspice(folder, "trip.sp"), "trip_mv", f"{corner} trip.sp")
    predicted = parse_figures(run([args.sizer, "trip", args.design, "--corner", corner, "--tables", args.tables]),
                              "ocaline-sizer trip")
    tabled = need(predicted, f"{args.stage}.trip_mv", "ocaline-sizer trip")
    bad, line = judge_trip(args.stage, tabled, trip)
    failed += bad
    print(f"{corner:3s} {line}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="a corner to check at; give it again for more (tt, ss, ff)")
    parser.add_argument("--points", default="benches/gmid/points.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--benches", default="benches/gmid")
    parser.add_argument("--design", default="designs/stage.toml")
    parser.add_argument("--stage", default="stage")
    parser.add_argument("--netlist", default="build/netlist/stage.spice")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--out", default="build/gmid_check")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss", "ff"]
    failed = 0
    try:
        points = load_points(args.points)
        for corner in corners:
            failed += compare(args, corner, points)
    except (CheckError, OSError) as error:
        print(f"gmid_compare: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"gmid_compare: {failed} comparisons outside their limits", file=sys.stderr)
        return 1
    print(f"gmid_compare: every comparison inside its limit at {', '.join(corners)}, listed misses aside")
    return 0


if __name__ == "__main__":
    sys.exit(main())
