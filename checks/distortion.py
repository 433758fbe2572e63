#!/usr/bin/env python3
"""The sizer's THD estimate against ngspice .tran of the same sizings."""
import argparse
import math
import os
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from agreement import CAPACITANCES, number_field, read_json, run_name, text_field
from gmid_lengths import CheckError, run_sizer
from model_ac import prepare_folder, relative_error, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
THD_DECK = ROOT / "benches" / "size" / "thd.sp"
RF_CORRECTION = ROOT / "benches" / "rf_temperature.spice"
THD_FIGURE = "thd.thd_pct"

POINTS_KEYS = ("spec", "corners", "idc", "limit", "order", "sizing", "miss")
ORDER_KEYS = ("corner", "idc")
SIZING_KEYS = ("name", "design")
MISS_KEYS = ("sizing", "corner", "idc", "reason")


def same_current(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)


def microamps(idc):
    return f"{idc * 1e6:g} uA"


# points file

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None


def known_keys(table, allowed, source, prefix=""):
    for key in table:
        if key not in allowed:
            raise CheckError(f"{source}: unknown key {prefix}{key}")


def tables_of(data, key, source, required=True):
    if key not in data:
        if required:
            raise CheckError(f"{source}: the file has no {key}")
        return []
    entries = data[key]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CheckError(f"{source}: {key} is not an array of tables")
    if required and not entries:
        raise CheckError(f"{source}: {key} is empty")
    return entries


def list_of(data, key, source):
    if key not in data:
        raise CheckError(f"{source}: the file has no {key}")
    values = data[key]
    if not isinstance(values, list) or not values:
        raise CheckError(f"{source}: {key} is not a list of at least one entry")
    return values


def names_list(data, key, source):
    values = list_of(data, key, source)
    for index, value in enumerate(values):
        if not isinstance(value, str) or not value:
            raise CheckError(f"{source}: {key}[{index}] = {value!r} is not a name")
        if value in values[:index]:
            raise CheckError(f"{source}: {key}[{index}] = {value!r} is listed twice")
    return values


def currents_list(data, key, source):
    values = list_of(data, key, source)
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise CheckError(f"{source}: {key}[{index}] = {value!r} is not a photocurrent")
        if any(same_current(value, other) for other in values[:index]):
            raise CheckError(f"{source}: {key}[{index}] = {value!r} is listed twice")
    return [float(value) for value in values]


def point_of(table, source, where, corners, currents):
    corner = text_field(table, "corner", source, where)
    if corner not in corners:
        raise CheckError(f"{source}: {where}.corner = {corner!r} is not one of corners")
    idc = number_field(table, "idc", source, where, least="zero")
    listed = [other for other in currents if same_current(idc, other)]
    if not listed:
        raise CheckError(f"{source}: {where}.idc = {idc!r} is not one of idc")
    return corner, listed[0]


def read_points(path):
    """The spec, limit, sizings, compared points, orders and listed misses of a points file."""
    data = read_toml(path)
    known_keys(data, POINTS_KEYS, path)
    spec = text_field(data, "spec", path, "the file")
    corners = names_list(data, "corners", path)
    currents = currents_list(data, "idc", path)
    limit = number_field(data, "limit", path, "the file", least="positive")

    # sizings
    sizings, names = [], set()
    for index, table in enumerate(tables_of(data, "sizing", path)):
        where = f"sizing[{index}]"
        known_keys(table, SIZING_KEYS, path, f"{where}.")
        name = text_field(table, "name", path, where)
        if name in names:
            raise CheckError(f"{path}: {where}.name = {name!r} is listed twice")
        names.add(name)
        design = text_field(table, "design", path, where)
        if not Path(design).is_file():
            raise CheckError(f"{path}: {where}.design = {design!r} is not a file")
        sizings.append({"name": name, "design": design})

    # orders
    orders = []
    for index, table in enumerate(tables_of(data, "order", path, required=False)):
        where = f"order[{index}]"
        known_keys(table, ORDER_KEYS, path, f"{where}.")
        orders.append(point_of(table, path, where, corners, currents))

    # listed misses
    misses = {}
    for index, table in enumerate(tables_of(data, "miss", path, required=False)):
        where = f"miss[{index}]"
        known_keys(table, MISS_KEYS, path, f"{where}.")
        sizing = text_field(table, "sizing", path, where)
        if sizing not in names:
            raise CheckError(f"{path}: {where}.sizing = {sizing!r} is not one of the sizings")
        corner, idc = point_of(table, path, where, corners, currents)
        key = (sizing, corner, idc)
        if key in misses:
            raise CheckError(f"{path}: {where} lists {sizing} at {corner}, {microamps(idc)} twice")
        misses[key] = text_field(table, "reason", path, where)

    return {"path": str(path), "spec": spec, "corners": corners, "idc": currents, "limit": limit,
            "sizings": sizings, "orders": orders, "misses": misses}


