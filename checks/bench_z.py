#!/usr/bin/env python3
"""The transimpedance that the ac bench prints at tt in the dark against the model's Z0 for the same sizing."""
import argparse
import json
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_rf import BENCH, CONFIG, bench_figures, needed, netlist_line, run_signoff
from gmid_lengths import CheckError, run_sizer
from rf_string import judge

# The model agreed with ngspice .ac of the schematic within 0.3 % at tt, and extraction
# adds about 0.9 % to R_F and so to Z. The rest is room for the routing.
LIMIT = 0.03


# the model

def model_z0(text, corner, source):
    """Z0 of the prediction at `corner` in the dark, in Ohm."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"{source}: not JSON ({error})") from None
    predictions = data.get("predictions") if isinstance(data, dict) else None
    if not isinstance(predictions, list):
        raise CheckError(f"{source}: no list of predictions")
    found = [entry for entry in predictions
             if isinstance(entry, dict) and entry.get("corner") == corner and entry.get("idc") == 0]
    if len(found) != 1:
        raise CheckError(f"{source}: {len(found)} predictions at {corner} in the dark, not one")
    z0 = found[0].get("z0")
    if isinstance(z0, bool) or not isinstance(z0, (int, float)) or not math.isfinite(z0):
        raise CheckError(f"{source}: z0 = {z0!r} at {corner} in the dark is not a finite number")
    return float(z0)


def prediction(args):
    if args.prediction:
        try:
            return Path(args.prediction).read_text(), str(args.prediction)
        except OSError as error:
            raise CheckError(f"{args.prediction}: {error.strerror or error}") from None
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release --locked first")
    arguments = ["predict", args.spec, args.design, "--tables", args.tables, "--json"]
    text = run_sizer(args.sizer, arguments)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "prediction.json").write_text(text)
    return text, f"{args.sizer} {' '.join(arguments)}"


# comparison

def compare(bench, model):
    """The bench's |Z| against the model's Z0, both in Ohm. Both must be positive: a current
    into `in` lowers `out`, and each side gives the gain of that."""
    if bench <= 0 or model <= 0:
        return {"read": bench, "hand": model, "error": math.nan, "verdict": "FAIL",
                "note": "a transimpedance of the wrong sense"}
    error = bench / model - 1
    return {"read": bench, "hand": model, "error": error, "verdict": judge(error, LIMIT), "note": ""}


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="specs/tia3.toml")
    parser.add_argument("--design", default="designs/tia3.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic even where signoff has a layout")
    parser.add_argument("--printed", help="a saved printout of the ac run, in place of running signoff sim")
    parser.add_argument("--prediction", help="a saved `ocaline-sizer predict --json`, in place of running it")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--out", default="build/bench_z")
    args = parser.parse_args(argv)
    start = time.monotonic()

    try:
        text, model_source = prediction(args)
        z0 = model_z0(text, args.corner, model_source)
        printed, bench_source = run_signoff(args, 0.0)
        read = needed(bench_figures(printed, BENCH, args.corner, 0.0, bench_source), ["zt_1mhz"], bench_source)
    except CheckError as error:
        print(f"bench_z: {error}", file=sys.stderr)
        return 1

    row = compare(read["zt_1mhz"] * 1e3, z0)
    print(f"bench_z: zt_1mhz at {args.corner}, idc 0, read by {bench_source}")
    print(f"bench_z: {netlist_line(printed)}")
    print(f"bench_z: Z0 from {model_source}")
    error = f"{100 * row['error']:+.3f} %" if math.isfinite(row["error"]) else "none"
    print(f"bench_z: bench {row['read']:.1f} Ohm, model {row['hand']:.1f} Ohm, error {error}, "
          f"limit {100 * LIMIT:g} %  {row['verdict']}{'  ' + row['note'] if row['note'] else ''}")
    print(f"bench_z: 1 figure in {time.monotonic() - start:.1f} s, {1 if row['verdict'] == 'FAIL' else 0} beyond its limit")
    return 1 if row["verdict"] == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
