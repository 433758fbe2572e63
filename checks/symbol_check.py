#!/usr/bin/env python3
"""tia3's xschem symbol in its testbench, simulated on the extracted block, against the ac bench's figures."""
import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_rf import BENCH, CONFIG, bench_figures, needed, netlist_line, run_signoff
from gmid_lengths import CheckError, run_sizer
from rf_string import RF_CORRECTION, judge, read_subckt, run_deck

ROOT = Path(__file__).resolve().parent.parent

BLOCK = "tia3"
DARK = 0.0
# The testbench and the ac bench hold the same circuit, sweep and measures, so they agree to
# a few digits. The limits leave room for the rounding of signoff's printout, and are tight
# because a deck without rf_correction reads Z only 0.47 % high and the bandwidth 0.66 % low.
Z_LIMIT = 0.001
BANDWIDTH_LIMIT = 0.002
TIMEOUT_S = 120


# xschem

def netlist_testbench(args):
    """The spice netlist that xschem writes of the testbench in batch mode."""
    testbench = Path(args.testbench).resolve()
    if not testbench.is_file():
        raise CheckError(f"{args.testbench}: no such testbench")
    if shutil.which(args.xschem) is None:
        raise CheckError(f"{args.xschem}: not found")

    # xschem exits 1 without a netlist where HOME has no .xschem, so it gets a HOME of its
    # own, and its undo buffer stays in memory so that runs side by side do not share one.
    out = Path(args.out).resolve() / "xschem"
    if out.exists():
        shutil.rmtree(out)
    (out / "home" / ".xschem").mkdir(parents=True)
    log = out / "xschem.log"
    command = [args.xschem, "-n", "-s", "-q", "-x", "--no_x", "--tcl", "set undo_type memory",
               "-o", str(out), "-l", str(log), testbench.name]

    # the testbench's folder holds the xschemrc that finds tia3.sym
    try:
        result = subprocess.run(command, cwd=testbench.parent, capture_output=True, text=True, timeout=TIMEOUT_S,
                                env=dict(os.environ, HOME=str(out / "home")))
    except subprocess.TimeoutExpired:
        raise CheckError(f"{' '.join(command)}: took more than {TIMEOUT_S} s") from None
    except OSError as error:
        raise CheckError(f"{' '.join(command)}: {error.strerror or error}") from None
    netlist = out / f"{testbench.stem}.spice"
    if result.returncode != 0:
        printed = (log.read_text(errors="replace") if log.is_file() else "") + result.stdout + result.stderr
        lines = [line.strip() for line in printed.splitlines() if line.strip()]
        shown = [line for line in lines if line.lower().startswith(("error", "warning"))] or lines[-5:]
        raise CheckError("\n".join([f"xschem on {args.testbench} exited with {result.returncode}", *shown[:5]]))
    if not netlist.is_file():
        raise CheckError(f"xschem on {args.testbench} wrote no {netlist.name}")
    return netlist


def netlist_lines(path):
    """The netlist's lines with continuations joined."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def block_nodes(lines, source):
    """The nodes of the one instance of BLOCK in the testbench's netlist."""
    missing = [line.strip() for line in lines if "IS MISSING" in line]
    if missing:
        raise CheckError(f"{source}: xschem found no symbol for {missing[0].lstrip('* ')}")
    # the block's netlist is ours and the extraction's, and a second definition would shadow it
    defined = [line for line in lines if line.split()[:2] and line.split()[0].lower() == ".subckt"
               and line.split()[1].lower() == BLOCK]
    if defined:
        raise CheckError(f"{source}: xschem netlisted a schematic under the symbol ({defined[0].strip()})")
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0].lower() == "x" and words[-1].lower() == BLOCK:
            found.append(words)
    if len(found) != 1:
        names = ", ".join(words[0] for words in found)
        raise CheckError(f"{source}: {len(found)} instances of {BLOCK}{f' ({names})' if names else ''}, not one")
    return found[0][0], [node.lower() for node in found[0][1:-1]]


