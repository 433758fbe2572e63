#!/usr/bin/env python3
"""An xhigh_po string and a MIM subcircuit of a netlist against the kit's formulas by hand."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_lengths import CheckError, run_sizer
from model_ac import parse_output

ROOT = Path(__file__).resolve().parent.parent
RF_CORRECTION = ROOT / "benches" / "rf_temperature.spice"

CURRENT = 10e-6
FREQUENCY = 1e6
CORRECTED_LIMIT = 0.01
STRING_LIMIT = 0.03
# An extracted MIM also holds the fringe between its plates' met3 and met4 beside capm,
# about 4.3 % of a 3 by 3 um plate, which the model leaves out.
MIM_LIMIT = 0.06
TIMEOUT_S = 300

STRING_PORTS = ("a", "b", "sub")
MIM_PORTS = ("top", "bottom")

# continuous/models_resistors.spice, subckt sky130_fd_pr__res_xhigh_po (lines 161 to 199),
# at w = 0.35 um of sky130_fd_pr__res_xhigh_po_0p35
WIDTH = 0.35
LENGTH_BIAS = 0.0592
WIDTH_BIAS = 0.056
CROWDING_SLOPE = 0.0672
CROWDING_WIDTH = 0.69
HEAD_RESISTANCE_WIDTH = 188.2
HEAD_WIDTH = 1.41

# model resbody (line 195) and model reshead (line 197), both with tnom = 25
BODY_TC1 = -1.47e-3
BODY_TC1_PER_SHEET_OHM = -5e-7
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TNOM = 25.0

# parameters_res_{nom,high,low}.spice lines 18 and 19, and parameters_fet_*.spice line 19
SHEET_RESISTANCE = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_SCALE = {"nom": 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "sf": 0.0, "fs": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}

# continuous/models_capacitors.spice, subckt sky130_fd_pr__cap_mim_m3_1 (lines 101 to 111),
# C = ca (w + dw)(l + dw), with ca in F/um2 and dw in um from parameters_cap_{nom,high,low}.spice
# lines 20 and 21
MIM_AREA_CAP = {"nom": 2e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_DW = {"nom": 0.15, "high": 0.245, "low": 0.055}


# corner

def read_corner(name, header):
    """Temperature, process and resistor and capacitor spread of a corner's model header."""
    source = f"ocaline-sizer models {name}"
    found = {}
    for key, pattern in (("temperature", r"^\.temp\s+(\S+)\s*$"),
                         ("process", r"parameters_fet_(\w+)\.spice"),
                         ("res", r"parameters_res_(\w+)\.spice"),
                         ("cap", r"parameters_cap_(\w+)\.spice")):
        match = re.search(pattern, header, re.MULTILINE)
        if not match:
            raise CheckError(f"{source}: the header has no {key}")
        found[key] = match.group(1)
    try:
        found["temperature"] = float(found["temperature"])
    except ValueError:
        raise CheckError(f"{source}: .temp {found['temperature']} is not a number") from None
    for key, known in (("process", POLY_CD), ("res", SHEET_RESISTANCE), ("cap", MIM_AREA_CAP)):
        if found[key] not in known:
            raise CheckError(f"{source}: {key} {found[key]!r} is none of {', '.join(known)}")
    return found


# hand figures

def body_factor(corner):
    rise = corner["temperature"] - TNOM
    tc1 = BODY_TC1 + BODY_TC1_PER_SHEET_OHM * SHEET_RESISTANCE[corner["res"]]
    return 1 + tc1 * rise + BODY_TC2 * rise * rise


def string_by_hand(corner, segments, length):
    """R_body at tnom and R_heads at the corner's temperature of a string, in Ohm."""
    conducting = (WIDTH - WIDTH_BIAS + 2 * POLY_CD[corner["process"]]
                  - CROWDING_SLOPE * max(CROWDING_WIDTH - WIDTH, 0))
    rise = corner["temperature"] - TNOM
    body = segments * SHEET_RESISTANCE[corner["res"]] * (length - LENGTH_BIAS) / conducting
    head = HEAD_RESISTANCE_WIDTH / (conducting + HEAD_WIDTH) * HEAD_SCALE[corner["res"]]
    heads = 2 * segments * head * (1 + HEAD_TC1 * rise + HEAD_TC2 * rise * rise)
    return body, heads