# spec

def read_spec(path):
    """The THD row's maximum in % and the corner file of a spec."""
    spec = read_toml(path)
    corners = text_field(spec, "corners", path, "the file")
    if "limits" in spec:
        source = text_field(spec, "limits", path, "the file")
        rows, table = tables_of(read_toml(source), "spec", source, required=False), "spec"
    else:
        source, table = path, "row"
        rows = tables_of(spec, "row", path, required=False)

    found = [(index, row) for index, row in enumerate(rows)
             if row.get("figure") == THD_FIGURE and not row.get("stretch") and "samples" not in row]
    if len(found) != 1:
        raise CheckError(f"{source}: {len(found)} {table} rows have figure {THD_FIGURE}, not one")
    index, row = found[0]
    where = f"{table}[{index}]"
    if row.get("unit") != "%":
        raise CheckError(f"{source}: {where}.unit = {row.get('unit')!r} is not '%'")
    return {"row": number_field(row, "max", source, where, least="positive"), "corners": corners}


# prediction files

def read_prediction(path, points):
    """The cell, capacitances and THD estimate at every compared point of one prediction file."""
    data = read_json(path)
    if not isinstance(data, dict):
        raise CheckError(f"{path}: the JSON is not one object")
    prediction = {"cell": text_field(data, "cell", path, "the file")}
    for name, key in CAPACITANCES:
        prediction[name] = number_field(data, key, path, "the file", least="zero")
    prediction["thd_error"] = number_field(data, "thd_error", path, "the file", least="zero")

    entries = data.get("predictions")
    if entries is None:
        raise CheckError(f"{path}: the file has no predictions")
    if not isinstance(entries, list):
        raise CheckError(f"{path}: predictions is not a list")
    found = {}
    for index, entry in enumerate(entries):
        where = f"predictions[{index}]"
        if not isinstance(entry, dict):
            raise CheckError(f"{path}: {where} is not an object")
        corner = text_field(entry, "corner", path, where)
        idc = number_field(entry, "idc", path, where, least="zero")
        if any(c == corner and same_current(i, idc) for c, i in found):
            raise CheckError(f"{path}: {where} repeats {corner}, {microamps(idc)}")
        found[(corner, idc)] = (where, entry)

    estimates = {}
    for corner in points["corners"]:
        for idc in points["idc"]:
            match = [value for (c, i), value in found.items() if c == corner and same_current(i, idc)]
            if not match:
                raise CheckError(f"{path}: predictions has no entry at {corner}, {microamps(idc)}")
            where, entry = match[0]
            if "thd_estimate" in entry and entry["thd_estimate"] is None:
                raise CheckError(f"{path}: {where}.thd_estimate is null at {corner}, {microamps(idc)}, "
                                 f"where the THD row does not apply")
            estimates[(corner, idc)] = number_field(entry, "thd_estimate", path, where, least="zero")
    prediction["estimates"] = estimates
    return prediction


# runs

