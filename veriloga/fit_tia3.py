#!/usr/bin/env python3
"""Fits veriloga/tia3.va to the extracted tia3 at tt and writes veriloga/tia3_fit.va."""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
from bench_rf import bench_figures, needed
from gmid_lengths import CheckError, run_sizer
from rf_string import run_ngspice

CORNER = "tt"
PHOTOCURRENTS = (0.0, 5e-6, 10e-6)
# the noise bench integrates from 1 kHz to 150 MHz, and the model's white density gives
# its in_rms over the same band
NOISE_BAND = (1e3, 150e6)
# the fit runs from the sweep's start to a little above the -3 dB point
FIT_EDGE = 1.5
REFERENCE = 1e6
# a second-order response that misses the block by more than this is not a fit
RESIDUAL_LIMIT = 0.03
ITERATIONS = 20
TIMEOUT_S = 600

MODEL = ROOT / "veriloga" / "tia3.va"
VALUES = ROOT / "veriloga" / "tia3_fit.va"
HEADER = "// tia3 behavioural model, values fitted by veriloga/fit_tia3.py"


# our own ac deck

def response_deck(header, extracted, idc):
    lines = [f"tia3 extracted, |Z| and phase at idc={idc:g}, written by veriloga/fit_tia3.py",
             header,
             f".include {ROOT / 'benches' / 'rf_temperature.spice'}",
             f".include {ROOT / 'build' / 'netlist' / 'tia3_values.spice'}",
             f".include {ROOT / 'build' / 'netlist' / 'tia3_params.spice'}",
             f".include {Path(extracted).resolve()}",
             f".param idc={idc!r}",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 dc 0",
             "xdut in out vdd vss tia3",
             "csource in 0 {csource}",
             "cload out 0 {cload}",
             "iphoto 0 in dc {idc} ac 1",
             "xcorrection in out rf_correction segments={tia3_rf_segments} l={tia3_rf_l}",
             ".control",
             "op",
             "let vin_dc = v(in)",
             "let vout_dc = v(out)",
             "print vin_dc vout_dc",
             "ac dec 40 1k 10g",
             "let zmag = mag(v(out))",
             "let zphase = cph(v(out))",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata response.txt zmag zphase",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run_response(ngspice, folder, header, extracted, idc):
    _, printed = run_ngspice(ngspice, folder, response_deck(header, extracted, idc), timeout=TIMEOUT_S)
    levels = {}
    for name in ("vin_dc", "vout_dc"):
        match = re.search(rf"^{name} = (\S+)$", printed, re.MULTILINE)
        try:
            levels[name] = float(match.group(1))
        except (AttributeError, ValueError):
            raise CheckError(f"{folder / 'deck.log'}: no {name}") from None
    return read_response(folder / "response.txt"), levels


def read_response(path):
    """Frequency and complex Z from wrdata's columns frequency, zmag and zphase (radians)."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    if not lines or lines[0].split() != ["frequency", "zmag", "zphase"]:
        raise CheckError(f"{path}: the first line is not the columns frequency zmag zphase")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}:{number}: not three numbers: {line.strip()[:80]}")
        rows.append(values)
    if len(rows) < 10:
        raise CheckError(f"{path}: {len(rows)} points, too few for a fit")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CheckError(f"{path}: the frequencies are not positive and rising")
    if np.any(data[:, 1] <= 0):
        raise CheckError(f"{path}: a magnitude is not positive")
    return frequency, data[:, 1] * np.exp(1j * data[:, 2])


# the fit

def bandwidth(frequency, z, source):
    """The -3 dB point below |Z| at 1 MHz, each interpolated on the sweep as ngspice's meas does."""
    if not frequency[0] <= REFERENCE <= frequency[-1]:
        raise CheckError(f"{source}: the sweep does not hold {REFERENCE:g} Hz")
    magnitude = np.abs(z)
    edge = np.interp(REFERENCE, frequency, magnitude) * 10 ** (-3 / 20)
    below = np.nonzero((magnitude < edge) & (frequency > REFERENCE))[0]
    if len(below) == 0:
        raise CheckError(f"{source}: |Z| does not fall 3 dB by {frequency[-1]:g} Hz")
    low, high = below[0] - 1, below[0]
    share = (magnitude[low] - edge) / (magnitude[low] - magnitude[high])
    return float(frequency[low] + share * (frequency[high] - frequency[low]))


def fit_band(frequency, z, source):
    """The points up to FIT_EDGE times the -3 dB point."""
    keep = frequency <= FIT_EDGE * bandwidth(frequency, z, source)
    if keep.sum() < 10:
        raise CheckError(f"{source}: {keep.sum()} points in the fitted band, too few for a fit")
    return frequency[keep], z[keep]


def edge_ratio(q):
    """The -3 dB point of the second-order low-pass over fn. The bench's edge is 10^(-3/20),
    not 1/sqrt(2), which would put it 0.16 % high at our Q."""
    middle = 1 / q ** 2 - 2
    rise = 10 ** (3 / 10) - 1
    return math.sqrt((math.sqrt(middle ** 2 + 4 * rise) - middle) / 2)


def fit_second_order(frequency, z, source):
    """Z0, fn and Q of Z0 / (1 + s/(Q wn) + s^2/wn^2) by least squares on the complex response,
    with wn then moved to put the -3 dB point on the block's. Z D(s) = Z0 is linear in Z0,
    b1 = 1/(Q wn) and b2 = 1/wn^2, and reweighting each pass by the last denominator
    (Sanathanan and Koerner) turns it into the error in Z."""
    target_edge = bandwidth(frequency, z, source)
    frequency, z = fit_band(frequency, z, source)
    s = 2j * math.pi * frequency
    weight = np.ones(len(s))
    for _ in range(ITERATIONS):
        columns = np.stack([np.ones(len(s)), -s * z, -s * s * z], axis=1) * weight[:, None]
        target = z * weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        scale = np.abs(matrix).max(axis=0)
        solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
        z0, b1, b2 = solution / scale
        denominator = 1 + b1 * s + b2 * s * s
        weight = 1 / np.abs(denominator)
    if not (np.isfinite([z0, b1, b2]).all() and b1 > 0 and b2 > 0):
        raise CheckError(f"{source}: the response is not a second-order low-pass (b1 = {b1:g}, b2 = {b2:g})")
    # The block's response falls faster past its -3 dB point than two poles can, so the
    # least-squares fit puts the edge 4 to 7 % low. We keep its Q and move wn instead.
    q = math.sqrt(b2) / b1
    omega = 2 * math.pi * target_edge / edge_ratio(q)
    model = z0 / (1 + s / (q * omega) + (s / omega) ** 2)
    residual = float(np.sqrt(np.mean(np.abs(model - z) ** 2)) / abs(z0))
    if residual > RESIDUAL_LIMIT:
        raise CheckError(f"{source}: the fit misses by {100 * residual:.2f} % rms of Z0, "
                         f"more than {100 * RESIDUAL_LIMIT:g} %")
    return {"z0": float(z0), "fn": omega / (2 * math.pi), "q": q, "residual": residual,
            "moved": omega * math.sqrt(b2) - 1}


# output

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "designs", "specs", "src", "tech",
                                  "benches", "signoff"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CheckError(f"git: {error}") from None
    return f"{head}{' with uncommitted design changes' if changed else ''}"


def values_text(fits, levels, figures, revision, command):
    lines = [f"// generated by veriloga/fit_tia3.py from build/extracted/tia3.spice at commit {revision}; do not edit",
             f"// op and noise from: {command}"]
    for index, (idc, fit) in enumerate(zip(PHOTOCURRENTS, fits)):
        lines += [f"// idc {idc * 1e6:g} uA: fitted up to {FIT_EDGE:g} x the -3 dB point, "
                  f"wn moved {100 * fit['moved']:+.2f} % onto the -3 dB point, residual {100 * fit['residual']:.3f} % rms of Z0",
                  f"`define TIA3_IDC_{index} {idc!r}",
                  f"`define TIA3_Z0_{index} {fit['z0']:.6g}",
                  f"`define TIA3_FN_{index} {fit['fn']:.6g}",
                  f"`define TIA3_Q_{index} {fit['q']:.6g}"]
    density = figures["in_rms"] * 1e-9 / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])
    lines += [f"`define TIA3_VIN_DC {levels['vin_dc']:.6g}",
              f"`define TIA3_VOUT_DC {figures['vout_dc'] * 1e-3:.6g}",
              f"`define TIA3_IDD {figures['idd'] * 1e-6:.6g}",
              f"// in_rms {figures['in_rms']:g} nA over {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz",
              f"`define TIA3_NOISE {density:.6g}", ""]
    return "\n".join(lines)


