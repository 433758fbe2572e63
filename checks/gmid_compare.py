#!/usr/bin/env python3
"""Second simulations of the gm/ID tables: single devices and the stage's trip point in ngspice."""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")

# relative error allowed, and the table column that holds each figure
LIMITS = {"id_w": 0.01, "gm_id": 0.01, "cgg_w": 0.05, "cgd_w": 0.05, "cdd_w": 0.05, "gamma": 0.10}
COLUMNS = {"id_w": "id_w_a_per_um", "gm_id": "gm_id_per_v", "cgg_w": "cgg_f_per_um", "cgd_w": "cgd_f_per_um",
           "cdd_w": "cdd_f_per_um", "gamma": "gamma"}
TRIP_LIMIT_MV = 10.0

# Known misses print their figures and do not fail. ngspice reports no EsatL, so the
# table's noise coefficient leaves out the velocity-saturation term of the formula,
# which grows with overdrive and with L.
LISTED_MISSES = {
    ("nfet_03v3_nvt_overdrive", "gamma"): "0.5 V above the native threshold, velocity-saturation term left out",
    ("nfet_01v8_lvt_strong", "gamma"): "strong inversion, velocity-saturation term left out",
    ("nfet_01v8_lvt_long_strong", "gamma"): "strong inversion at L = 2 um, velocity-saturation term left out",
    ("nfet_03v3_nvt_strong", "gamma"): "strong inversion, velocity-saturation term left out",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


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


def relative_error(table, simulated):
    if simulated == 0:
        raise CheckError("the simulated value is zero, so no relative error can be taken")
    return (table - simulated) / abs(simulated)


def judge(label, figure, table, simulated, limit):
    """(failed, line) for one comparison; a listed miss never fails."""
    error = relative_error(table, simulated)
    inside = abs(error) <= limit
    miss = LISTED_MISSES.get((label, figure))
    if inside:
        verdict = "pass" if miss is None else "pass (listed miss now passes: drop it)"
    else:
        verdict = "FAIL" if miss is None else f"listed miss: {miss}"
    line = f"{label:28s} {figure:6s} table {table:.5g} ngspice {simulated:.5g} error {100 * error:+.2f} % (limit {100 * limit:g} %) {verdict}"
    return (not inside and miss is None), line


def device_of(label):
    matches = [d for d in DEVICES if label == d or label.startswith(d + "_")]
    if not matches:
        raise CheckError(f"point {label} names no tabled device")
    return max(matches, key=len)


def run(command, cwd=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise CheckError(f"{' '.join(map(str, command))} failed:\n{output.strip()}")
    return output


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


def compare(args):
    table_run = Path(args.tables) / "run" / args.corner
    folder = Path(args.out) / args.corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("corner.spice", "geometry.spice", ".spiceinit"):
        source = table_run / name
        if not source.is_file():
            raise CheckError(f"{source} is missing: run make tables first")
        shutil.copy(source, folder / name)
    for deck in ("point.sp", "trip.sp"):
        shutil.copy(Path(args.benches) / deck, folder / deck)
    shutil.copy(args.netlist, folder / "stage.spice")

    failed = 0
    simulated = ngspice(folder, "point.sp")
    labels = sorted({name.split(".")[0] for name in simulated}, key=lambda l: (device_of(l) != l, l))
    if not {d for d in DEVICES} <= set(labels):
        raise CheckError(f"point.sp printed {', '.join(labels)}, not every tabled device")
    for label in labels:
        source = f"point.sp ({label})"
        bias = [need(simulated, f"{label}.{key}", source) for key in ("l", "vgs", "vds")]
        query = [args.sizer, "gmid", device_of(label), "--corner", args.corner, "--tables", args.tables,
                 "--l", f"{bias[0]}", "--vgs", f"{bias[1]}", "--vds", f"{bias[2]}"]
        table = parse_figures(run(query), "ocaline-sizer gmid")
        for figure, limit in LIMITS.items():
            bad, line = judge(label, figure, need(table, COLUMNS[figure], "ocaline-sizer gmid"),
                              need(simulated, f"{label}.{figure}", source), limit)
            failed += bad
            print(line)

    trip = need(ngspice(folder, "trip.sp"), "trip_mv", "trip.sp")
    predicted = parse_figures(run([args.sizer, "trip", args.design, "--corner", args.corner, "--tables", args.tables]),
                              "ocaline-sizer trip")
    tabled = need(predicted, f"{args.stage}.trip_mv", "ocaline-sizer trip")
    difference = tabled - trip
    bad = abs(difference) > TRIP_LIMIT_MV
    failed += bad
    print(f"{args.stage:28s} trip   table {tabled:.2f} mV ngspice .op {trip:.2f} mV difference {difference:+.2f} mV "
          f"(limit {TRIP_LIMIT_MV:g} mV) {'FAIL' if bad else 'pass'}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--benches", default="benches/gmid")
    parser.add_argument("--design", default="designs/stage.toml")
    parser.add_argument("--stage", default="stage")
    parser.add_argument("--netlist", default="build/netlist/stage.spice")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--out", default="build/gmid_check")
    args = parser.parse_args(argv)
    try:
        failed = compare(args)
    except (CheckError, OSError) as error:
        print(f"gmid_compare: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"gmid_compare: {failed} comparisons outside their limits", file=sys.stderr)
        return 1
    print("gmid_compare: every comparison inside its limit, listed misses aside")
    return 0


if __name__ == "__main__":
    sys.exit(main())
