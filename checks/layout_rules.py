#!/usr/bin/env python3
# Guard ring and dummy checks for the MOS finger arrays, xhigh_po strings and photodiodes in GDS files

import argparse
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db

TOOL = "layout_rules"
LAYER_NAMES = (
    "nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm",
    "polyres", "urpm", "met3", "capm", "diode",
)
DEFAULT_TECH = Path(__file__).resolve().parent.parent / "tech" / "sky130.toml"


class CheckError(Exception):
    pass


def load_layers(path):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the tech file {path}: {error}") from error

    section = table.get("layer")
    if not isinstance(section, dict):
        raise CheckError(f"tech file {path} has no [layer] table")
    layers = {}
    for name in LAYER_NAMES:
        entry = section.get(name)
        if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(v, int) for v in entry)):
            raise CheckError(f"tech file {path} has no [layer] entry {name} = [layer, datatype]")
        layers[name] = tuple(entry)
    return layers


def read_layout(path):
    if not path.exists():
        raise CheckError("file not found")
    if not path.is_file():
        raise CheckError("not a regular file")
    data = path.read_bytes()
    if not data:
        raise CheckError("empty file")

    # Check the GDS HEADER record ourselves, because the reader would also accept
    # OASIS, CIF or DXF and could take a stray text file for one of them.
    if len(data) < 6 or data[2:4] != b"\x00\x02":
        raise CheckError("not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read the GDS file: {error}") from error
    return layout


def um(layout, point):
    return f"({round(point.x * layout.dbu, 4):g}, {round(point.y * layout.dbu, 4):g}) um"


def inside_point(polygon):
    # A trapezoid is convex, so the mean of its corners lies inside it.
    trapezoid = polygon.decompose_trapezoids()[0]
    corners = list(trapezoid.each_point())
    return db.Point(
        sum(p.x for p in corners) // len(corners),
        sum(p.y for p in corners) // len(corners),
    )


def flat_regions(layout, top, layers):
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(db.RecursiveShapeIterator(layout, top, index))
    return regions


def extract(top, dbu, regions):
    # flat extraction, so every net ends up in the one top circuit
    conductors = {
        # A resistor body conducts in the circuit but not here, so the two heads of a
        # column come out as nets of their own.
        "poly": regions["poly"] - regions["polyres"],
        "sd": regions["diff"] - regions["poly"],
        "tap": regions["tap"],
        "licon": regions["licon"],
        "li": regions["li"],
        "mcon": regions["mcon"],
        "met1": regions["met1"],
    }
    netlist = db.LayoutToNetlist(top.name, dbu)
    for name, region in conductors.items():
        netlist.register(region, name)
        netlist.connect(region)
    for lower in ("poly", "sd", "tap", "li"):
        netlist.connect(conductors["licon"], conductors[lower])
    netlist.connect(conductors["li"], conductors["mcon"])
    netlist.connect(conductors["mcon"], conductors["met1"])
    netlist.extract_netlist()
    return netlist, conductors


def net_id(netlist, layer, point):
    net = netlist.probe_net(layer, point)
    if net is None:
        raise CheckError(f"no net found on a drawn shape at {point}")
    return net.cluster_id


def ring_taps(regions, polarity):
    if polarity == "n":
        ring = (regions["tap"] & regions["psdm"]) - regions["nwell"]
    else:
        ring = regions["tap"] & regions["nsdm"] & regions["nwell"]
    ring.merge()
    return ring


def surrounding_rings(layout, ring, body, what, ring_kind):
    """The ring polygons that the dummies are checked against, and a fault if none is closed."""
    closed = [polygon for polygon in ring.each() if (body - db.Region(polygon).holes()).is_empty()]
    if closed:
        return closed, []

    # An open ring still ties the dummies, so we check them against any tap of the
    # right kind that spans the body rather than report them a second time.
    centre = um(layout, body.bbox().center())
    faults = [f"no closed {ring_kind} guard ring around the {what} at {centre}"]
    spanning = [polygon for polygon in ring.each() if body.bbox().inside(polygon.bbox())]
    return spanning, faults


