#!/usr/bin/env python3
"""The body noise that rf_noise adds, run alone through the noise bench's own analysis, against the kit's formulas by hand."""
import argparse
import math
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_rf import sizes
from gmid_lengths import CheckError
from rf_string import body_factor, headers, judge, run_deck, string_by_hand

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "rf_temperature.spice"
BENCH = ROOT / "benches" / "noise.sp"

LIMIT = 0.02
BAND = (1e3, 150e6)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LOAD_OHM = 1e3
FIGURE = "in_rms"

# tt models at both ends of the temperature range, then high and low resistors at each
CORNERS = ("typical_hot", "typical_cold", "ss", "ff_hot", "fast_high_rc", "ff")


# hand figures

def hand_noise(corner, segments, length, band=BAND):
    """The body's current noise across the string in A rms over the band, and the plain
    4kT/(k R_F) beside it, with R_F the string as ngspice holds it."""
    body, heads = string_by_hand(corner, segments, length)
    k = body_factor(corner)
    four_kt = 4 * BOLTZMANN * (corner["temperature"] + KELVIN)
    width = band[1] - band[0]
    density = four_kt * k * body / (k * body + heads) ** 2
    return {"k": k, "body": body, "heads": heads, "density": density,
            "hand": math.sqrt(density * width),
            "reference": math.sqrt(four_kt / (k * (body + heads)) * width)}


# deck

def bench_control(path=BENCH):
    """The .control block of the noise bench, which sweeps v(out) against iinput and
    prints in_rms in nA."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror or error}") from None
    match = re.search(r"^\.control\s*$.*?^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CheckError(f"{path}: no .control block")
    control = match.group(0)
    if "iinput" not in control or FIGURE not in control:
        raise CheckError(f"{path}: the .control block sweeps no iinput or prints no {FIGURE}")

    # what is checked here must also be what the bench places across R_F
    for name in ("rf_noise", "rf_correction"):
        placed = rf"^x\w+\s+in\s+out\s+{name}\s+segments=\{{tia3_rf_segments\}}\s+l=\{{tia3_rf_l\}}\s*$"
        if not re.search(placed, text, re.MULTILINE | re.IGNORECASE):
            raise CheckError(f"{path}: no {name} from in to out with the design's segments and length")
    return control


def noise_deck(title, header, library, control, segments, length):
    # The bench's input source and output node drive a noiseless load alone, so the
    # input-referred noise is the current that rf_noise puts across it.
    return "\n".join([
        title, header,
        f".include {Path(library).resolve()}",
        "iinput 0 out dc 0 ac 1",
        f"rload out 0 {LOAD_OHM!r} noisy=0",
        f"xbody out 0 rf_noise segments={segments} l={length!r}",
        control, ".end", ""])


# rows

def noise_row(args, name, corner, header, control):
    figures = hand_noise(corner, args.segments, args.length)
    title = f"rf_noise of {args.segments} x {args.length:g} um at {name}, written by checks/rf_noise.py"
    deck = noise_deck(title, header, args.library, control, args.segments, args.length)
    simulated = run_deck(args, Path(args.out) / name, deck, [FIGURE])[FIGURE] * 1e-9
    return compare(name, corner["temperature"], corner["res"], simulated, figures)


def compare(name, temperature, res, simulated, figures):
    error = simulated / figures["hand"] - 1
    return {"corner": name, "temperature": temperature, "res": res, "simulated": simulated, "error": error,
            "verdict": judge(error, LIMIT), **figures}


def worst(rows):
    """The row furthest from its hand figure, the first of equals; a figure that is not a
    number is furthest."""
    found = None
    for row in rows:
        distance = abs(row["error"]) if math.isfinite(row["error"]) else math.inf
        if found is None or distance > found[0]:
            found = (distance, row)
    return found[1] if found else None


# command line

def ready(args):
    if shutil.which(args.ngspice) is None:
        raise CheckError(f"{args.ngspice}: not found")
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release --locked first")
    if not Path(args.library).is_file():
        raise CheckError(f"{args.library}: missing")
    sizes(args)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", help="the design's sizes as the netlister writes them (tia3_values.spice)")
    parser.add_argument("--segments", type=float, help="segments of the string, in place of --values")
    parser.add_argument("--length", type=float, help="length of one segment in um, in place of --values")
    parser.add_argument("--corner", action="append", help=f"a corner, repeated ({', '.join(CORNERS)})")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml", help="the corner set")
    parser.add_argument("--library", default=str(LIBRARY), help="the file that holds rf_noise")
    parser.add_argument("--bench", default=str(BENCH), help="the deck whose .control block is run")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="build/rf_noise")
    args = parser.parse_args(argv)
    names = list(dict.fromkeys(args.corner or CORNERS))
    args.corners = Path(args.corners).resolve()
    start = time.monotonic()

    try:
        ready(args)
        control = bench_control(args.bench)
        corners = headers(args, names)
    except CheckError as error:
        print(f"rf_noise: {error}", file=sys.stderr)
        return 2

    rows, problems = [], []
    for name in names:
        try:
            rows.append(noise_row(args, name, *corners[name], control))
        except CheckError as error:
            problems.append(f"{name}: {error}")

    print(f"rf_noise: the body of {args.segments} x {args.length:g} um, {BAND[0]:g} to {BAND[1]:g} Hz, "
          f"rf_noise of {args.library} through the .control block of {args.bench}")
    print(f"{'corner':13s} {'temp C':>6s} {'res':>4s} {'k':>8s} {'ngspice nA':>10s} {'by hand nA':>10s} "
          f"{'error %':>8s} {'limit %':>7s}  {'verdict':7s} {'4kT/kR_F nA':>11s}")
    for row in rows:
        print(f"{row['corner']:13s} {row['temperature']:6g} {row['res']:>4s} {row['k']:8.5f} "
              f"{row['simulated'] * 1e9:10.4f} {row['hand'] * 1e9:10.4f} {100 * row['error']:+8.4f} "
              f"{100 * LIMIT:7g}  {row['verdict']:7s} {row['reference'] * 1e9:11.4f}")
    print("rf_noise: by hand is sqrt(4kT k R_body/(k R_body + R_heads)^2 x band); the last column, "
          "sqrt(4kT/(k R_F) x band), is for reference and is not judged")
    furthest = worst(rows)
    if furthest:
        print(f"rf_noise: furthest from hand {100 * furthest['error']:+.4f} % at {furthest['corner']}")
    for problem in problems:
        print(f"rf_noise: {problem}", file=sys.stderr)

    failing = [row for row in rows if row["verdict"] == "FAIL"]
    print(f"rf_noise: {len(rows)} figures in {time.monotonic() - start:.1f} s, {len(failing)} beyond the limit, "
          f"{len(problems)} runs failed")
    return 1 if failing or problems else 0


if __name__ == "__main__":
    sys.exit(main())
