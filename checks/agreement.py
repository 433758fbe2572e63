#!/usr/bin/env python3
"""The sizer's predicted transimpedance and bandwidth against ngspice .ac of the netlisted block, at the spec's capacitances."""
import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_lengths import CheckError, run_sizer
from model_ac import prepare_folder, relative_error, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = ROOT / "benches" / "size" / "ac.sp"
RF_CORRECTION = ROOT / "benches" / "rf_temperature.spice"

LIMIT = 0.20
TARGET = 0.05
FIGURES = ("zt_1mhz", "bw_3db", "peaking", "idd")
# bench parameter and prediction file key of each capacitance
CAPACITANCES = (("csource", "source_capacitance"), ("cload", "load_capacitance"), ("cwire", "wiring_capacitance"))

# row key, prediction key and label of each compared figure
COMPARED = (("z", "z_1mhz", "Z at 1 MHz"), ("bw", "bandwidth", "bandwidth"))


# prediction files

def read_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror or error}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: the JSON does not parse ({error})") from None


def text_field(table, key, source, where):
    if key not in table:
        raise CheckError(f"{source}: {where} has no {key}")
    value = table[key]
    if not isinstance(value, str) or not value:
        raise CheckError(f"{source}: {where} {key} = {value!r} is not a name")
    return value


def number_field(table, key, source, where, least=None):
    if key not in table:
        raise CheckError(f"{source}: {where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{source}: {where} {key} = {value!r} is not a finite number")
    if least == "positive" and value <= 0:
        raise CheckError(f"{source}: {where} {key} = {value!r} is not above 0")
    if least == "zero" and value < 0:
        raise CheckError(f"{source}: {where} {key} = {value!r} is below 0")
    return float(value)


def read_predictions(path, corner_set):
    """The cell, design and predictions of one file, every entry checked."""
    data = read_json(path)
    if not isinstance(data, dict):
        raise CheckError(f"{path}: the JSON is not one object")
    cell = text_field(data, "cell", path, "the file")
    design = text_field(data, "design", path, "the file")
    capacitances = {key: number_field(data, key, path, "the file", least="zero") for _, key in CAPACITANCES}
    entries = data.get("predictions")
    if entries is None:
        raise CheckError(f"{path}: the file has no predictions")
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"{path}: predictions is not a list of at least one entry")

    predictions, seen = [], set()
    for index, entry in enumerate(entries):
        where = f"predictions[{index}]"
        if not isinstance(entry, dict):
            raise CheckError(f"{path}: {where} is not an object")
        corner = text_field(entry, "corner", path, where)
        if corner not in corner_set:
            raise CheckError(f"{path}: {where} corner = {corner!r} is not in the corner set "
                             f"({', '.join(corner_set)})")
        idc = number_field(entry, "idc", path, where, least="zero")
        if (corner, idc) in seen:
            raise CheckError(f"{path}: {where} repeats corner {corner} at idc {idc!r}")
        seen.add((corner, idc))
        prediction = {"corner": corner, "idc": idc}
        for _, key, _ in COMPARED:
            prediction[key] = number_field(entry, key, path, where, least="positive")
        predictions.append(prediction)
    return {"cell": cell, "design": design, "capacitances": capacitances, "predictions": predictions}


# runs

def run_name(corner, idc):
    return f"{corner}_{idc * 1e6:g}ua"


def bench_device(args, design, cell):
    """The block and its dut subcircuit, as the sizer's benches drive it."""
    return run_sizer(args.sizer, ["dut", design, "--block", cell])


def simulate(args, job):
    """ac.sp in the job's own folder, and its figures in SI units."""
    folder = job["folder"]
    prepare_folder(folder, "ac.sp", AC_DECK.read_text())
    (folder / "corner.spice").write_text(job["corner_text"])
    (folder / "rf_temperature.spice").write_text(RF_CORRECTION.read_text())
    (folder / "dut.spice").write_text(job["dut"])
    capacitances = " ".join(f"{name}={job['capacitances'][key]!r}" for name, key in CAPACITANCES)
    (folder / "params.spice").write_text(f".param idc={job['idc']!r} {capacitances}\n")
    figures = run_ngspice(args.ngspice, folder, "ac.sp", list(FIGURES))
    for name in ("zt_1mhz", "bw_3db"):
        if figures[name] <= 0:
            raise CheckError(f"{folder / 'ac.sp'}: {name} = {figures[name]:g} is not above 0")
    return {"z": figures["zt_1mhz"] * 1e3, "bw": figures["bw_3db"] * 1e6}


def row(job, simulated):
    result = {key: job[key] for key in ("file", "cell", "corner", "idc")}
    for figure, key, _ in COMPARED:
        result[f"{figure}_predicted"] = job[key]
        result[f"{figure}_simulated"] = simulated[figure]
        result[f"{figure}_error"] = relative_error(job[key], simulated[figure])
    return result


