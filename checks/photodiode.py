#!/usr/bin/env python3
"""The junction capacitance of a photodiode tile, schematic and extracted, against the kit's formulas by hand."""
import argparse
import ast
import fnmatch
import math
import operator
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_lengths import CheckError, run_sizer
from rf_string import design_values, judge, read_subckt, run_deck

ROOT = Path(__file__).resolve().parent.parent

CORNER = "tt"
BIAS = 0.6
FREQUENCY = 1e6
SCHEMATIC_LIMIT = 0.01
# An extracted tile also holds the anode's wiring to the cathode and to vss, about 4.9 fF
# or 2.5 % on the default tile, which the model leaves out.
EXTRACTED_LIMIT = 0.05

PORTS = ("anode", "cathode", "vss")
DEVICE = "sky130_fd_pr__diode_pd2nw_05v5"
COEFFICIENTS = ("cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp")

# ngspice ignores the model's tref = 30 and refers cta, ctp, tpb and tphp to its own tnom of
# 27 C, as single diodes at 27 and 85 C show. At 27 C that reads 0.18 % above tref = 30.
TNOM = 27.0

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
SPREADS = ("gauss", "agauss")


# kit files

def included(header, pattern):
    """The file that the corner's model header includes under a name like `pattern`."""
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and fnmatch.fnmatch(Path(words[1]).name, pattern):
            return Path(words[1])
    raise CheckError(f"ocaline-sizer models {CORNER}: the header includes no {pattern}")


def kit_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {getattr(error, 'strerror', None) or error}") from None