def mim_by_hand(corner, width, length):
    """Area, perimeter and corner terms of C = ca (w + dw)(l + dw), in F."""
    area_cap, dw = MIM_AREA_CAP[corner["cap"]], MIM_DW[corner["cap"]]
    return area_cap * width * length, area_cap * dw * (width + length), area_cap * dw * dw


# netlist

def read_subckt(path, name):
    """The port names of subcircuit `name` in a netlist file."""
    try:
        text = Path(path).read_bytes().decode()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a text netlist") from None

    # continuation lines join the line before
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    names, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CheckError(f"{path}: a .subckt line has no name")
            if inside:
                raise CheckError(f"{path}: {name} has no .ends before the next .subckt")
            names.append(words[1])
            if words[1].lower() == name.lower():
                ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            return ports
    if inside:
        raise CheckError(f"{path}: {name} has no .ends")
    known = ", ".join(names) if names else "none"
    raise CheckError(f"{path}: there is no subcircuit {name} (the file holds {known})")


def check_ports(path, name, given, found, roles):
    if sorted(given) != sorted(roles):
        raise CheckError(f"{name}: the ports given ({' '.join(given)}) must be {', '.join(roles)} in some order")
    if [port.lower() for port in found] != list(given):
        raise CheckError(f"{path}: {name} has ports {' '.join(found) or 'none'}, not {' '.join(given)}")


# runs

def run_ngspice(ngspice, folder, text, init="", timeout=TIMEOUT_S):
    """One ngspice run on one thread in its own folder, emptied first, and the deck's path and
    what it printed. `init` adds lines to the run's .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    deck = folder / "deck.sp"
    deck.write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise CheckError(f"{deck}: ngspice took more than {timeout} s") from None
    except OSError as error:
        raise CheckError(f"{ngspice}: {error.strerror or error}") from None
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    bad = [line.strip() for line in output.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0:
        raise CheckError(f"{deck}: ngspice exited with {result.returncode}{f' ({bad[0]})' if bad else ''}")
    if bad:
        raise CheckError(f"{deck}: {bad[0]}")
    return deck, result.stdout


def run_deck(args, folder, text, names):
    """One ngspice run on one thread in its own folder, and each figure that it printed."""
    deck, printed = run_ngspice(args.ngspice, folder, text)
    return parse_output(printed, names, deck)


def string_deck(args, header, corrected):
    nodes = {"a": "a", "b": "0", "sub": "0"}
    title = f"{args.subckt} at {CURRENT * 1e6:g} uA{', corrected' if corrected else ''}, written by checks/rf_string.py"
    lines = [title,
             header,
             f".include {RF_CORRECTION}",
             f".include {Path(args.netlist).resolve()}",
             f".param current={CURRENT!r}",
             f"xstring {' '.join(nodes[port] for port in args.ports)} {args.subckt}",
             "istring 0 a dc {current}",
             "bk k 0 v = rf_body_factor(temper)"]
    if corrected:
        lines.append(f"xk a 0 rf_correction segments={args.segments} l={args.length!r}")
    lines += [".control", "op", f"let r_string = v(a) / {CURRENT!r}", "let body_factor = v(k)",
              "print r_string body_factor", ".endc", ".end", ""]
    return "\n".join(lines)


def mim_deck(args, header):
    netlist, name = args.mim
    lines = [f"{name} at {FREQUENCY / 1e6:g} MHz, written by checks/rf_string.py",
             header,
             f".include {Path(netlist).resolve()}",
             f"xmim {' '.join(args.mim_ports)} {name}",
             "vtop top 0 dc 0 ac 1",
             "vbottom bottom 0 dc 0",
             ".control",
             f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}",
             # the current through the bottom plate's source leaves out whatever the top
             # plate couples to ground, which an extracted cell can carry
             f"let c_mim = imag(i(vbottom)) / (2 * pi * {FREQUENCY!r})",
             "print c_mim", ".endc", ".end", ""]
    return "\n".join(lines)


def judge(error, limit):
    return "pass" if math.isfinite(error) and abs(error) <= limit else "FAIL"


def string_row(args, name, corner, header, corrected, wiring=0.0):
    """One DC run; `wiring` is what the uncorrected run at tt read beyond the hand figure,
    which the corrected runs add to theirs."""
    folder = Path(args.out) / f"{args.subckt}_{name}{'_corrected' if corrected else ''}"
    figures = run_deck(args, folder, string_deck(args, header, corrected), ["r_string", "body_factor"])
    body, heads = string_by_hand(corner, args.segments, args.length)
    k = body_factor(corner) if corrected else 1.0
    hand = k * body + heads + wiring
    error = figures["r_string"] / hand - 1
    limit = CORRECTED_LIMIT if corrected else STRING_LIMIT
    return {"corner": name, "temperature": corner["temperature"], "corrected": corrected, "k": k, "wiring": wiring,
            "k_ngspice": figures["body_factor"], "read": figures["r_string"], "hand": hand, "error": error,
            "limit": limit, "verdict": judge(error, limit)}


def mim_row(args, corner, header):
    netlist, name = args.mim
    folder = Path(args.out) / f"{name}_tt"
    capacitance = run_deck(args, folder, mim_deck(args, header), ["c_mim"])["c_mim"]
    area, perimeter, corners = mim_by_hand(corner, args.mim_w, args.mim_l)
    hand = area + perimeter + corners
    error = capacitance / hand - 1
    return {"read": capacitance, "hand": hand, "area": area, "perimeter": perimeter, "corners": corners,
            "error": error, "verdict": judge(error, MIM_LIMIT)}


# command line

def headers(args, names):
    found = {}
    for name in dict.fromkeys(names):
        header = run_sizer(args.sizer, ["models", name, "--corners", str(args.corners), "--root", str(ROOT)])
        found[name] = (read_corner(name, header), header)
    return found


def design_values(path):
    """The `.param NAME=VALUE` pairs of the netlister's sizes file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if not line.lower().startswith(".param "):
            raise CheckError(f"{path}:{number}: not a .param line: {line}")
        for pair in line.split()[1:]:
            name, _, value = pair.partition("=")
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise CheckError(f"{path}:{number}: {pair} is not NAME=NUMBER")
    return values