def stamp_model(path, revision):
    """The model's first line names the fit and its commit."""
    lines = Path(path).read_text().splitlines(keepends=True)
    if not lines or not lines[0].startswith(HEADER):
        raise CheckError(f"{path}: the first line does not begin '{HEADER}'")
    lines[0] = f"{HEADER} from build/extracted/tia3.spice at commit {revision} (see tia3_fit.va)\n"
    Path(path).write_text("".join(lines))


# command line

def signoff_figures(args):
    command = [args.signoff, "sim", args.config, "op", "noise", "--corner", CORNER, "--samples", "0",
               "-j", str(args.jobs), "--out", str(Path(args.out) / "signoff")]
    if shutil.which(args.signoff) is None:
        raise CheckError(f"{args.signoff}: not found")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"{' '.join(command)}: {error}") from None
    source = " ".join(command)
    if result.returncode != 0:
        raise CheckError(f"{source} exited with {result.returncode}:\n{(result.stdout + result.stderr)[-800:]}")
    figures = needed(bench_figures(result.stdout, "op", CORNER, 0.0, source), ["idd", "vout_dc"], source)
    figures.update(needed(bench_figures(result.stdout, "noise", CORNER, 0.0, source), ["in_rms"], source))
    return figures, source


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/extracted/tia3.spice")
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--corners", default="signoff/tia_crossings.toml")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/veriloga/fit")
    args = parser.parse_args(argv)

    try:
        for path in (args.extracted, "build/netlist/tia3_values.spice", "build/netlist/tia3_params.spice"):
            if not Path(path).is_file():
                raise CheckError(f"{path} is missing")
        header = run_sizer(args.sizer, ["models", CORNER, "--corners", args.corners, "--root", str(ROOT)])
        revision = commit()
        fits = []
        for idc in PHOTOCURRENTS:
            folder = Path(args.out) / f"idc_{idc * 1e6:g}u"
            (frequency, z), found = run_response(args.ngspice, folder, header, args.extracted, idc)
            if idc == 0:
                levels = found
            fit = fit_second_order(frequency, z, folder / "response.txt")
            fits.append(fit)
            print(f"fit_tia3: idc {idc * 1e6:g} uA: Z0 {fit['z0']:.1f} Ohm, fn {fit['fn'] / 1e6:.2f} MHz, "
                  f"Q {fit['q']:.4f}, wn moved {100 * fit['moved']:+.2f} %, residual {100 * fit['residual']:.3f} % rms of Z0")
        figures, command = signoff_figures(args)
        VALUES.write_text(values_text(fits, levels, figures, revision, command))
        stamp_model(MODEL, revision)
    except CheckError as error:
        print(f"fit_tia3: {error}", file=sys.stderr)
        return 1
    print(f"fit_tia3: wrote {VALUES.relative_to(ROOT)} and stamped {MODEL.relative_to(ROOT)} at commit {revision}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