def evaluate(text, known):
    """A kit expression of numbers, parameters already read and + - * /. A Monte Carlo
    spread (gauss, agauss) takes its mean, which is the nominal value."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in known:
                raise ValueError(f"{node.id} is not known here")
            return known[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in SPREADS
                and len(node.args) == 3 and not node.keywords):
            return value(node.args[0])
        raise ValueError(f"{ast.unparse(node)} is not a number")

    try:
        result = value(ast.parse(text.replace("{", "(").replace("}", ")"), mode="eval").body)
    except SyntaxError:
        raise ValueError("it does not parse") from None
    except ZeroDivisionError:
        raise ValueError("it divides by zero") from None
    if not math.isfinite(result):
        raise ValueError("it is not finite")
    return result


def kit_parameter(path, name, known):
    """A parameter that a kit file sets on a line of its own, `.param NAME = EXPR` or `+ NAME = EXPR`."""
    pattern = re.compile(rf"^\s*(?:\.param\s+|\+\s*)?{name}\s*=\s*(.*?)\s*$", re.IGNORECASE)
    found = [(number, match.group(1)) for number, line in enumerate(kit_lines(path), 1)
             if (match := pattern.match(line))]
    if not found:
        raise CheckError(f"{path}: no {name}")
    if len(found) > 1:
        raise CheckError(f"{path}: {name} is set on lines {' and '.join(str(number) for number, _ in found)}")
    number, text = found[0]
    try:
        return evaluate(text, known)
    except ValueError as error:
        raise CheckError(f"{path}:{number}: {name} = {text}, where {error}") from None


def diode_model(path):
    """The .model card inside the kit's subcircuit of the diode, each value's line and text by its name."""
    lines = kit_lines(path)
    start = next((number for number, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", DEVICE]), None)
    if start is None:
        raise CheckError(f"{path}: no subcircuit {DEVICE}")
    card, inside = {}, False
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].lower() == ".model":
            if inside or len(words) < 3 or words[2].lower() != "d":
                raise CheckError(f"{path}:{number}: {DEVICE} must hold one diode .model, not {line.strip()}")
            inside = True
        elif inside and words[0] == "+":
            name, equals, text = " ".join(words[1:]).partition("=")
            name = name.strip().lower()
            if not equals or not name:
                raise CheckError(f"{path}:{number}: not NAME = VALUE: {line.strip()}")
            card[name] = (number, text.strip())
        elif inside:
            break
    if not inside:
        raise CheckError(f"{path}: {DEVICE} has no .model")
    return card


def kit_model(header):
    """The diode's capacitance coefficients as the corner's header sets them, cj in F/um2 and
    cjsw in F/um because the kit scales them by 1e-12 and 1e-6."""
    known = {}
    for line in header.splitlines():
        words = line.split()
        if words[:1] == [".param"]:
            for pair in words[1:]:
                name, _, text = pair.partition("=")
                try:
                    known[name.lower()] = float(text)
                except ValueError:
                    raise CheckError(f"ocaline-sizer models {CORNER}: {pair} is not NAME=NUMBER") from None

    # parameters_fet_*.spice line 24 and models_global.spice line 45
    known["sw_psd_nw_cj"] = kit_parameter(included(header, "parameters_fet_*.spice"), "sw_psd_nw_cj", known)
    known["sw_func_psd_nw_cj"] = kit_parameter(included(header, "models_global.spice"), "sw_func_psd_nw_cj", known)

    path = included(header, "models_diodes.spice")
    card = diode_model(path)
    missing = [name for name in ("level", "tlevc", *COEFFICIENTS) if name not in card]
    if missing:
        raise CheckError(f"{path}: the .model of {DEVICE} has no {', '.join(missing)}")
    model = {}
    for name in ("level", "tlevc", *COEFFICIENTS):
        number, text = card[name]
        try:
            model[name] = evaluate(text, known)
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {name} = {text}, where {error}") from None
    if model["level"] != 3 or model["tlevc"] != 1:
        raise CheckError(f"{path}: {DEVICE} is level {model['level']:g} with tlevc = {model['tlevc']:g}, "
                         "and the hand figure follows level 3 with tlevc = 1")
    return {name: model[name] for name in COEFFICIENTS}


def read_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)\s*$", header, re.MULTILINE)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise CheckError(f"ocaline-sizer models {CORNER}: the header has no numeric .temp") from None


# hand figure

def by_hand(model, temperature, area, perimeter):
    """Area and perimeter terms of the junction capacitance at BIAS of reverse bias, in F."""
    rise = temperature - TNOM
    cj = model["cj"] * (1 + model["cta"] * rise)
    cjsw = model["cjsw"] * (1 + model["ctp"] * rise)
    pb = model["pb"] - model["tpb"] * rise
    php = model["php"] - model["tphp"] * rise
    return (cj * area / (1 + BIAS / pb) ** model["mj"],
            cjsw * perimeter / (1 + BIAS / php) ** model["mjsw"])


# runs

def deck(args, header, netlist, ports):
    nodes = {"anode": "anode", "cathode": "cathode", "vss": "0"}
    lines = [f"{args.subckt} at {BIAS:g} V of reverse bias and {FREQUENCY / 1e6:g} MHz, written by checks/photodiode.py",
             header,
             f".include {Path(netlist).resolve()}",
             # not `frequency`, which names the scale vector of the .ac plot
             f".param bias={BIAS!r} f_ac={FREQUENCY!r}",
             ".csparam f_ac={f_ac}",
             f"xdiode {' '.join(nodes[port] for port in ports)} {args.subckt}",
             "vanode anode 0 dc 0 ac 1",
             "vcathode cathode 0 dc {bias}",
             ".control",
             "ac lin 1 $&f_ac $&f_ac",
             # the anode's source carries its coupling to the cathode and to vss alike. Only its
             # susceptance is read, because an in-phase current would inflate the magnitude.
             "let c_anode = -imag(i(vanode)) / (2 * pi * real(frequency))",
             "print c_anode", ".endc", ".end", ""]
    return "\n".join(lines)


def row(args, kind, netlist, ports, hand, limit):
    folder = Path(args.out) / f"{args.subckt}_{kind}"
    capacitance = run_deck(args, folder, deck(args, args.header, netlist, ports), ["c_anode"])["c_anode"]
    error = capacitance / hand - 1
    return {"kind": kind, "read": capacitance, "error": error, "limit": limit, "verdict": judge(error, limit)}


# command line

def subckt_ports(path, name):
    found = read_subckt(path, name)
    if sorted(port.lower() for port in found) != sorted(PORTS):
        raise CheckError(f"{path}: {name} has ports {' '.join(found) or 'none'}, not {', '.join(PORTS)}")
    return [port.lower() for port in found]


def sizes(args):
    """Fills the tile's fingers, width and length from --values where they are not given."""
    if args.values is None:
        if None in (args.fingers, args.width, args.length):
            raise CheckError("give --values, or --fingers, --width and --length")
        return
    values = design_values(args.values)

    def value(key):
        key = f"{args.subckt}_{key}"
        if key.lower() not in values:
            raise CheckError(f"{args.values}: no {key}")
        return values[key.lower()]

    if args.fingers is None:
        fingers = value("fingers")
        if fingers != int(fingers):
            raise CheckError(f"{args.values}: {args.subckt}_fingers = {fingers:g} is not a count")
        args.fingers = int(fingers)
    if args.width is None:
        args.width = value("w")
    if args.length is None:
        args.length = value("l")