def file_jobs(args, path, corner_set, corner_texts):
    """One job for each listed corner and each idc that the file predicts there."""
    predictions = read_predictions(path, corner_set)
    cell, design = predictions["cell"], predictions["design"]
    where = {corner: [p for p in predictions["predictions"] if p["corner"] == corner] for corner in args.corner}
    empty = [corner for corner, found in where.items() if not found]
    if empty:
        raise CheckError(f"{path}: predictions has no entry at {', '.join(empty)}")

    base = Path(args.out) / Path(path).stem
    try:
        dut = bench_device(args, design, cell)
    except CheckError as error:
        raise CheckError(f"{path}: design: {error}") from None

    jobs, names = [], set()
    for corner in args.corner:
        for prediction in where[corner]:
            name = run_name(corner, prediction["idc"])
            if name in names:
                raise CheckError(f"{path}: two idc at {corner} share the run folder {name}")
            names.add(name)
            jobs.append({"file": str(path), "cell": cell, "dut": dut, "corner_text": corner_texts[corner],
                         "capacitances": predictions["capacitances"], "folder": base / name, **prediction})
    return jobs


# judging

def largest(rows, figure):
    """Index of the row with the largest error of one figure, the first of equals."""
    if not rows:
        return None
    sizes = [abs(row[f"{figure}_error"]) for row in rows]
    return sizes.index(max(sizes))


def beyond(row, limit):
    return any(abs(row[f"{figure}_error"]) > limit for figure, _, _ in COMPARED)


def place(row):
    return f"{row['cell']} ({row['file']}) at {row['corner']}, {row['idc'] * 1e6:g} uA"


def table_lines(rows):
    lines = [f"{'block':14s} {'corner':10s} {'idc uA':>6s}  {'Z kOhm':>9s} {'ngspice':>9s} {'error %':>8s}  "
             f"{'BW MHz':>9s} {'ngspice':>9s} {'error %':>8s}"]
    for r in rows:
        lines.append(f"{r['cell']:14s} {r['corner']:10s} {r['idc'] * 1e6:6g}  "
                     f"{r['z_predicted'] / 1e3:9.4f} {r['z_simulated'] / 1e3:9.4f} {100 * r['z_error']:+8.3f}  "
                     f"{r['bw_predicted'] / 1e6:9.3f} {r['bw_simulated'] / 1e6:9.3f} {100 * r['bw_error']:+8.3f}"
                     f"  {'FAIL' if beyond(r, LIMIT) else 'pass'}")
    return lines


def summary_lines(rows):
    lines = []
    for figure, _, label in COMPARED:
        worst = rows[largest(rows, figure)]
        lines.append(f"largest {label} error: {100 * worst[f'{figure}_error']:+.3f} % at {place(worst)}")
    failing = sum(beyond(r, LIMIT) for r in rows)
    missing_target = sum(beyond(r, TARGET) for r in rows)
    lines.append(f"{failing} of {len(rows)} rows beyond the {100 * LIMIT:g} % limit")
    if missing_target:
        lines.append(f"{missing_target} of {len(rows)} rows miss the {100 * TARGET:g} % target")
    else:
        lines.append(f"every error is within the {100 * TARGET:g} % target")
    return lines


# command line

def ready(args):
    if shutil.which(args.ngspice) is None:
        raise CheckError(f"{args.ngspice}: not found")
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release first")
    for path in (AC_DECK, RF_CORRECTION):
        if not path.is_file():
            raise CheckError(f"{path}: missing")
    stems = [Path(path).stem for path in args.files]
    for stem in stems:
        if stems.count(stem) > 1:
            raise CheckError(f"two files are named {stem}, and would share a run folder")

    corner_set = run_sizer(args.sizer, ["corners", args.corners]).split()
    unknown = [corner for corner in args.corner if corner not in corner_set]
    if unknown:
        raise CheckError(f"{args.corners} has no corner {', '.join(unknown)}")
    texts = {corner: run_sizer(args.sizer, ["models", corner, "--corners", args.corners]) for corner in args.corner}
    return corner_set, texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="PREDICTION", help="a prediction file of the sizer (JSON)")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="build/agreement")
    parser.add_argument("--corner", action="append", required=True, help="a corner to check, repeated")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml", help="the corner set")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1)
    args = parser.parse_args(argv)
    args.corner = list(dict.fromkeys(args.corner))
    start = time.monotonic()

    try:
        corner_set, corner_texts = ready(args)
    except CheckError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2

    # a file that cannot be read or netlisted is reported, and the others still run
    jobs, problems = [], []
    for path in args.files:
        try:
            jobs += file_jobs(args, path, corner_set, corner_texts)
        except CheckError as error:
            problems.append(str(error))

    def attempt(job):
        try:
            return row(job, simulate(args, job)), None
        except CheckError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(attempt, jobs))
    rows = [result for result, _ in results if result is not None]
    problems += [problem for _, problem in results if problem is not None]
    for problem in problems:
        print(f"agreement: {problem}", file=sys.stderr, flush=True)

    if rows:
        print("\n".join(table_lines(rows)))
    print(f"agreement: {len(rows)} runs in {time.monotonic() - start:.1f} s on {max(1, args.jobs)} workers, "
          f"{len(problems)} files or runs not checked")
    if rows:
        print("\n".join(summary_lines(rows)))
    return 1 if problems or any(beyond(r, LIMIT) for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
