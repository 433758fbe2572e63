#!/usr/bin/env python3
"""R_F as the ac bench reads it in the run, with and without rf_correction, against the string's hand figures."""
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_lengths import CheckError
from rf_string import body_factor, design_values, headers, judge, string_by_hand

ROOT = Path(__file__).resolve().parent.parent

# The extracted string reads about 0.9 % over the hand figure (straps and contacts),
# and the schematic within 0.05 %.
STRING_LIMIT = 0.02
# The correction moves R_F by only 0.46 % at tt, inside the string's limit, so the step
# itself is held to its hand figure: a reversed or missing correction, or 1/k, misses by
# 100 % or more.
STEP_LIMIT = 0.10
K_LIMIT = 1e-4
TIMEOUT_S = 600

CONFIG = "signoff/tia.toml"
BENCH = "ac"
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


# signoff's printout

def parse_condition(text):
    """A photocurrent as signoff prints it (0.0, 5u, 1e-05)."""
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+?)([fpnum]?)", text.strip().lower())
    if not match:
        return None
    try:
        return float(match.group(1)) * scales[match.group(2)]
    except ValueError:
        return None


def bench_figures(text, bench, corner, idc, source):
    """The figures of the one run of `bench` at `corner` and photocurrent `idc` that signoff
    sim printed, as `BENCH CORNER idc=X: name=value, ...`. A failed run, a value that is not
    a finite number, a piece that is not name=value and a second line for the run fail."""
    found = []
    for line in text.splitlines():
        head, colon, body = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] != bench or words[1] != corner:
            continue
        if "mismatch" in words:
            continue
        conditions = dict(word.partition("=")[::2] for word in words[2:])
        if set(conditions) - {"idc"}:
            raise CheckError(f"{source}: the run '{head}' sets more than the photocurrent")
        value = parse_condition(conditions.get("idc", "0"))
        if value is None or not math.isclose(value, idc, rel_tol=1e-9, abs_tol=1e-15):
            continue
        found.append((head, body))
    if not found:
        raise CheckError(f"{source}: signoff printed no run of {bench} at {corner}, idc={idc:g}")
    if len(found) > 1:
        raise CheckError(f"{source}: signoff printed {len(found)} runs of {bench} at {corner}, idc={idc:g}")

    head, body = found[0]
    figures = {}
    for piece in body.split(", "):
        match = PAIR.match(piece.strip())
        if not match:
            raise CheckError(f"{source}: {head}: '{body.strip()[:200]}' is not name=value pairs (the run failed?)")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{source}: {head}: {name}={value} is not a number") from None
        if not math.isfinite(number):
            raise CheckError(f"{source}: {head}: {name}={value} is not finite")
        if name in figures:
            raise CheckError(f"{source}: {head}: {name} is printed twice")
        figures[name] = number
    return figures


def needed(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"{source}: the ac run printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def netlist_line(text):
    """signoff's closing line, which names the netlist it simulated."""
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else ""


def run_signoff(args, idc):
    """The printout of one ac run at the corner, or of the file given in its place."""
    if args.printed:
        try:
            return Path(args.printed).read_text(), str(args.printed)
        except OSError as error:
            raise CheckError(f"{args.printed}: {error.strerror or error}") from None
    if shutil.which(args.signoff) is None:
        raise CheckError(f"{args.signoff}: not found")
    command = [args.signoff, "sim", args.config, BENCH, "--corner", args.corner, "--at", f"idc={idc:g}",
               "--samples", "0", "-j", "1", "--out", str(Path(args.out) / "signoff")]
    if args.schematic:
        command.append("--schematic")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{' '.join(command)}: took more than {TIMEOUT_S} s") from None
    except OSError as error:
        raise CheckError(f"{' '.join(command)}: {error.strerror or error}") from None
    output = result.stdout + result.stderr
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "printed.txt").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise CheckError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return output, " ".join(command)


# comparison

def hand_string(corner, segments, length):
    body, heads = string_by_hand(corner, segments, length)
    k = body_factor(corner)
    return {"k": k, "plain": body + heads, "corrected": k * body + heads}


