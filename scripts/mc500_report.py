#!/usr/bin/env python3
"""Writes doc/mc500.md from a signoff sim run of the mismatch rows: yield, worst sample and spread."""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spec_values  # noqa: E402

# figures whose spread the report gives, each from the mismatch row that has it
SUMMARIZED = ("ac.zt_1mhz", "op.vout_dc")

SAMPLE = re.compile(r"^(\S+)(?: .*)? sample (\d+)$")
SPREAD = re.compile(r"^(\S+)(?: .*)?, sigma of (\d+) samples$")

ReportError = spec_values.SpecError
to_number = spec_values.to_number
NUMBER = spec_values.NUMBER
write = spec_values.write


# limits

def load_config(path):
    """Every [[spec]] row and [[corner]] of a signoff configuration and the files it includes, by name."""
    rows, corners = spec_values.load_config(path)
    return {row["name"]: row for row in rows}, {corner["name"]: corner for corner in corners}


def mismatch_rows(rows, source):
    chosen = [row for row in rows.values() if "samples" in row]
    if not chosen:
        raise ReportError(f"{source}: no row with samples")
    for row in chosen:
        if row.get("statistic", "sigma") != "sigma":
            raise ReportError(f"{source}: row {row['name']} has statistic {row['statistic']}, which the report cannot judge")
        if "min" not in row and "max" not in row:
            raise ReportError(f"{source}: row {row['name']} has no limit")
    for figure in SUMMARIZED:
        if figure not in [row["figure"] for row in chosen]:
            raise ReportError(f"{source}: no mismatch row has the figure {figure}")
    return chosen


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def margin(row, value):
    """Distance inside the nearer limit, negative outside it."""
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    else:
        text = f"at most {row['max']:g} {unit}"
    return f"sigma {text}" if "statistic" in row else text


# values

def read_values(path, rows, corner, samples, first):
    """{row: {sample: value}} for rows judged on every sample, {row: sigma} for the others."""
    wanted = {row["name"]: row for row in rows}
    per_sample = {name: {} for name, row in wanted.items() if "statistic" not in row}
    spread = {}

    for where, row, place, value in spec_values.value_lines(path, rows):
        name = row["name"]
        if name in per_sample:
            match = SAMPLE.match(place)
            if not match or match.group(1) != corner:
                raise ReportError(f"{where}: {place!r} is not a sample at {corner}")
            sample = int(match.group(2))
            if sample in per_sample[name]:
                raise ReportError(f"{where}: sample {sample} of row {name} comes twice")
            per_sample[name][sample] = value
        else:
            match = SPREAD.match(place)
            if not match or match.group(1) != corner:
                raise ReportError(f"{where}: {place!r} is not a sigma at {corner}")
            if int(match.group(2)) != samples:
                raise ReportError(f"{where}: row {name} is a sigma of {match.group(2)} samples, not {samples}")
            if name in spread:
                raise ReportError(f"{where}: row {name} comes twice")
            spread[name] = value

    found = {name for name, data in per_sample.items() if data} | set(spread)
    for name in wanted:
        if name not in found:
            raise ReportError(f"{path}: no line of row {name}")

    expected = set(range(first, first + samples))
    for name in per_sample:
        if set(per_sample[name]) != expected:
            raise ReportError(f"{path}: row {name} has {len(per_sample[name])} samples, where samples "
                              f"{first} to {first + samples - 1} were asked for")
    return per_sample, spread


def read_logs(run, figure, corner, samples):
    """{sample: value} of a figure from each sample's run.log, for rows whose values.csv line
    holds only their statistic."""
    bench, name = figure.split(".", 1)
    line = re.compile(rf"^{re.escape(name)} = ({NUMBER})\s*$", re.MULTILINE)
    values = {}
    for sample in samples:
        folders = sorted(Path(run, "spec", bench).glob(f"{corner}*_sample_{sample}"))
        if len(folders) != 1:
            raise ReportError(f"{Path(run, 'spec', bench)}: {len(folders)} runs of sample {sample} at {corner}, not one")
        log = folders[0] / "run.log"
        try:
            found = line.findall(log.read_text())
        except OSError as error:
            raise ReportError(f"{log}: {error.strerror or error}") from None
        if len(found) != 1:
            raise ReportError(f"{log}: {len(found)} lines of {name}, not one")
        values[sample] = to_number(found[0], log)
    return values


# figures

def judge(row, values):
    """(samples that hold, yield in %, worst sample, its value)."""
    holding = sum(holds(row, value) for value in values.values())
    worst = min(values, key=lambda sample: (margin(row, values[sample]), sample))
    return holding, 100 * holding / len(values), worst, values[worst]


def spread(values):
    """(mean, standard deviation with n - 1, least, greatest)."""
    data = list(values.values())
    return statistics.mean(data), statistics.stdev(data), min(data), max(data)


def farthest(values):
    mean = statistics.mean(values.values())
    return min(values, key=lambda sample: (-abs(values[sample] - mean), sample))