def sizing_jobs(args, points, sizing, corner_texts):
    """The prediction and dut of one sizing, and a run at each compared point."""
    base = Path(args.out) / sizing["name"]
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)

    path = base / "prediction.json"
    path.write_text(run_sizer(args.sizer, ["predict", points["spec"], sizing["design"],
                                           "--tables", args.tables, "--json"]))
    prediction = read_prediction(path, points)
    dut = run_sizer(args.sizer, ["dut", sizing["design"], "--block", prediction["cell"]])
    capacitances = " ".join(f"{name}={prediction[name]!r}" for name, _ in CAPACITANCES)

    jobs = []
    for corner in points["corners"]:
        for idc in points["idc"]:
            jobs.append({"sizing": sizing["name"], "design": sizing["design"], "corner": corner, "idc": idc,
                         "folder": base / run_name(corner, idc), "corner_text": corner_texts[corner], "dut": dut,
                         "params": f".param idc={idc!r} {capacitances}\n",
                         "estimate": prediction["estimates"][(corner, idc)], "thd_error": prediction["thd_error"]})
    return jobs


def simulate(args, job):
    """thd.sp in the job's own folder; THD in %."""
    folder = job["folder"]
    prepare_folder(folder, "thd.sp", THD_DECK.read_text())
    (folder / "corner.spice").write_text(job["corner_text"])
    (folder / "rf_temperature.spice").write_text(RF_CORRECTION.read_text())
    (folder / "dut.spice").write_text(job["dut"])
    (folder / "params.spice").write_text(job["params"])
    thd = run_ngspice(args.ngspice, folder, "thd.sp", ["thd_pct"])["thd_pct"]
    if thd <= 0:
        raise CheckError(f"{folder / 'thd.sp'}: thd_pct = {thd:g} is not above 0")
    return thd


# judging

def wrong_side(estimate, simulated, row, limit):
    """Why the estimate judges the THD row otherwise than ngspice by more than the limit, or None."""
    if simulated > row * (1 + limit) and estimate <= row:
        return "the estimate meets a row that ngspice misses"
    if simulated < row * (1 - limit) and estimate > row:
        return "the estimate misses a row that ngspice meets"
    return None


def judge(result, points, row):
    limit = points["limit"]
    result["error"] = relative_error(result["estimate"], result["ngspice"])
    result["listed"] = points["misses"].get((result["sizing"], result["corner"], result["idc"]))
    result["side"] = wrong_side(result["estimate"], result["ngspice"], row, limit)
    if result["side"]:
        result["verdict"] = "FAIL wrong side"
    elif abs(result["error"]) <= limit:
        result["verdict"] = "pass"
    else:
        result["verdict"] = "listed miss" if result["listed"] else "FAIL"
    return result


def failing(result):
    return result["verdict"].startswith("FAIL")


def largest(values):
    """Index of the largest value, the first of equals; None for none."""
    if not values:
        return None
    return values.index(max(values))


def place(result):
    return f"{result['sizing']} at {result['corner']}, {microamps(result['idc'])}"


def table_lines(results):
    lines = [f"{'sizing':10s} {'corner':9s} {'idc uA':>6s} {'estimate %':>10s} {'ngspice %':>10s} "
             f"{'error %':>8s}  verdict"]
    for r in results:
        lines.append(f"{r['sizing']:10s} {r['corner']:9s} {r['idc'] * 1e6:6g} {r['estimate']:10.4f} "
                     f"{r['ngspice']:10.4f} {100 * r['error']:+8.2f}  {r['verdict']}")
    return lines


def order_lines(results, corner, idc):
    here = [r for r in results if r["corner"] == corner and same_current(r["idc"], idc)]
    if not here:
        return [f"order at {corner}, {microamps(idc)}: no point ran"]
    by_estimate = sorted(here, key=lambda r: r["estimate"])
    by_ngspice = sorted(here, key=lambda r: r["ngspice"])
    same = [r["sizing"] for r in by_estimate] == [r["sizing"] for r in by_ngspice]
    return [f"order at {corner}, {microamps(idc)}, least THD first",
            "  by estimate: " + " < ".join(f"{r['sizing']} ({r['estimate']:.3f} %)" for r in by_estimate),
            "  by ngspice:  " + " < ".join(f"{r['sizing']} ({r['ngspice']:.3f} %)" for r in by_ngspice),
            f"  the orders {'agree' if same else 'differ'}"]