def ac_magnitude(lines, source):
    """The AC magnitude of the testbench's one current source."""
    found = [line.split() for line in lines if line.strip() and line.strip()[0].lower() == "i"]
    if len(found) != 1:
        raise CheckError(f"{source}: {len(found)} current sources, not one")
    words = [word.lower() for word in found[0]]
    if "ac" not in words or words.index("ac") + 1 >= len(words):
        raise CheckError(f"{source}: {found[0][0]} has no AC magnitude")
    text = words[words.index("ac") + 1]
    try:
        magnitude = float(text)
    except ValueError:
        raise CheckError(f"{source}: {found[0][0]} has an AC magnitude of {text}, not a number") from None
    if not (math.isfinite(magnitude) and magnitude > 0):
        raise CheckError(f"{source}: {found[0][0]} has an AC magnitude of {text}")
    return magnitude


def placed_values(lines, source):
    """The source, load and supply must reach the testbench as the specification's parameters."""
    wanted = [("c", ["in", "0"], "{csource}"), ("c", ["out", "0"], "{cload}"), ("v", ["vdd", "0"], "{vdd}")]
    for kind, nodes, value in wanted:
        found = [line.split() for line in lines
                 if line.strip() and line.strip()[0].lower() == kind and len(line.split()) > 3
                 and sorted(word.lower() for word in line.split()[1:3]) == sorted(nodes)]
        if len(found) != 1:
            raise CheckError(f"{source}: {len(found)} {'capacitors' if kind == 'c' else 'voltage sources'} "
                             f"between {' and '.join(nodes)}, not one")
        if found[0][3] != value:
            raise CheckError(f"{source}: {found[0][0]} is {found[0][3]}, not {value}")


def included_params(lines, params, source):
    """The testbench must take its source and load from the specification's parameters."""
    found = [line.split()[1] for line in lines
             if len(line.split()) == 2 and line.split()[0].lower() == ".include"
             and Path(line.split()[1]).name == Path(params).name]
    if len(found) != 1:
        raise CheckError(f"{source}: {len(found)} includes of {Path(params).name}, not one")
    if not Path(found[0]).is_file():
        raise CheckError(f"{source}: the testbench includes {found[0]}, which is missing")
    if not Path(params).is_file():
        raise CheckError(f"{params}: no such parameters file")
    if not os.path.samefile(found[0], params):
        raise CheckError(f"{source}: the testbench includes {found[0]}, not {params}")


# deck

def deck(args, header, lines):
    body = [line for line in lines if line.strip().lower() != ".end"]
    text = [f"{Path(args.testbench).name} on the extracted {BLOCK} at {args.corner}, written by checks/symbol_check.py",
            header,
            f".param idc={DARK!r}",
            f".include {RF_CORRECTION}",
            f".include {Path(args.values).resolve()}",
            f".include {Path(args.extracted).resolve()}",
            *body,
            f"xcorrection in out rf_correction segments={{{BLOCK}_rf_segments}} l={{{BLOCK}_rf_l}}",
            ".control",
            "ac dec 40 1k 10g",
            # a failed meas leaves its seed, which it cannot return
            "let z1 = -1",
            "meas ac z1 find vm(out) at=1meg",
            "let edge = z1 * 10^(-3/20)",
            "let f3db = -1",
            "meas ac f3db when vm(out)=edge fall=1 from=1meg",
            ".endc", ".end", ""]
    return "\n".join(text)


# comparison

def compare(read, bench):
    """The testbench's zt_1mhz (kOhm) and bw_3db (MHz) against the ac bench's."""
    rows = []
    for name, unit, limit in (("zt_1mhz", "kOhm", Z_LIMIT), ("bw_3db", "MHz", BANDWIDTH_LIMIT)):
        value, reference = read[name], bench[name]
        if not (math.isfinite(value) and math.isfinite(reference) and value > 0 and reference > 0):
            error, note = math.nan, "not a positive figure"
        else:
            error, note = value / reference - 1, ""
        rows.append({"name": name, "unit": unit, "read": value, "bench": reference, "error": error, "limit": limit,
                     "verdict": judge(error, limit), "note": note})
    return rows


def pins_row(nodes, ports):
    return {"nodes": nodes, "ports": ports, "verdict": "pass" if nodes == ports else "FAIL"}