def check_sigma(name, ours, theirs, source):
    # run.log holds six digits, so the two sigmas agree only to about 1e-3
    if not math.isclose(ours, theirs, rel_tol=1e-3, abs_tol=1e-6):
        raise ReportError(f"{source}: row {name} has sigma {theirs:g}, but its run logs give {ours:g}")


# report

def number(value):
    return f"{value:.4g}"


def render(facts, corner, rows, values, first, samples):
    sample_rows = ["| Row | Figure | Limit | Holding | Yield | Worst sample |", "|---|---|---|---|---|---|"]
    spread_rows = ["| Row | Figure | Limit | Sigma | Verdict | Farthest from the mean |", "|---|---|---|---|---|---|"]
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        label = f"{name} (stretch)" if row.get("stretch") else name
        data = values[name]
        if "statistic" in row:
            sigma = statistics.stdev(data.values())
            verdict = "met" if holds(row, sigma) else "missed"
            sample = farthest(data)
            spread_rows.append(f"| {label} | {row['figure']} | {limit_text(row)} | {number(sigma)} {unit} | {verdict} | "
                                f"{number(data[sample])} {unit} (sample {sample}) |")
        else:
            holding, percent, sample, worst = judge(row, data)
            sample_rows.append(f"| {label} | {row['figure']} | {limit_text(row)} | {holding} of {samples} | "
                                f"{percent:.1f} % | {number(worst)} {unit} (sample {sample}) |")

    units = {row["figure"]: row.get("unit", "") for row in rows}
    figures = ["| Figure | Unit | Mean | Standard deviation | Least | Greatest |", "|---|---|---|---|---|---|"]
    for figure in SUMMARIZED:
        data = next(values[row["name"]] for row in rows if row["figure"] == figure)
        figures.append(f"| {figure} | {units[figure]} | " + " | ".join(number(value) for value in spread(data)) + " |")

    vdd, temp = corner["vdd"], corner["temp"]
    signoff_samples = " or ".join(sorted({str(row["samples"]) for row in rows}))
    lines = [
        f"_Written by scripts/mc500_report.py from `{facts['target']}` at commit {facts['commit']}: "
        f"{samples} samples at {facts['corner']}, seed {facts['seed']}, {facts['signoff']}._",
        "",
        "# tia3 under mismatch",
        "",
        f"We ran the mismatch rows of {facts['config']} on the extracted tia3 over {samples} samples at the "
        f"{facts['corner']} corner ({vdd:g} V, {temp:g} C), rather than the {signoff_samples} that sign-off uses, to see "
        f"how much room each row keeps. Each sample is one run of benches/op.sp and one of benches/ac.sp under its own "
        f"fixed ngspice seed ({first} to {first + samples - 1}), and the whole run took {facts['seconds']} s on "
        f"{facts['jobs']} cores.",
        "",
        "## Rows judged on every sample",
        "",
        "A sample holds when its value lies within the limit, the limit itself included. The worst sample is the "
        "one nearest to a limit, or farthest past it.",
        "",
        *sample_rows,
        "",
        "## Rows judged on the spread",
        "",
        "The sigma is taken over all samples, with n - 1 in the denominator as signoff does.",
        "",
        *spread_rows,
        "",
        "## Spread of the figures",
        "",
        *figures,
        "",
    ]
    return "\n".join(lines)


def report(args):
    rows_all, corners = load_config(args.config)
    rows = mismatch_rows(rows_all, args.config)
    if args.corner not in corners:
        raise ReportError(f"{args.config}: no corner {args.corner}")
    if args.samples < 2:
        raise ReportError(f"{args.samples} samples give no standard deviation")

    # signoff numbers the samples of seed S from S * 10000 + 1 (signoff 1.6c)
    first = args.seed * 10000 + 1
    values_file = Path(args.run, "spec", "values.csv")
    values, sigmas = read_values(values_file, rows, args.corner, args.samples, first)
    for row in rows:
        if "statistic" in row:
            values[row["name"]] = read_logs(args.run, row["figure"], args.corner, range(first, first + args.samples))
            check_sigma(row["name"], statistics.stdev(values[row["name"]].values()), sigmas[row["name"]], values_file)

    if not re.fullmatch(r"signoff \S+", args.signoff):
        raise ReportError(f"{args.signoff!r} is not a signoff version line")
    facts = {"target": args.target, "commit": args.commit, "corner": args.corner, "seed": args.seed,
             "signoff": args.signoff, "config": args.config, "seconds": args.seconds, "jobs": args.jobs}
    return render(facts, corners[args.corner], rows, values, first, args.samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="the signoff configuration that was run")
    parser.add_argument("--run", required=True, help="the --out folder of signoff sim")
    parser.add_argument("--samples", required=True, type=int)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seed", required=True, type=int)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--signoff", required=True, help="what signoff --version prints")
    parser.add_argument("--seconds", required=True, type=int, help="wall time of the run")
    parser.add_argument("--jobs", required=True, type=int)
    parser.add_argument("--target", default="make mc500")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = report(args)
        write(args.out, text)
    except ReportError as error:
        print(f"mc500_report: {error}", file=sys.stderr)
        return 1
    print(f"mc500_report: wrote {args.out} from {args.samples} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
