#!/usr/bin/env python3
"""The small-signal model of `ocaline-sizer model` against ngspice .ac and .noise of the same linear circuit."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid_compare import parse_figures
from gmid_lengths import CheckError, run_sizer

SPOT_HZ = 1e6
MAGNITUDE_LIMIT = 0.001
NOISE_LIMIT = 0.01

# We take z_dc as the real part of v(out) at 1 Hz, many decades below every pole here,
# so its sign is checked as well.
DC_HZ = 1.0

# Each .ac runs three points with the frequency asked for in the middle, because
# meas cannot interpolate in a sweep of one point.
HALF_SPAN = 1e-4
# the greatest |Z| is looked for in this span around the model's peak, in this many points
PEAK_SPAN = 0.3
PEAK_POINTS = 601
PER_DECADE = 100
TAIL_POINTS = 11

STAGE_KEYS = ("gm", "r_d", "r_f", "c_d", "c_l")
CHAIN_KEYS = ("r_f", "c_f", "c_in", "c_load", "temperature")
CHAIN_STAGE_KEYS = ("gm", "gds", "c_out", "noise")
SECTIONS = ("stage", "chain")

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*meas\s+\w+\s+(\S+)\s.*failed!", re.IGNORECASE)


# parameter file

def number(table, key, source, where):
    if key not in table:
        raise CheckError(f"{source}: {where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{source}: {where} {key} = {value!r} is not a finite number")
    return float(value)


def positive(table, key, source, where):
    value = number(table, key, source, where)
    if value <= 0:
        raise CheckError(f"{source}: {where} {key} = {value:g} is not above 0")
    return value


def nonnegative(table, key, source, where):
    value = number(table, key, source, where)
    if value < 0:
        raise CheckError(f"{source}: {where} {key} = {value:g} is below 0")
    return value


def read_stage(table, source):
    stage = {key: number(table, key, source, "[stage]") for key in STAGE_KEYS}
    for key in ("r_d", "r_f"):
        positive(table, key, source, "[stage]")
    return stage


def read_chain(table, source):
    chain = {key: number(table, key, source, "[chain]") for key in CHAIN_KEYS}
    positive(table, "r_f", source, "[chain]")
    if "band" not in table:
        raise CheckError(f"{source}: [chain] has no band")
    band = table["band"]
    if (not isinstance(band, list) or len(band) != 2
            or any(isinstance(f, bool) or not isinstance(f, (int, float)) for f in band)
            or not 0 < band[0] < band[1] < math.inf):
        raise CheckError(f"{source}: [chain] band = {band!r} is not [f_low, f_high] with 0 < f_low < f_high")
    chain["band"] = [float(f) for f in band]

    entries = table.get("stage")
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"{source}: [chain] has no stage")
    chain["stages"] = []
    for index, entry in enumerate(entries, start=1):
        where = f"[[chain.stage]] {index}"
        if not isinstance(entry, dict):
            raise CheckError(f"{source}: {where} is not a table")
        stage = {key: number(entry, key, source, where) for key in CHAIN_STAGE_KEYS}
        positive(entry, "gds", source, where)
        nonnegative(entry, "noise", source, where)
        stage["c_miller"] = number(entry, "c_miller", source, where) if "c_miller" in entry else 0.0
        chain["stages"].append(stage)
    return chain


def read_parameters(path):
    """The [stage] and [chain] sections of one parameter file, whichever it holds."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    sections = {}
    for name in SECTIONS:
        if name not in data:
            continue
        if not isinstance(data[name], dict):
            raise CheckError(f"{path}: {name} is not a table")
        sections[name] = (read_stage if name == "stage" else read_chain)(data[name], path)
    if not sections:
        raise CheckError(f"{path}: holds neither [stage] nor [chain]")
    return sections


# decks

def literal(value):
    return repr(float(value))


def measure_lines(measures):
    """A three-point .ac around each (name, vector, frequency) and a meas of the vector there."""
    lines = []
    for name, vector, frequency in measures:
        lines += [f"ac lin 3 {literal(frequency * (1 - HALF_SPAN))} {literal(frequency * (1 + HALF_SPAN))}",
                  f"meas ac {name} find {vector} at={literal(frequency)}"]
        if name == "z_peak":
            lines += peak_lines(frequency)
    return lines


def peak_lines(peak):
    """A fine .ac around the model's peak and the greatest |Z| in it, so a peak that the
    model placed at the wrong frequency or underestimated shows."""
    return [f"ac lin {PEAK_POINTS} {literal(peak * (1 - PEAK_SPAN))} {literal(peak * (1 + PEAK_SPAN))}",
            "meas ac z_max max vm(out)"]