def check_strip(layout, regions, netlist, conductors, strip, taps):
    faults = []
    strip_region = db.Region(strip)
    centre = um(layout, strip.bbox().center())

    # device type from the well, implant must agree
    if (strip_region & regions["nwell"]).is_empty():
        polarity, implant, ring_kind = "n", "nsdm", "p+"
    elif not strip_region.inside(regions["nwell"]).is_empty():
        polarity, implant, ring_kind = "p", "psdm", "n+"
    else:
        return [f"array diffusion crosses the nwell edge at {centre}"]
    if strip_region.inside(regions[implant]).is_empty():
        faults.append(f"array diffusion is not fully covered by {implant} at {centre}")

    # closed ring: a tap polygon with a hole that holds the whole strip
    if polarity not in taps:
        taps[polarity] = ring_taps(regions, polarity)
    ring_polygons, ring_faults = surrounding_rings(layout, taps[polarity], strip_region, "array", ring_kind)
    faults += ring_faults
    if not ring_polygons:
        faults.append(f"dummy fingers not checked, no {ring_kind} tap around the array at {centre}")
        return faults
    ring_nets = {net_id(netlist, conductors["tap"], inside_point(ring)) for ring in ring_polygons}

    # gates along the strip
    box = strip.bbox()
    if box.width() >= box.height():
        ends = ("left", "right")
        along = lambda gate: gate.bbox().center().x
    else:
        ends = ("bottom", "top")
        along = lambda gate: gate.bbox().center().y
    gates = sorted((regions["poly"] & strip_region).merged().each(), key=along)
    tied = [net_id(netlist, conductors["poly"], inside_point(gate)) in ring_nets for gate in gates]

    for side, gate, is_dummy in ((ends[0], gates[0], tied[0]), (ends[1], gates[-1], tied[-1])):
        if not is_dummy:
            faults.append(f"no dummy finger at the {side} end of the array at {um(layout, gate.bbox().center())}")
    if all(tied):
        faults.append(f"no active gate, every gate is tied to the guard ring at {centre}")
    return faults


def find_strings(regions):
    # one string to each urpm region, its columns the poly under polyres inside it
    poly = regions["poly"].merged()
    strings = []
    for marker in regions["urpm"].merged().each():
        columns = poly.interacting(regions["polyres"] & db.Region(marker))
        if not columns.is_empty():
            strings.append(columns)
    return strings


def labels(layout, top):
    found = []
    for index in layout.layer_indexes():
        shapes = db.RecursiveShapeIterator(layout, top, index)
        shapes.shape_flags = db.Shapes.STexts
        for text in db.Texts(shapes).each():
            found.append((text.string, db.Point(text.x, text.y)))
    return found


def check_string(layout, regions, netlist, conductors, columns, taps, texts):
    faults = []
    centre = um(layout, columns.bbox().center())

    if "n" not in taps:
        taps["n"] = ring_taps(regions, "n")
    ring_polygons, faults = surrounding_rings(layout, taps["n"], columns, "resistor string", "p+")
    if not ring_polygons:
        faults.append(f"dummy columns not checked, no p+ tap around the resistor string at {centre}")
        return faults
    ring_nets = {net_id(netlist, conductors["tap"], inside_point(ring)) for ring in ring_polygons}

    # columns across the string, heads at their ends
    first = next(columns.each()).bbox()
    if first.height() >= first.width():
        ends = ("left", "right")
        across = lambda column: column.bbox().center().x
    else:
        ends = ("bottom", "top")
        across = lambda column: column.bbox().center().y
    ordered = sorted(columns.each(), key=across)

    def dummy_faults(column):
        reasons = []
        heads = list((db.Region(column) - regions["polyres"]).each())
        if len(heads) != 2:
            reasons.append(f"{len(heads)} heads instead of 2")
        loose = [head for head in heads if net_id(netlist, conductors["poly"], inside_point(head)) not in ring_nets]
        if loose:
            reasons.append(f"{len(loose)} of {len(heads)} heads not tied to the guard ring")
        names = sorted({name for name, point in texts if column.bbox().contains(point)})
        if names:
            reasons.append(f"port label{'s' if len(names) > 1 else ''} {', '.join(names)} on it")
        return reasons

    findings = [dummy_faults(column) for column in ordered]
    for side, column, reasons in ((ends[0], ordered[0], findings[0]), (ends[1], ordered[-1], findings[-1])):
        if reasons:
            place = um(layout, column.bbox().center())
            faults.append(f"no dummy column at the {side} end of the resistor string at {place}, {' and '.join(reasons)}")
    if not any(findings):
        faults.append(f"no active segment, every column is a dummy at {centre}")
    return faults


def find_photodiodes(regions):
    # one photodiode to each well that holds anodes, with an anode outside every well on its own
    anodes = regions["diff"].merged().not_overlapping(regions["poly"]).overlapping(regions["diode"])
    wells = regions["nwell"].merged().overlapping(anodes)
    bodies = (wells + anodes).merged()
    return [(db.Region(body), anodes.overlapping(db.Region(body))) for body in bodies.each()]


def marker_faults(layout, regions):
    faults = []
    diff = regions["diff"].merged()
    markers = regions["diode"].merged()
    for marker in markers.not_overlapping(diff).each():
        faults.append(f"diode marker with no diffusion under it at {um(layout, marker.bbox().center())}")
    for marker in markers.overlapping(diff.overlapping(regions["poly"])).each():
        faults.append(f"diode marker over transistor diffusion at {um(layout, marker.bbox().center())}")

    # A diffusion with neither a gate nor a marker is no device at all, and is most
    # often a photodiode finger that lost its marker.
    for stray in diff.not_overlapping(regions["poly"]).not_overlapping(markers).each():
        faults.append(f"diffusion with no gate and no diode marker at {um(layout, stray.bbox().center())}")
    return faults