def compare(read, hand):
    """Each figure of the bench against its hand figure, in Ohm, and the verdicts."""
    plain = read["rf_kohm"] * 1e3
    corrected = read["rf_corrected_kohm"] * 1e3
    step_read = corrected / plain - 1 if plain else math.nan
    step_hand = hand["corrected"] / hand["plain"] - 1
    rows = [
        ("rf_kohm", plain, hand["plain"], plain / hand["plain"] - 1, STRING_LIMIT, "R_body + R_heads"),
        ("rf_corrected_kohm", corrected, hand["corrected"], corrected / hand["corrected"] - 1, STRING_LIMIT,
         "k R_body + R_heads"),
        ("correction", step_read, step_hand, step_read / step_hand - 1, STEP_LIMIT, "the step between the two"),
    ]
    found = [{"name": name, "read": value, "hand": by_hand, "error": error, "limit": limit, "form": form,
              "verdict": judge(error, limit)} for name, value, by_hand, error, limit, form in rows]
    k_error = read["k"] - hand["k"]
    found.append({"name": "k", "read": read["k"], "hand": hand["k"], "error": k_error, "limit": K_LIMIT,
                  "form": "1 + tc1 (T - 25) + tc2 (T - 25)^2", "verdict": judge(k_error, K_LIMIT)})
    return found


# command line

def sizes(args):
    if args.values is not None:
        values = design_values(args.values)
        for key in ("tia3_rf_segments", "tia3_rf_l"):
            if key not in values:
                raise CheckError(f"{args.values}: no {key}")
        args.segments = values["tia3_rf_segments"] if args.segments is None else args.segments
        args.length = values["tia3_rf_l"] if args.length is None else args.length
    if args.segments is None or args.length is None:
        raise CheckError("give --values, or --segments and --length")
    if args.segments != int(args.segments) or args.segments < 1:
        raise CheckError(f"{args.segments:g} segments is not a count")
    args.segments = int(args.segments)
    if not (math.isfinite(args.length) and args.length > 0.0592):
        raise CheckError(f"--length {args.length}: the model's leff = l - 0.0592 um must be positive")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", help="the design's sizes as the netlister writes them (tia3_values.spice)")
    parser.add_argument("--segments", type=float, help="segments of R_F, in place of --values")
    parser.add_argument("--length", type=float, help="length of one segment in um, in place of --values")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml", help="the corner set")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic even where signoff has a layout")
    parser.add_argument("--printed", help="a saved printout of the ac run, in place of running signoff sim")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--out", default="build/bench_rf")
    args = parser.parse_args(argv)
    args.corners = Path(args.corners).resolve()
    start = time.monotonic()

    try:
        sizes(args)
        if not Path(args.sizer).is_file():
            raise CheckError(f"{args.sizer} is missing: run cargo build --release --locked first")
        corner = headers(args, [args.corner])[args.corner][0]
        printed, source = run_signoff(args, 0.0)
        read = needed(bench_figures(printed, BENCH, args.corner, 0.0, source),
                      ["rf_kohm", "rf_corrected_kohm", "k"], source)
    except CheckError as error:
        print(f"bench_rf: {error}", file=sys.stderr)
        return 1

    hand = hand_string(corner, args.segments, args.length)
    rows = compare(read, hand)
    print(f"bench_rf: R_F of {args.segments} x {args.length:g} um at {args.corner} "
          f"({corner['temperature']:g} C), idc 0, read by {source}")
    print(f"bench_rf: {netlist_line(printed)}")
    print(f"{'figure':18s} {'unit':>4s} {'read':>11s} {'by hand':>11s} {'error':>10s} {'limit':>8s}  verdict  by hand is")
    for row in rows:
        if row["name"] == "k":
            unit, scale, error, limit = "", 1, f"{row['error']:+10.2e}", f"{row['limit']:8.0e}"
        elif row["name"] == "correction":
            unit, scale = "%", 100
            error, limit = f"{100 * row['error']:+9.3f}%", f"{100 * row['limit']:7g}%"
        else:
            unit, scale = "Ohm", 1
            error, limit = f"{100 * row['error']:+9.3f}%", f"{100 * row['limit']:7g}%"
        print(f"{row['name']:18s} {unit:>4s} {scale * row['read']:11.6g} {scale * row['hand']:11.6g} {error} {limit}  "
              f"{row['verdict']:7s}  {row['form']}")
    print("bench_rf: the correction is read as rf_corrected_kohm / rf_kohm - 1 and held to "
          "(k R_body + R_heads)/(R_body + R_heads) - 1, and k's error and limit are absolute")
    failing = [row for row in rows if row["verdict"] == "FAIL"]
    print(f"bench_rf: {len(rows)} figures in {time.monotonic() - start:.1f} s, {len(failing)} beyond their limits")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
