#!/usr/bin/env python3
"""Times the sizer's search on a specification the model accepts and on one it cannot meet, over the same grid."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the line that `ocaline-sizer size` prints once the search is done
SEARCHED = re.compile(r"^size: (\d+) points? judged at (.+), (none accepted|(\d+) accepted) by the model in ([0-9.]+) s on (\d+) threads?$")


class BenchmarkError(Exception):
    pass


def searched(printed, source):
    """(points, accepted, seconds, threads) of one run, from the sizer's search line."""
    found = [SEARCHED.match(line) for line in printed.splitlines() if line.startswith("size: ") and " judged at " in line]
    if len(found) != 1 or found[0] is None:
        raise BenchmarkError(f"{source}: no single search line in what the sizer printed")
    match = found[0]
    return int(match.group(1)), match.group(3) != "none accepted", float(match.group(5)), int(match.group(6))


def ratio(accepted, unreachable, sources):
    """Seconds a point of the unreachable search over seconds a point of the accepted one."""
    (points, took, seconds, threads), (other_points, other_took, other_seconds, other_threads) = accepted, unreachable
    if not took:
        raise BenchmarkError(f"{sources[0]}: the model accepted no point, so it cannot stand for a search that says yes")
    if other_took:
        raise BenchmarkError(f"{sources[1]}: the model accepted a point, so it cannot stand for a search that says no")
    if points != other_points or threads != other_threads:
        raise BenchmarkError(f"{sources[0]} and {sources[1]}: {points} and {other_points} points on {threads} and "
                             f"{other_threads} threads, where the grid and threads must be the same")
    if seconds <= 0 or points == 0:
        raise BenchmarkError(f"{sources[0]}: {seconds} s for {points} points gives no time a point")
    return (other_seconds / other_points) / (seconds / points)


def run(sizer, spec, out, jobs):
    result = subprocess.run([sizer, "size", spec, "--out", str(out), "--jobs", str(jobs)], cwd=ROOT, capture_output=True,
                            text=True, timeout=3600)
    # 3 and 4 are the sizer's own verdicts of an unmet specification
    if result.returncode not in (0, 3, 4):
        raise BenchmarkError(f"{spec}: the sizer exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return searched(result.stdout, spec)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizer", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("accepted", help="a specification that the model accepts")
    parser.add_argument("unreachable", help="the same grid for a specification that the model cannot meet")
    args = parser.parse_args()
    try:
        accepted = run(args.sizer, args.accepted, args.out / "accepted", args.jobs)
        unreachable = run(args.sizer, args.unreachable, args.out / "unreachable", args.jobs)
        value = ratio(accepted, unreachable, (args.accepted, args.unreachable))
    except BenchmarkError as error:
        print(f"search_benchmark: {error}", file=sys.stderr)
        return 1
    for spec, (points, _, seconds, threads) in ((args.accepted, accepted), (args.unreachable, unreachable)):
        print(f"search_benchmark: {spec}: {points} points in {seconds:.1f} s on {threads} threads, "
              f"{seconds / points * 1e3:.3f} ms a point")
    verdict = "within" if value <= 2 else "beyond"
    print(f"search_benchmark: a point of the unreachable search takes {value:.2f} times as long, {verdict} twice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
