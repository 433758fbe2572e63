#!/usr/bin/env python3
"""The Verilog-A model of tia3 against the extracted block, side by side in the ac bench at tt in the dark."""
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_lengths import CheckError, run_sizer
from model_ac import parse_output
from rf_string import judge, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
RF_CORRECTION = ROOT / "benches" / "rf_temperature.spice"

Z_LIMIT = 0.02
BANDWIDTH_LIMIT = 0.05
TIMEOUT_S = 600
SIDES = ("block", "model")
FIGURES = ("z1", "f3db", "re_z")


# the model

def compile_model(openvaf, source, target):
    if not Path(source).is_file():
        raise CheckError(f"{source} is missing")
    if shutil.which(openvaf) is None:
        raise CheckError(f"{openvaf}: not found, so {source} cannot be compiled")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run([openvaf, str(source), "-o", str(target)], capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"{openvaf} {source}: {error}") from None
    if result.returncode != 0 or not target.is_file():
        plain = re.sub(r"\x1b\[[0-9;]*m", "", result.stdout + result.stderr)
        tail = "\n".join(plain.strip().splitlines()[-8:])
        raise CheckError(f"{source}: openvaf did not compile it (exit {result.returncode}):\n{tail}")


# the deck

def deck(header, extracted, values, params, idc):
    """Both benches on one supply, each with its own source, load and photocurrent. The
    extracted block has R_F's temperature correction across it as benches/ac.sp places it,
    and the model already holds it in its fit."""
    lines = [f"tia3 extracted and behavioural, ac at idc={idc:g}, written by checks/veriloga.py",
             header,
             f".include {RF_CORRECTION}",
             f".include {Path(values).resolve()}",
             f".include {Path(params).resolve()}",
             f".include {Path(extracted).resolve()}",
             f".param idc={idc!r}",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 dc 0",
             "",
             "xblock in_block out_block vdd vss tia3",
             "xcorrection in_block out_block rf_correction segments={tia3_rf_segments} l={tia3_rf_l}",
             "csource_block in_block 0 {csource}",
             "cload_block out_block 0 {cload}",
             "iblock 0 in_block dc {idc} ac 1",
             "",
             ".model tia3_behavioural tia3 idc={idc}",
             "nmodel in_model out_model vdd vss tia3_behavioural",
             "csource_model in_model 0 {csource}",
             "cload_model out_model 0 {cload}",
             "imodel 0 in_model dc {idc} ac 1",
             "",
             ".control",
             "ac dec 40 1k 10g"]
    for side in SIDES:
        out = f"out_{side}"
        lines += [f"let z1_{side} = -1",
                  f"meas ac z1_{side} find vm({out}) at=1meg",
                  f"if z1_{side} < 0",
                  f"  echo \"Error: veriloga: no |Z| of the {side} at 1 MHz\"",
                  "  quit 1",
                  "end",
                  f"let edge_{side} = z1_{side} * 10^(-3/20)",
                  f"let f3db_{side} = -1",
                  f"meas ac f3db_{side} when vm({out})=edge_{side} fall=1 from=1meg",
                  f"if f3db_{side} < 0",
                  f"  echo \"Error: veriloga: |Z| of the {side} does not fall 3 dB below its 1 MHz value by 10 GHz\"",
                  "  quit 1",
                  "end",
                  # the sweep's first point, 1 kHz
                  f"let re_z_{side} = real(v({out})[0])",
                  f"echo \"re_z_{side} = $&re_z_{side}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(ngspice, folder, text, osdi):
    deck, printed = run_ngspice(ngspice, folder, text, init=f"osdi {Path(osdi).resolve()}\n", timeout=TIMEOUT_S)
    names = [f"{figure}_{side}" for figure in FIGURES for side in SIDES]
    found = parse_output(printed, names, deck)
    return {side: {figure: found[f"{figure}_{side}"] for figure in FIGURES} for side in SIDES}


# comparison

def compare(figures):
    """The model's |Z| at 1 MHz and -3 dB point against the block's, and the sense of each at
    1 kHz. The block inverts, so a model that does not shows up in the sign of Re Z."""
    block, model = figures["block"], figures["model"]
    rows = []
    for name, unit, scale, key, limit in (("zt_1mhz", "kOhm", 1e-3, "z1", Z_LIMIT),
                                          ("bw_3db", "MHz", 1e-6, "f3db", BANDWIDTH_LIMIT)):
        error = model[key] / block[key] - 1 if block[key] > 0 else math.nan
        rows.append({"name": name, "unit": unit, "block": scale * block[key], "model": scale * model[key],
                     "error": error, "limit": limit, "verdict": judge(error, limit)})
    same = block["re_z"] != 0 and math.copysign(1, block["re_z"]) == math.copysign(1, model["re_z"])
    rows.append({"name": "re_z_1khz", "unit": "kOhm", "block": block["re_z"] * 1e-3, "model": model["re_z"] * 1e-3,
                 "error": None, "limit": None, "verdict": "pass" if same else "FAIL"})
    return rows


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--va", default="veriloga/tia3.va")
    parser.add_argument("--extracted", default="build/extracted/tia3.spice")
    parser.add_argument("--values", default="build/netlist/tia3_values.spice", help="R_F's sizes")
    parser.add_argument("--params", default="build/netlist/tia3_params.spice", help="csource and cload")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml")
    parser.add_argument("--openvaf", default="openvaf")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--out", default="build/veriloga/check")
    args = parser.parse_args(argv)
    start = time.monotonic()
    out = Path(args.out)

    try:
        for path in (args.extracted, args.values, args.params):
            if not Path(path).is_file():
                raise CheckError(f"{path} is missing")
        if not Path(args.sizer).is_file():
            raise CheckError(f"{args.sizer} is missing: run cargo build --release --locked first")
        osdi = out / "tia3.osdi"
        compile_model(args.openvaf, args.va, osdi)
        header = run_sizer(args.sizer, ["models", args.corner, "--corners", args.corners, "--root", str(ROOT)])
        figures = run(args.ngspice, out / f"{args.corner}_dark", deck(header, args.extracted, args.values, args.params, 0.0), osdi)
    except CheckError as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1

    rows = compare(figures)
    print(f"veriloga: {args.va} against {args.extracted} at {args.corner}, idc 0, in {out / f'{args.corner}_dark'}")
    print(f"{'figure':10s} {'unit':>5s} {'block':>10s} {'model':>10s} {'error':>9s} {'limit':>7s}  verdict")
    for row in rows:
        if row["error"] is None:
            error, limit = f"{'':>9s}", f"{'sign':>7s}"
        else:
            error = f"{100 * row['error']:+8.3f}%" if math.isfinite(row["error"]) else f"{'none':>9s}"
            limit = f"{100 * row['limit']:6g}%"
        print(f"{row['name']:10s} {row['unit']:>5s} {row['block']:10.5g} {row['model']:10.5g} {error} {limit}  "
              f"{row['verdict']}")
    print("veriloga: re_z_1khz is Re v(out) per ampere into in, which must have the block's sign")
    failing = [row for row in rows if row["verdict"] == "FAIL"]
    print(f"veriloga: {len(rows)} figures in {time.monotonic() - start:.1f} s, {len(failing)} beyond their limits")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