def check_photodiode(layout, regions, body, anodes, taps):
    faults = []
    for anode in sorted(anodes.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        anode_region = db.Region(anode)
        place = um(layout, anode.bbox().center())
        if anode_region.inside(regions["nwell"]).is_empty():
            faults.append(f"anode diffusion is not inside an nwell at {place}")
        if anode_region.inside(regions["psdm"]).is_empty():
            faults.append(f"anode diffusion is not fully covered by psdm at {place}")
        if anode_region.inside(regions["diode"]).is_empty():
            faults.append(f"anode diffusion is only partly under the diode marker at {place}")

    # ring around the whole well
    if "n" not in taps:
        taps["n"] = ring_taps(regions, "n")
    _, ring_faults = surrounding_rings(layout, taps["n"], body, "photodiode", "p+")
    return faults + ring_faults


def check_cell(layout, top, layers):
    regions = flat_regions(layout, top, layers)
    strips = [
        strip
        for strip in regions["diff"].merged().each()
        if not (db.Region(strip) & regions["poly"]).is_empty()
    ]
    strings = find_strings(regions)
    mims = regions["capm"].merged().interacting(regions["met3"]).count()
    photodiodes = find_photodiodes(regions)
    found = Counter(
        arrays=len(strips),
        strings=len(strings),
        columns=sum(columns.count() for columns in strings),
        mims=mims,
        photodiodes=len(photodiodes),
    )

    faults = marker_faults(layout, regions)
    if not (strips or strings or mims or photodiodes or faults):
        return found, ["no transistor array, resistor string, MIM or photodiode found"]
    taps = {}
    for body, anodes in photodiodes:
        faults += check_photodiode(layout, regions, body, anodes, taps)
    if not (strips or strings):
        return found, faults

    netlist, conductors = extract(top, layout.dbu, regions)
    for strip in strips:
        faults += check_strip(layout, regions, netlist, conductors, strip, taps)
    texts = labels(layout, top) if strings else []
    for columns in strings:
        faults += check_string(layout, regions, netlist, conductors, columns, taps, texts)
    return found, faults


def describe(found):
    if not (found["arrays"] or found["strings"] or found["photodiodes"]):
        mims = found["mims"]
        return "a MIM capacitor, no array" if mims == 1 else f"{mims} MIM capacitors, no array"
    parts = []
    if found["arrays"]:
        parts.append(f"{found['arrays']} arrays")
    if found["strings"]:
        parts.append(f"{found['strings']} resistor strings of {found['columns']} columns")
    if found["photodiodes"]:
        parts.append(f"{found['photodiodes']} photodiodes")
    if found["mims"]:
        parts.append(f"{found['mims']} MIMs")
    return ", ".join(parts)


def totals(found):
    return (
        f"{found['arrays']} arrays checked, {found['strings']} resistor strings checked"
        f" ({found['columns']} columns), {found['photodiodes']} photodiodes checked, {found['mims']} MIMs found"
    )


def check_file(path, layers):
    layout = read_layout(path)
    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")

    total = Counter()
    lines = []
    for top in tops:
        found, faults = check_cell(layout, top, layers)
        total += found
        if faults:
            lines += [f"{TOOL}: FAIL {top.name} ({path}): {fault}" for fault in faults]
        else:
            lines.append(f"{TOOL}: pass {top.name} ({path}): {describe(found)}")
    return total, lines


def main(argv):
    parser = argparse.ArgumentParser(
        prog="layout_rules.py",
        description="Checks that every MOS finger array and xhigh_po resistor string has a closed guard ring "
        "and a dummy at each end, and that every photodiode's well has a closed p+ ring.",
    )
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    parser.add_argument("--tech", type=Path, default=DEFAULT_TECH, help="tech file with the [layer] table")
    options = parser.parse_args(argv)

    try:
        layers = load_layers(options.tech)
    except CheckError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        return 2

    failed_files = 0
    fault_count = 0
    total = Counter()
    for path in options.files:
        try:
            found, lines = check_file(path, layers)
        except CheckError as error:
            found, lines = Counter(), [f"{TOOL}: FAIL {path}: {error}"]
        except Exception as error:
            found, lines = Counter(), [f"{TOOL}: FAIL {path}: check crashed: {type(error).__name__}: {error}"]
        total += found
        faults = sum(1 for line in lines if line.startswith(f"{TOOL}: FAIL"))
        fault_count += faults
        failed_files += faults > 0
        for line in lines:
            print(line)

    files = len(options.files)
    if fault_count:
        print(f"{TOOL}: FAIL, {fault_count} faults in {failed_files} of {files} files, {totals(total)}")
        return 1
    print(f"{TOOL}: pass, {files} files, {totals(total)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