def sizes(args):
    """Fills the string's and the MIM's sizes from --values where they are not given."""
    if args.values is None:
        if args.segments is None or args.length is None:
            raise CheckError("give --values, or --segments and --length")
        return
    values = design_values(args.values)

    def value(name):
        if name.lower() not in values:
            raise CheckError(f"{args.values}: no {name}")
        return values[name.lower()]

    if args.segments is None:
        segments = value(f"{args.subckt}_segments")
        if segments != int(segments):
            raise CheckError(f"{args.values}: {args.subckt}_segments = {segments:g} is not a count")
        args.segments = int(segments)
    if args.length is None:
        args.length = value(f"{args.subckt}_l")
    if args.mim:
        name = args.mim[1]
        if args.mim_w is None:
            args.mim_w = value(f"{name}_w")
        if args.mim_l is None:
            args.mim_l = value(f"{name}_l")


def ready(args):
    if shutil.which(args.ngspice) is None:
        raise CheckError(f"{args.ngspice}: not found")
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release --locked first")
    if not RF_CORRECTION.is_file():
        raise CheckError(f"{RF_CORRECTION}: missing")
    check_ports(args.netlist, args.subckt, args.ports, read_subckt(args.netlist, args.subckt), STRING_PORTS)
    if args.mim:
        netlist, name = args.mim
        check_ports(netlist, name, args.mim_ports, read_subckt(netlist, name), MIM_PORTS)

    sizes(args)
    if args.segments < 1:
        raise CheckError(f"--segments {args.segments}: a string needs at least one segment")
    if not (math.isfinite(args.length) and args.length > LENGTH_BIAS):
        raise CheckError(f"--length {args.length}: the model's leff = l - {LENGTH_BIAS} um must be positive")
    if args.mim:
        if args.mim_w is None or args.mim_l is None:
            raise CheckError(f"{name}: --mim needs --mim-w and --mim-l")
        if not all(math.isfinite(x) and x > 0 for x in (args.mim_w, args.mim_l)):
            raise CheckError(f"{name}: {args.mim_w} by {args.mim_l} um is not a capacitor")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="a SPICE netlist that holds the string")
    parser.add_argument("subckt", help="the string's subcircuit")
    parser.add_argument("--ports", nargs="+", default=list(STRING_PORTS), type=str.lower,
                        help="the string's ports in the subcircuit's order (a, b, sub)")
    parser.add_argument("--values", help="the design's sizes as the netlister writes them (DESIGN_values.spice), "
                        "in place of --segments, --length, --mim-w and --mim-l")
    parser.add_argument("--segments", type=int, help="segments of sky130_fd_pr__res_xhigh_po_0p35")
    parser.add_argument("--length", type=float, help="length of one segment in um")
    parser.add_argument("--mim", nargs=2, metavar=("NETLIST", "SUBCKT"), help="a MIM subcircuit to check at tt")
    parser.add_argument("--mim-ports", nargs="+", default=list(MIM_PORTS), type=str.lower,
                        help="the MIM's ports in the subcircuit's order (top, bottom)")
    parser.add_argument("--mim-w", type=float, help="MIM width in um")
    parser.add_argument("--mim-l", type=float, help="MIM length in um")
    parser.add_argument("--corner", action="append", help="a corner of the corrected DC run, repeated (ss and ff)")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml", help="the corner set")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="build/rf_string")
    args = parser.parse_args(argv)
    args.corner = list(dict.fromkeys(args.corner or ["ss", "ff"]))
    args.corners = Path(args.corners).resolve()
    start = time.monotonic()

    try:
        ready(args)
        corners = headers(args, [*args.corner, "tt"])
    except CheckError as error:
        print(f"rf_string: {error}", file=sys.stderr)
        return 2

    # tt first, since the corrected runs take the wiring from it
    rows, problems = [], []
    try:
        plain = string_row(args, "tt", *corners["tt"], corrected=False)
        rows.append(plain)
        wiring = plain["read"] - plain["hand"]
    except CheckError as error:
        problems.append(str(error))
        wiring = None
    for name in args.corner:
        if wiring is None:
            problems.append(f"{name}: not run, because the run at tt failed")
            continue
        try:
            rows.append(string_row(args, name, *corners[name], corrected=True, wiring=wiring))
        except CheckError as error:
            problems.append(str(error))
    mim = None
    if args.mim:
        try:
            mim = mim_row(args, *corners["tt"])
        except CheckError as error:
            problems.append(str(error))

    print(f"rf_string: {args.subckt} of {args.netlist}, {args.segments} segments of {args.length:g} um, "
          f"{CURRENT * 1e6:g} uA")
    print(f"{'corner':8s} {'temp C':>6s} {'k':>8s} {'ngspice':>8s} {'v/I Ohm':>10s} {'by hand':>10s} "
          f"{'wiring':>8s} {'error %':>8s} {'limit %':>7s}")
    for row in rows:
        k = (f"{row['k']:8.5f} {row['k_ngspice']:8.5f}" if row["corrected"] else f"{'none':>8s} {'':8s}")
        print(f"{row['corner']:8s} {row['temperature']:6g} {k} {row['read']:10.1f} {row['hand']:10.1f} "
              f"{row['wiring']:8.1f} {100 * row['error']:+8.3f} {100 * row['limit']:7g}  {row['verdict']}")
    print("rf_string: by hand is k R_body + R_heads, plus for the corrected runs the wiring that the run at tt "
          "read beyond its own hand figure")
    if mim:
        print(f"rf_string: {args.mim[1]} of {args.mim[0]}, {args.mim_w:g} x {args.mim_l:g} um at tt: "
              f"{mim['read'] * 1e15:.4f} fF against {mim['hand'] * 1e15:.4f} fF by hand "
              f"(area {mim['area'] * 1e15:.4f}, perimeter {mim['perimeter'] * 1e15:.4f}, "
              f"corners {mim['corners'] * 1e15:.4f} fF), {100 * mim['error']:+.3f} %, limit {100 * MIM_LIMIT:g} %  "
              f"{mim['verdict']}")
    for problem in problems:
        print(f"rf_string: {problem}", file=sys.stderr)

    failing = [row for row in rows if row["verdict"] == "FAIL"] + ([mim] if mim and mim["verdict"] == "FAIL" else [])
    figures = len(rows) + (1 if mim else 0)
    print(f"rf_string: {figures} figures in {time.monotonic() - start:.1f} s, {len(failing)} beyond their limits, "
          f"{len(problems)} runs failed")
    return 1 if failing or problems else 0


if __name__ == "__main__":
    sys.exit(main())