def stage_deck(title, stage, measures):
    # g1 draws gm v(in) out of node out, so the stage inverts
    lines = [title, "",
             "iin 0 in dc 0 ac 1",
             f"g1 out 0 in 0 {literal(stage['gm'])}",
             f"rd out 0 {literal(stage['r_d'])}",
             f"rf in out {literal(stage['r_f'])}",
             f"cd in 0 {literal(stage['c_d'])}",
             f"cl out 0 {literal(stage['c_l'])}",
             "", ".control", *measure_lines(measures), ".endc", ".end", ""]
    return "\n".join(lines)


def head_stop(low, high):
    """The last point of ngspice's decade grid from low that is not above high.
    ngspice never adds the stop frequency to a decade sweep, so the band is integrated
    in two runs: the decade sweep up to here, and a short linear one to high."""
    step = math.exp(math.log(10.0) / PER_DECADE)
    frequency = last = low
    while frequency <= high:
        last = frequency
        frequency *= step
    return last


def noise_lines(low, high):
    """The noise runs over the band, each printing its inoise_total under its own name."""
    middle = head_stop(low, high)
    lines = []
    if middle > low:
        lines += [f"noise v(out) iin dec {PER_DECADE} {literal(low)} {literal(middle)}",
                  "let inoise_head = inoise_total", "print inoise_head"]
    if high - middle > 1e-9 * high:
        lines += [f"noise v(out) iin lin {TAIL_POINTS} {literal(middle)} {literal(high)}",
                  "let inoise_tail = inoise_total", "print inoise_tail"]
    return lines


def noise_names(low, high):
    return [line.split()[1] for line in noise_lines(low, high) if line.startswith("print")]


def chain_node(index, count):
    return "in" if index == 0 else ("out" if index == count else f"n{index}")


def chain_deck(title, chain, measures, noise=True):
    count = len(chain["stages"])
    temperature = literal(chain["temperature"])
    lines = [title, "", f".options temp={temperature} tnom={temperature}", "",
             "iin 0 in dc 0 ac 1",
             f"cin in 0 {literal(chain['c_in'])}",
             f"rf in out {literal(chain['r_f'])}"]
    if chain["c_f"] != 0:
        lines.append(f"cf in out {literal(chain['c_f'])}")
    if chain["c_load"] != 0:
        lines.append(f"cload out 0 {literal(chain['c_load'])}")

    for index, stage in enumerate(chain["stages"], start=1):
        before, node = chain_node(index - 1, count), chain_node(index, count)
        lines += ["", f"* stage {index}",
                  f"g{index} {node} 0 {before} 0 {literal(stage['gm'])}",
                  f"rds{index} {node} 0 {literal(1 / stage['gds'])} noisy=0",
                  f"cout{index} {node} 0 {literal(stage['c_out'])}"]
        if stage["c_miller"] != 0:
            lines.append(f"cm{index} {before} {node} {literal(stage['c_miller'])}")
        if stage["noise"] > 0:
            # The noise resistor sits across its own 0 V source and an F source copies
            # its current into the node, so it adds noise and loads nothing.
            lines += [f"vn{index} noise{index} 0 dc 0",
                      f"rn{index} noise{index} 0 {literal(1 / stage['noise'])}",
                      f"fn{index} {node} 0 vn{index} 1"]

    lines += ["", ".control", *measure_lines(measures)]
    if noise:
        lines += noise_lines(*chain["band"])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice

def parse_output(text, names, source):
    """The value of each name that ngspice printed as `name = number`."""
    lines = text.splitlines()
    for line in lines:
        failed = FAILED.match(line)
        if failed and failed.group(1).lower() in names:
            raise CheckError(f"{source}: the measure {failed.group(1).lower()} failed")

    # parse_figures takes lines of a name and a value alone, and a max measure prints its
    # frequency after the value, so each line asked for is cut to its name and value.
    matches = [FIGURE.match(line) for line in lines]
    printed = [f"{match.group(1)} = {match.group(2)}" for match in matches if match and match.group(1) in names]
    found = parse_figures("\n".join(printed), source)
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{source}: ngspice printed no {', '.join(missing)}")
    return found


def run_ngspice(command, folder, deck_name, names):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    source = Path(folder) / deck_name
    try:
        result = subprocess.run([command, "-b", deck_name], cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"{command}: {error.strerror or error}") from None
    output = result.stdout + result.stderr
    (Path(folder) / f"{Path(deck_name).stem}.log").write_text(output)
    if result.returncode != 0:
        raise CheckError(f"{source}: ngspice exited with {result.returncode}")
    bad = [line.strip() for line in output.splitlines() if line.strip().lower().startswith("error")]
    try:
        found = parse_output(result.stdout, names, source)
    except CheckError as error:
        raise CheckError(f"{error} ({bad[0]})" if bad else str(error)) from None
    if bad:
        raise CheckError(f"{source}: {bad[0]}")
    return found


