#!/usr/bin/env python3
"""The gm/ID tables between their tabled lengths, against ngspice at every 5 nm of L."""
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
GRID_NM = 5
GATE_STEP = 0.025
ON_VGS = 0.3

# devices, sources, top gate midpoint and drain midpoints of each supply
DRAINS_1V8 = (0.0075, 0.0375, 0.1125, 0.1975, 0.2125, 0.4125, 0.6125, 0.8125, 1.0125, 1.2625)
DRAINS_3V3 = (0.0075, 0.0375, 0.1125, 0.4125, 0.8125, 1.2125, 1.6125, 2.0125, 2.4125, 2.8125, 3.2875)
SUPPLIES = (
    ("1v8", ("nfet_01v8_lvt", "pfet_01v8_lvt"), "vgs", "vds", 1.2625, DRAINS_1V8),
    ("3v3", ("nfet_03v3_nvt",), "vgs3", "vds3", 3.2875, DRAINS_3V3),
)

# relative error allowed, and the table column that holds each figure
LIMITS = {"id_w": 0.01, "gm_id": 0.01, "cgg_w": 0.05, "cgd_w": 0.05, "cdd_w": 0.05}
COLUMNS = {"id_w": "id_w_a_per_um", "gm_id": "gm_id_per_v", "cgg_w": "cgg_f_per_um", "cgd_w": "cgd_f_per_um",
           "cdd_w": "cdd_f_per_um"}
# Known misses print and do not fail: a device, a figure, the region of (VGS, VDS) and
# the reason. They come from the VGS grid, and they miss at the tabled lengths too.
LISTED_MISSES = (
    ("nfet_03v3_nvt", "gm_id", lambda vgs, vds: vgs < 0.2,
     "below 0.2 V the native device's gm/ID bends within one 25 mV step of VGS"),
)
LOOKUP_HEADER = ("l_um,vgs_v,vds_v,id_w_a_per_um,gm_id_per_v,gds_id_per_v,gmbs_id_per_v,vdseff_v,"
                 "cgg_f_per_um,cgd_f_per_um,cdd_f_per_um,gamma").split(",")