def row_lines(results, sizings, row):
    """Each sizing's greatest THD by estimate and by ngspice, against the row."""
    lines = []
    for sizing in sizings:
        mine = [r for r in results if r["sizing"] == sizing["name"]]
        if not mine:
            continue
        parts = []
        for key, label in (("estimate", "estimate"), ("ngspice", "ngspice")):
            worst = mine[largest([r[key] for r in mine])]
            verdict = "meets" if worst[key] <= row else "misses"
            parts.append(f"{label} {worst[key]:.3f} % at {worst['corner']}, {microamps(worst['idc'])} {verdict}")
        lines.append(f"{sizing['name']}: {', '.join(parts)} the {row:g} % row")
    return lines


def summary_lines(results, points, row):
    limit = points["limit"]
    worst = results[largest([abs(r["error"]) for r in results])]
    lines = [f"worst error: {100 * worst['error']:+.2f} % at {place(worst)} ({worst['verdict']})"]
    beyond = [r for r in results if abs(r["error"]) > limit]
    listed = [r for r in beyond if r["listed"]]
    lines.append(f"{len(beyond)} of {len(results)} points beyond the {100 * limit:g} % limit, "
                 f"{len(listed)} of them listed misses")
    for r in listed:
        lines.append(f"listed miss: {place(r)}, {r['listed']}")
    for (sizing, corner, idc), reason in points["misses"].items():
        ran = [r for r in results if (r["sizing"], r["corner"], r["idc"]) == (sizing, corner, idc)]
        if ran and abs(ran[0]["error"]) <= limit:
            lines.append(f"listed miss {sizing} at {corner}, {microamps(idc)} is now within the limit")
    for r in results:
        if r["side"]:
            lines.append(f"wrong side of the {row:g} % row at {place(r)}: {r['side']} "
                         f"by more than {100 * limit:g} %")
    for bound in sorted({r["thd_error"] for r in results}):
        count = sum(abs(r["error"]) > bound for r in results if r["thd_error"] == bound)
        lines.append(f"the sizer takes its estimate to be within {100 * bound:g} %, "
                     f"and {count} points are beyond that")
    return lines


# command line

def ready(args, points, spec):
    """The corner text of every compared corner, once every tool and file is found."""
    if shutil.which(args.ngspice) is None:
        raise CheckError(f"{args.ngspice}: not found")
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release first")
    for path in (THD_DECK, RF_CORRECTION):
        if not path.is_file():
            raise CheckError(f"{path}: missing")
    return {corner: run_sizer(args.sizer, ["models", corner, "--corners", spec["corners"]])
            for corner in points["corners"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", help="the points file (TOML)")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/distortion")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    args = parser.parse_args(argv)
    workers = max(1, args.jobs)
    start = time.monotonic()

    try:
        points = read_points(args.points)
        spec = read_spec(points["spec"])
        corner_texts = ready(args, points, spec)
    except CheckError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 2

    # a sizing that cannot be predicted is reported, and the others still run
    def prepare(sizing):
        try:
            return sizing_jobs(args, points, sizing, corner_texts), None
        except CheckError as error:
            return [], f"{sizing['name']}: {error}"

    def attempt(job):
        try:
            result = {key: job[key] for key in ("sizing", "design", "corner", "idc", "estimate", "thd_error")}
            result["ngspice"] = simulate(args, job)
            return judge(result, points, spec["row"]), None
        except CheckError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        prepared = list(pool.map(prepare, points["sizings"]))
        jobs = [job for found, _ in prepared for job in found]
        outcomes = list(pool.map(attempt, jobs))
    problems = [problem for _, problem in prepared + outcomes if problem is not None]
    results = [result for result, _ in outcomes if result is not None]
    for problem in problems:
        print(f"distortion: {problem}", file=sys.stderr, flush=True)

    if results:
        print("\n".join(table_lines(results)))
    print(f"distortion: {len(results)} runs in {time.monotonic() - start:.1f} s on {workers} workers, "
          f"{len(problems)} sizings or runs not checked")
    if results:
        print("\n".join(summary_lines(results, points, spec["row"])))
        print("\n".join(row_lines(results, points["sizings"], spec["row"])))
        for corner, idc in points["orders"]:
            print("\n".join(order_lines(results, corner, idc)))
    return 1 if problems or any(failing(r) for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