def prepare_folder(folder, deck_name, text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / deck_name).write_text(text)


# sizer

def parse_model(text, source):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"{source}: the JSON does not parse ({error})") from None
    if not isinstance(data, dict):
        raise CheckError(f"{source}: the JSON is not one object")
    return data


def run_model(sizer, path, at=()):
    """The parsed JSON of ocaline-sizer model for one parameter file, with the response at each frequency in at."""
    options = [argument for frequency in at for argument in ("--at", repr(frequency))]
    return parse_model(run_sizer(sizer, ["model", str(path), "--json", *options]), f"ocaline-sizer model {path}")


def field(data, path, source):
    """The finite number at a dotted key path of the model's JSON."""
    item = data
    for key in path.split("."):
        if not isinstance(item, dict) or key not in item:
            raise CheckError(f"{source}: no {path}")
        item = item[key]
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise CheckError(f"{source}: {path} = {item!r} is not a finite number")
    return float(item)


def same_frequency(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def response_at(data, section, frequency, source):
    """The model's |Z| at one of the frequencies given with --at."""
    entries = data[section].get("response") if isinstance(data.get(section), dict) else None
    if not isinstance(entries, list):
        raise CheckError(f"{source}: no {section}.response")
    for index, entry in enumerate(entries):
        where = f"{section}.response[{index}]"
        if not isinstance(entry, dict):
            raise CheckError(f"{source}: {where} is not an object")
        if same_frequency(field(entry, "frequency", f"{source}: {where}"), frequency):
            return field(entry, "magnitude", f"{source}: {where}")
    raise CheckError(f"{source}: {section}.response has no frequency {frequency!r}")


def corners(data, section, source):
    """The bandwidth of a section and its peak frequency, None when it does not peak."""
    bandwidth = field(data, f"{section}.bandwidth", source)
    if bandwidth <= 0:
        raise CheckError(f"{source}: {section}.bandwidth = {bandwidth:g} is not above 0")
    if field(data, f"{section}.peaking_db", source) <= 0:
        return bandwidth, None
    peak = field(data, f"{section}.peak_frequency", source)
    if peak <= 0:
        raise CheckError(f"{source}: {section}.peak_frequency = {peak:g} although it peaks")
    return bandwidth, peak


# judging

def relative_error(model, simulated):
    if simulated == 0:
        raise CheckError("ngspice gave 0, so no relative error can be taken")
    return (model - simulated) / abs(simulated)


def comparison(file, section, figure, frequency, model, simulated, limit):
    if simulated == 0:
        raise CheckError(f"{file}: ngspice gave 0 for {figure} of [{section}] at {hertz(frequency)}")
    return {"file": str(file), "section": section, "figure": figure, "frequency": frequency, "model": model,
            "ngspice": simulated, "error": relative_error(model, simulated), "limit": limit}


def beyond(row):
    return abs(row["error"]) > row["limit"]


def worst(rows):
    """Index of the row whose error takes the largest part of its limit, the first of equals."""
    if not rows:
        return None
    shares = [abs(row["error"]) / row["limit"] for row in rows]
    return shares.index(max(shares))


def hertz(frequency):
    return f"{frequency:.6g} Hz" if isinstance(frequency, float) else f"{frequency} Hz"


def table_lines(rows):
    width = max(len("file"), *(len(row["file"]) for row in rows))
    lines = [f"{'file':{width}s} {'section':7s} {'figure':9s} {'frequency':>22s} {'model':>14s} {'ngspice':>14s} "
             f"{'error %':>9s} {'limit %':>7s}"]
    for row in rows:
        lines.append(f"{row['file']:{width}s} {row['section']:7s} {row['figure']:9s} {hertz(row['frequency']):>22s} "
                     f"{row['model']:14.7g} {row['ngspice']:14.7g} {100 * row['error']:+9.4f} "
                     f"{100 * row['limit']:7g}  {'FAIL' if beyond(row) else 'pass'}")
    return lines


def worst_line(rows):
    row = rows[worst(rows)]
    return (f"worst: {row['figure']} of {row['file']} [{row['section']}] at {hertz(row['frequency'])}, "
            f"{100 * row['error']:+.4f} % against a limit of {100 * row['limit']:g} %")


# one section of one file

def section_rows(path, section, parameters, model, simulated, source):
    """The comparisons of one section from the model's JSON and ngspice's figures."""
    z0 = field(model, f"{section}.z0", source)
    bandwidth, peak = corners(model, section, source)
    rows = [comparison(path, section, "z_dc", DC_HZ, field(model, f"{section}.z_dc", source),
                       simulated["z_dc"], MAGNITUDE_LIMIT),
            comparison(path, section, "|z|", SPOT_HZ, response_at(model, section, SPOT_HZ, source),
                       simulated["z_spot"], MAGNITUDE_LIMIT),
            comparison(path, section, "|z|", bandwidth, response_at(model, section, bandwidth, source),
                       simulated["z_bandwidth"], MAGNITUDE_LIMIT),
            comparison(path, section, "bandwidth", bandwidth, z0 / math.sqrt(2), simulated["z_bandwidth"],
                       MAGNITUDE_LIMIT)]
    if peak is not None:
        peaking = field(model, f"{section}.peaking_db", source)
        rows += [comparison(path, section, "|z|", peak, response_at(model, section, peak, source),
                            simulated["z_peak"], MAGNITUDE_LIMIT),
                 comparison(path, section, "peaking", peak, z0 * 10 ** (peaking / 20), simulated["z_peak"],
                            MAGNITUDE_LIMIT),
                 comparison(path, section, "max |z|", peak, z0 * 10 ** (peaking / 20), simulated["z_max"],
                            MAGNITUDE_LIMIT)]
    if section == "chain":
        low, high = parameters["band"]
        total = math.sqrt(sum(simulated[name] ** 2 for name in noise_names(low, high)))
        rows.append(comparison(path, section, "noise", f"{low:g} to {high:g}",
                               field(model, "chain.noise.total", source), total, NOISE_LIMIT))
    return rows


def check_section(args, path, section, parameters, model, source):
    bandwidth, peak = corners(model, section, source)
    measures = [("z_dc", "vr(out)", DC_HZ), ("z_spot", "vm(out)", SPOT_HZ), ("z_bandwidth", "vm(out)", bandwidth)]
    if peak is not None:
        measures.append(("z_peak", "vm(out)", peak))
    names = [name for name, _, _ in measures] + (["z_max"] if peak is not None else [])

    title = f"Model check of {path} [{section}], written by checks/model_ac.py"
    if section == "stage":
        text = stage_deck(title, parameters, measures)
    else:
        text = chain_deck(title, parameters, measures)
        names += noise_names(*parameters["band"])
    folder = Path(args.out) / f"{Path(path).stem}_{section}"
    prepare_folder(folder, "model.sp", text)
    simulated = run_ngspice(args.ngspice, folder, "model.sp", names)
    return section_rows(path, section, parameters, model, simulated, source)


def check_file(args, path):
    """The comparisons of one parameter file, and a message for each section that could not be checked."""
    parameters = read_parameters(path)
    source = f"ocaline-sizer model {path}"
    plain = run_model(args.sizer, path)
    frequencies, problems = [SPOT_HZ], []
    for section in list(parameters):
        try:
            bandwidth, peak = corners(plain, section, source)
            frequencies += [bandwidth] + ([peak] if peak is not None else [])
        except CheckError as error:
            problems.append(str(error))
            del parameters[section]

    model = run_model(args.sizer, path, frequencies)
    rows = []
    for section, values in parameters.items():
        try:
            rows += check_section(args, path, section, values, model, source)
        except CheckError as error:
            problems.append(str(error))
    return rows, problems


def ready(args):
    if shutil.which(args.ngspice) is None:
        raise CheckError(f"{args.ngspice}: not found")
    if not Path(args.sizer).is_file():
        raise CheckError(f"{args.sizer} is missing: run cargo build --release first")
    if "--at" not in run_sizer(args.sizer, ["model", "--help"]):
        raise CheckError(f"{args.sizer} model has no --at option")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="FILE", help="a model parameter file (TOML)")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="build/model_ac")
    args = parser.parse_args(argv)
    start = time.monotonic()

    stems = [Path(path).stem for path in args.files]
    try:
        for stem in stems:
            if stems.count(stem) > 1:
                raise CheckError(f"two files are named {stem}, and would share a run folder")
        ready(args)
    except CheckError as error:
        print(f"model_ac: {error}", file=sys.stderr)
        return 2

    # a file that cannot be checked is reported, and the others still run
    rows, problems = [], []
    for path in args.files:
        try:
            checked, failed = check_file(args, path)
        except CheckError as error:
            checked, failed = [], [str(error)]
        rows += checked
        problems += failed
        for problem in failed:
            print(f"model_ac: {problem}", file=sys.stderr, flush=True)

    if rows:
        print("\n".join(table_lines(rows)))
        print(worst_line(rows))
    beyond_limits = sum(beyond(row) for row in rows)
    print(f"model_ac: {len(rows)} figures in {time.monotonic() - start:.1f} s, {beyond_limits} beyond their limits, "
          f"{len(problems)} sections or files not checked")
    return 1 if beyond_limits or problems else 0


if __name__ == "__main__":
    sys.exit(main())