OPERATING = ("id", "gm", "cgg", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd", "l", "w")
SAME = 1e-6


class CheckError(Exception):
    pass


def supply_of(device):
    for supply in SUPPLIES:
        if device in supply[1]:
            return supply
    raise CheckError(f"{device} is not a tabled device")


def gate_values(device):
    top = supply_of(device)[4]
    count = round((top - GATE_STEP / 2) / GATE_STEP) + 1
    return [round(GATE_STEP / 2 + GATE_STEP * k, 4) for k in range(count)]


def read_instances(path):
    """Each device's tabled lengths in nm and the parameters other than l of its first
    instance, exactly as the table run wrote them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error}") from None
    lengths = {device: [] for device in DEVICES}
    parameters = {}
    for line in lines:
        tokens = line.split()
        if len(tokens) < 6 or not tokens[0].lower().startswith("x"):
            continue
        device = tokens[5].removeprefix("sky130_fd_pr__")
        if device not in lengths:
            continue
        given = [t for t in tokens[6:] if t.startswith("l=")]
        try:
            length_um = float(given[0].removeprefix("l="))
        except (IndexError, ValueError):
            raise CheckError(f"{path}: the instance {tokens[0]} gives no numeric l") from None
        lengths[device].append(round(length_um * 1000))
        if device not in parameters:
            kept = [t for t in tokens[6:] if "=" in t and not t.startswith("l=")]
            if not any(t.startswith("w=") for t in kept):
                raise CheckError(f"{path}: the instance {tokens[0]} gives no w")
            parameters[device] = " ".join(kept)
    missing = [d for d in DEVICES if d not in parameters]
    if missing:
        raise CheckError(f"{path}: no instance of {', '.join(missing)}")
    return {device: sorted(set(lengths[device])) for device in DEVICES}, parameters


def finger_width(parameters):
    for token in parameters.split():
        if token.startswith("w="):
            try:
                return float(token.removeprefix("w="))
            except ValueError:
                break
    raise CheckError(f"the instance parameters {parameters!r} give no numeric w")


def check_lengths(tabled_nm):
    """Every L on the 5 nm grid from the first to the last tabled length that is not itself tabled."""
    if not tabled_nm:
        return []
    tabled = set(tabled_nm)
    first = -(-min(tabled) // GRID_NM) * GRID_NM
    return [l for l in range(first, max(tabled) + 1, GRID_NM) if l not in tabled]


def microns(length_nm):
    return f"{length_nm / 1000:g}"


def sweep_file(tag, index):
    return f"sweep_{tag}_{index}.raw"


def deck(lengths_nm, parameters):
    """One ngspice deck that sweeps every check length of every device, one instance a
    length, and writes a raw file of operating points at each drain bias."""
    lines = ["Length check of the gm/ID tables at one corner, written by checks/gmid_lengths.py", "",
             "* the table run's corner", ".include corner.spice", "",
             "* 1.8 V devices, the PMOS at the same magnitudes below ground",
             "vgs nfet_01v8_lvt_g 0 dc 0",
             "vds nfet_01v8_lvt_d 0 dc 0",
             "epg pfet_01v8_lvt_g 0 nfet_01v8_lvt_g 0 -1",
             "epd pfet_01v8_lvt_d 0 nfet_01v8_lvt_d 0 -1", "",
             "* 3.3 V device",
             "vgs3 nfet_03v3_nvt_g 0 dc 0",
             "vds3 nfet_03v3_nvt_d 0 dc 0"]

    # instances, every parameter a literal
    for device in DEVICES:
        lines += ["", f"* {device} at {len(lengths_nm[device])} lengths between its tabled ones"]
        for k, length in enumerate(lengths_nm[device], start=1):
            lines.append(f"x{device}_{k} {device}_d {device}_g 0 0 sky130_fd_pr__{device} "
                         f"l={microns(length)} {parameters[device]}")

    # Save only the supply's own devices and write each sweep's plot whole into one raw
    # file: a let and a wrdata for each instance run for minutes at these counts.
    lines += ["", ".control"]
    for tag, devices, gate, drain, top, drains in SUPPLIES:
        lines += ["", f"* {tag}", "delete all",
                  "save " + " ".join(f"v({device}_{node})" for device in devices for node in ("g", "d"))]
        for device in devices:
            lines += ["let k = 1", f"while k <= {len(lengths_nm[device])}", '  set i = "$&k"',
                      f"  foreach q {' '.join(OPERATING)}",
                      f"    save @m.x{device}_{{$i}}.msky130_fd_pr__{device}[{{$q}}]",
                      "  end", "  let k = k + 1", "end"]
        for index, value in enumerate(drains, start=1):
            lines += [f"alter {drain} dc = {value:g}", f"dc {gate} {GATE_STEP / 2:g} {top:g} {GATE_STEP:g}",
                      f"write {sweep_file(tag, index)}", "destroy all"]
        lines.append(f"alter {drain} dc = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def vector_name(name):
    """ngspice writes some instance values wrapped as i(@m...) or v(@m...); unwrap them."""
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name


def parse_raw(data, source):
    """The vectors of one real, binary ngspice raw file, by name."""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CheckError(f"{source}: not a binary raw file")
    try:
        header = data[:marker].decode().splitlines()
    except UnicodeDecodeError:
        raise CheckError(f"{source}: the header is not text") from None
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise CheckError(f"{source}: holds no real plot")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        names = [vector_name(line.split("\t")[2]) for line in header[header.index("Variables:") + 1:]]
    except (KeyError, ValueError, IndexError):
        raise CheckError(f"{source}: the header is garbled") from None
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != count or points < 1 or len(body) != 8 * count * points:
        raise CheckError(f"{source}: {len(body)} bytes do not hold {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.isfinite(values).all():
        raise CheckError(f"{source}: a value is not finite")
    return {name: values[:, k] for k, name in enumerate(names)}


def need(vectors, name, source):
    if name not in vectors:
        raise CheckError(f"{source}: holds no {name}")
    return vectors[name]


def simulated_figures(vectors, device, index, length_nm, width_um, drain, source):
    """(VGS, VDS, figures) of one instance in one gate sweep, once its bias, L and W
    are those asked for; VGS and VDS are magnitudes."""
    value = {q: need(vectors, f"@m.x{device}_{index}.msky130_fd_pr__{device}[{q}]", source) for q in OPERATING}
    vgs = np.abs(need(vectors, f"v({device}_g)", source))
    vds = np.abs(need(vectors, f"v({device}_d)", source))
    gates = gate_values(device)
    if len(vgs) != len(gates) or np.abs(vgs - gates).max() > SAME or np.abs(vds - drain).max() > SAME:
        raise CheckError(f"{source}: {device} is not at the swept VGS and VDS {drain:g} V")
    if np.abs(value["l"] * 1e6 - length_nm / 1000).max() > SAME:
        raise CheckError(f"{source}: x{device}_{index} is not at L {microns(length_nm)} um")
    w = value["w"] * 1e6
    if np.abs(w - width_um).max() > SAME:
        raise CheckError(f"{source}: x{device}_{index} is not at W {width_um:g} um")
    current = np.abs(value["id"])
    if (current <= 0).any():
        raise CheckError(f"{source}: x{device}_{index} has no drain current at a point")
    figures = {
        "id_w": current / w,
        "gm_id": value["gm"] / current,
        "cgg_w": (value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]) / w,
        "cgd_w": (value["cgdo"] - value["cgd"]) / w,
        "cdd_w": (value["cdd"] + value["cgdo"] + value["capbd"]) / w,
    }
    return np.array(gates), np.full(len(gates), drain), figures


def parse_lookup(text, points, source):
    """The figures of `ocaline-sizer gmid --points`, once each row echoes its point."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip().split(",") != LOOKUP_HEADER:
        raise CheckError(f"{source}: the header is not {','.join(LOOKUP_HEADER)}")
    if len(lines) - 1 != len(points):
        raise CheckError(f"{source}: {len(lines) - 1} rows for {len(points)} points")
    try:
        rows = np.array([[float(f) for f in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise CheckError(f"{source}: a row is not all numbers") from None
    if rows.shape[1] != len(LOOKUP_HEADER) or not np.isfinite(rows).all():
        raise CheckError(f"{source}: a row is not {len(LOOKUP_HEADER)} finite numbers")
    if np.abs(rows[:, :3] - np.array(points)).max() > SAME:
        raise CheckError(f"{source}: a row is not at the point asked for")
    return {figure: rows[:, LOOKUP_HEADER.index(column)] for figure, column in COLUMNS.items()}


def listed_region(device, figure, points):
    """(reason, mask of points inside) for each listed miss of this device and figure."""
    return [(reason, np.array([region(vgs, vds) for _, vgs, vds in points], bool))
            for name, listed_figure, region, reason in LISTED_MISSES if (name, listed_figure) == (device, figure)]


def relative_errors(table, simulated):
    if (simulated == 0).any():
        raise CheckError("a simulated value is zero, so no relative error can be taken")
    return (table - simulated) / np.abs(simulated)


def worst(errors):
    """Index of the error of largest magnitude, the first of equals."""
    return int(np.argmax(np.abs(errors)))


def beyond(errors, limit):
    return np.abs(errors) > limit


def summary(errors, limit):
    """(worst index, count beyond the limit), or None when there are no points."""
    if len(errors) == 0:
        return None
    return worst(errors), int(beyond(errors, limit).sum())


def report_line(label, errors, points, limit, listed=None):
    """The worst error and the count beyond the limit; `listed` marks the points whose
    misses are listed, and a line whose every miss is listed does not say FAIL."""
    found = summary(errors, limit)
    if found is None:
        return f"{label} no points"
    index, count = found
    l, vgs, vds = points[index]
    unlisted = count if listed is None else int((beyond(errors, limit) & ~listed).sum())
    verdict = "FAIL" if unlisted else ("listed miss" if count else "pass")
    return (f"{label} worst {100 * errors[index]:+8.3f} % at L {l:<5g} um, VGS {vgs:.4f} V, VDS {vds:.4f} V; "
            f"{count} of {len(errors)} beyond {100 * limit:g} % {verdict}")


def run(command, cwd=None, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise CheckError(f"{' '.join(map(str, command))} failed:\n{output.strip()}")
    return output


def run_sizer(sizer, arguments):
    """The sizer's standard output; a failure gives its standard error alone."""
    command = [str(sizer), *arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"{' '.join(command)}: {error.strerror or error}") from None
    if result.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed:\n{result.stderr.strip()}")
    return result.stdout


def ngspice(command, folder, deck_name):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    output = run([command, "-b", deck_name], cwd=folder, env=env)
    (Path(folder) / f"{Path(deck_name).stem}.log").write_text(output)
    bad = [line for line in output.splitlines() if "error" in line.lower()]
    if bad:
        raise CheckError(f"ngspice {deck_name} in {folder}: {bad[0].strip()}")


def prepare(args, corner):
    """The run folder with the table run's corner and init file, and the check deck;
    gives the check lengths and instance parameters of each device."""
    tables = Path(args.tables)
    table_run = tables / "run" / corner
    for device in DEVICES:
        table = tables / f"{device}_{corner}.csv"
        if not table.is_file():
            raise CheckError(f"{table} is missing: run make tables first")
    for name in ("corner.spice", ".spiceinit", "devices.spice"):
        if not (table_run / name).is_file():
            raise CheckError(f"{table_run / name} is missing: run make tables first")
    tabled, parameters = read_instances(table_run / "devices.spice")
    lengths = {device: check_lengths(tabled[device]) for device in DEVICES}
    empty = [d for d in DEVICES if not lengths[d]]
    if empty:
        raise CheckError(f"{table_run / 'devices.spice'}: {', '.join(empty)} has no length between its tabled ones")

    folder = Path(args.out) / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("corner.spice", ".spiceinit"):
        shutil.copy(table_run / name, folder / name)
    (folder / "lengths.sp").write_text(deck(lengths, parameters))
    return folder, lengths, parameters


def check_device(args, corner, folder, device, lengths, parameters):
    """Table and ngspice figures of one device at every check point, with the points."""
    tag, _, _, _, _, drains = supply_of(device)
    width = finger_width(parameters)
    sweeps = []
    for index in range(1, len(drains) + 1):
        path = folder / sweep_file(tag, index)
        try:
            sweeps.append((parse_raw(path.read_bytes(), path), path))
        except OSError as error:
            raise CheckError(f"{path}: {error}") from None

    points, simulated = [], {figure: [] for figure in LIMITS}
    for k, length in enumerate(lengths, start=1):
        for (vectors, path), drain in zip(sweeps, drains):
            vgs, vds, figures = simulated_figures(vectors, device, k, length, width, drain, path)
            points += [(length / 1000, g, d) for g, d in zip(vgs, vds)]
            for figure in LIMITS:
                simulated[figure].append(figures[figure])

    points_file = folder / f"{device}.points"
    points_file.write_text("".join(f"{l:g} {vgs:.4f} {vds:.4f}\n" for l, vgs, vds in points))
    lookup = run_sizer(args.sizer, ["gmid", device, "--corner", corner, "--tables", args.tables,
                                    "--points", str(points_file)])
    (folder / f"{device}.csv").write_text(lookup)
    table = parse_lookup(lookup, points, f"ocaline-sizer gmid {device} at {corner}")
    return points, table, {figure: np.concatenate(values) for figure, values in simulated.items()}


def check_corner(args, corner):
    """The failing device and figure names of one corner, after printing every figure."""
    folder, lengths, parameters = prepare(args, corner)
    start = time.monotonic()
    ngspice(args.ngspice, folder, "lengths.sp")
    print(f"{corner}: ngspice took {time.monotonic() - start:.1f} s for "
          f"{sum(len(lengths[d]) for d in DEVICES)} lengths", flush=True)

    failed = []
    for device in DEVICES:
        points, table, simulated = check_device(args, corner, folder, device, lengths[device], parameters[device])
        on = np.array([vgs >= ON_VGS for _, vgs, _ in points])
        on_points = [p for p, keep in zip(points, on) if keep]
        for figure, limit in LIMITS.items():
            errors = relative_errors(table[figure], simulated[figure])
            label = f"{corner:3s} {device:14s} {figure:6s}"
            listed = listed_region(device, figure, points)
            inside_any = np.any([inside for _, inside in listed], axis=0) if listed else np.zeros(len(points), bool)
            print(report_line(f"{label} all     ", errors, points, limit, inside_any))
            print(report_line(f"{label} VGS>={ON_VGS:g}", errors[on], on_points, limit, inside_any[on]))
            for reason, inside in listed:
                count = int((beyond(errors, limit) & inside).sum())
                print(f"{label} {count} of {int(inside.sum())} points in a listed miss: {reason}")
            if (beyond(errors, limit) & ~inside_any).any():
                failed.append(f"{corner} {device} {figure}")
    print(f"{corner}: checked in {time.monotonic() - start:.1f} s", flush=True)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="a corner to check at; give it again for more (tt, ss, ff)")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", default="build/gmid_lengths")
    args = parser.parse_args(argv)
    corners = args.corner or ["tt", "ss", "ff"]
    failed = []
    try:
        for corner in corners:
            failed += check_corner(args, corner)
    except (CheckError, OSError) as error:
        print(f"gmid_lengths: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"gmid_lengths: {len(failed)} figures beyond their limits:", file=sys.stderr)
        for name in failed:
            print(f"  {name}", file=sys.stderr)
        return 1
    print(f"gmid_lengths: every figure inside its limit at {', '.join(corners)}, listed misses aside")
    return 0


if __name__ == "__main__":
    sys.exit(main())