def ready(args):
    if shutil.which(args.ngspice) is None:
        raise CheckError(f"{args.ngspice}: not found")
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release --locked first")
    args.ports = subckt_ports(args.netlist, args.subckt)
    if args.extracted:
        args.extracted_ports = subckt_ports(args.extracted, args.subckt)

    sizes(args)
    if args.fingers < 1:
        raise CheckError(f"--fingers {args.fingers}: a photodiode needs at least one finger")
    if not (math.isfinite(args.extracted_limit) and args.extracted_limit > 0):
        raise CheckError(f"--extracted-limit {args.extracted_limit:g}: not a percentage above 0")
    if not all(math.isfinite(x) and x > 0 for x in (args.width, args.length)):
        raise CheckError(f"{args.subckt}: fingers of {args.width} by {args.length} um are not a diode")

    args.header = run_sizer(args.sizer, ["models", CORNER, "--corners", str(args.corners), "--root", str(ROOT)])
    args.temperature = read_temperature(args.header)
    args.model = kit_model(args.header)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the schematic netlist that holds the tile")
    parser.add_argument("subckt", help="the tile's subcircuit, with ports anode, cathode and vss")
    parser.add_argument("--extracted", help="an extracted netlist of the same subcircuit")
    parser.add_argument("--values", help="the design's sizes as the netlister writes them (DESIGN_values.spice), "
                        "in place of --fingers, --width and --length")
    parser.add_argument("--fingers", type=int, help="anode fingers of sky130_fd_pr__diode_pd2nw_05v5")
    parser.add_argument("--width", type=float, help="finger width in um")
    parser.add_argument("--length", type=float, help="finger length in um")
    parser.add_argument("--extracted-limit", type=float, default=100 * EXTRACTED_LIMIT,
                        help="how far the extraction may lie above or below the hand figure, in percent")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml", help="the corner set")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="build/photodiode")
    args = parser.parse_args(argv)
    args.corners = Path(args.corners).resolve()
    start = time.monotonic()

    try:
        ready(args)
    except CheckError as error:
        print(f"photodiode: {error}", file=sys.stderr)
        return 2

    area = args.fingers * args.width * args.length
    perimeter = args.fingers * 2 * (args.width + args.length)
    area_term, perimeter_term = by_hand(args.model, args.temperature, area, perimeter)
    hand = area_term + perimeter_term

    rows, problems = [], []
    runs = [("schematic", args.netlist, args.ports, SCHEMATIC_LIMIT)]
    if args.extracted:
        runs.append(("extracted", args.extracted, args.extracted_ports, args.extracted_limit / 100))
    for kind, netlist, ports, limit in runs:
        try:
            rows.append(row(args, kind, netlist, ports, hand, limit))
        except CheckError as error:
            problems.append(str(error))

    print(f"photodiode: {args.subckt}, {args.fingers} fingers of {args.width:g} x {args.length:g} um, "
          f"{BIAS:g} V of reverse bias at {FREQUENCY / 1e6:g} MHz, {CORNER} at {args.temperature:g} C")
    print(f"photodiode: by hand {hand * 1e15:.3f} fF, of which area {area:g} um2 gives {area_term * 1e15:.3f} fF "
          f"and perimeter {perimeter:g} um gives {perimeter_term * 1e15:.3f} fF")
    print(f"{'netlist':10s} {'C fF':>9s} {'by hand':>9s} {'error %':>8s} {'limit %':>7s}")
    for entry in rows:
        print(f"{entry['kind']:10s} {entry['read'] * 1e15:9.3f} {hand * 1e15:9.3f} {round(100 * entry['error'], 3) + 0.0:+8.3f} "
              f"{100 * entry['limit']:7g}  {entry['verdict']}")
    for problem in problems:
        print(f"photodiode: {problem}", file=sys.stderr)

    failing = [entry for entry in rows if entry["verdict"] == "FAIL"]
    print(f"photodiode: {len(rows)} figures in {time.monotonic() - start:.1f} s, {len(failing)} beyond their limits, "
          f"{len(problems)} runs failed")
    if problems:
        return 2
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