# command line

def ready(args):
    for path, what in ((args.netlist, "schematic netlist"), (args.extracted, "extracted block"),
                       (args.values, "sizes file"), (args.params, "parameters file"),
                       (RF_CORRECTION, "rf_correction")):
        if not Path(path).is_file():
            raise CheckError(f"{path}: no such {what}")
    if shutil.which(args.ngspice) is None:
        raise CheckError(f"{args.ngspice}: not found")
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release --locked first")

    ports = [port.lower() for port in read_subckt(args.netlist, BLOCK)]
    extracted = [port.lower() for port in read_subckt(args.extracted, BLOCK)]
    if extracted != ports:
        raise CheckError(f"{args.extracted}: {BLOCK} has ports {' '.join(extracted)}, "
                         f"and {args.netlist} has {' '.join(ports)}")
    return ports


def simulate(args, lines):
    header = run_sizer(args.sizer, ["models", args.corner, "--corners", str(args.corners), "--root", str(ROOT)])
    figures = run_deck(args, Path(args.out) / "run", deck(args, header, lines), ["z1", "f3db"])
    for name in ("z1", "f3db"):
        if figures[name] < 0:
            raise CheckError(f"{Path(args.out) / 'run' / 'deck.sp'}: no {name}")
    return {"zt_1mhz": figures["z1"] / args.magnitude / 1e3, "bw_3db": figures["f3db"] / 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--testbench", default="xschem/tia3_tb.sch")
    parser.add_argument("--netlist", default="build/netlist/tia3.spice", help="the schematic, for the port order")
    parser.add_argument("--extracted", default="build/extracted/tia3.spice")
    parser.add_argument("--values", default="build/netlist/tia3_values.spice")
    parser.add_argument("--params", default="build/netlist/tia3_params.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml", help="the corner set")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--printed", help="a saved printout of the ac run, in place of running signoff sim")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--xschem", default="xschem")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--out", default="build/symbol_check")
    args = parser.parse_args(argv)
    args.corners = Path(args.corners).resolve()
    args.schematic = False
    start = time.monotonic()

    try:
        ports = ready(args)
        netlist = netlist_testbench(args)
        lines = netlist_lines(netlist)
        instance, nodes = block_nodes(lines, netlist)
        args.magnitude = ac_magnitude(lines, netlist)
        placed_values(lines, netlist)
        included_params(lines, args.params, netlist)
        read = simulate(args, lines)
        printed, source = run_signoff(args, DARK)
        bench = needed(bench_figures(printed, BENCH, args.corner, DARK, source), ["zt_1mhz", "bw_3db"], source)
    except CheckError as error:
        print(f"symbol_check: {error}", file=sys.stderr)
        return 2

    pins = pins_row(nodes, ports)
    rows = compare(read, bench)
    print(f"symbol_check: {instance} {' '.join(nodes)} {BLOCK} in {Path(args.out) / 'xschem' / netlist.name}, "
          f"netlisted by xschem from {args.testbench}")
    print(f"symbol_check: the testbench on {args.extracted} at {args.corner}, idc {DARK:g}, "
          f"against the ac bench read by {source}")
    print(f"symbol_check: {netlist_line(printed)}")
    print(f"pins       {' '.join(nodes):>20s}   schematic {' '.join(ports)}  {pins['verdict']}")
    print(f"{'figure':10s} {'unit':>4s} {'testbench':>11s} {'ac bench':>11s} {'error %':>8s} {'limit %':>7s}")
    for row in rows:
        error = f"{round(100 * row['error'], 3) + 0.0:+8.3f}" if math.isfinite(row["error"]) else f"{'none':>8s}"
        print(f"{row['name']:10s} {row['unit']:>4s} {row['read']:11.5g} {row['bench']:11.5g} {error} "
              f"{100 * row['limit']:7g}  {row['verdict']}{'  ' + row['note'] if row['note'] else ''}")

    failing = [row for row in [pins, *rows] if row["verdict"] == "FAIL"]
    print(f"symbol_check: {len(rows)} figures and the pins in {time.monotonic() - start:.1f} s, "
          f"{len(failing)} beyond their limits")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
