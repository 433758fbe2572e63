"""Merges the tiler's cell files into one GDS, keeping one copy of each shared subcell."""

import argparse
import os
import sys

import klayout.db as db


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"merge_gds: {path}: cannot read: {error}")
    if layout.top_cells() == []:
        raise SystemExit(f"merge_gds: {path}: holds no cell")
    return layout


def same(first, first_cell, second, second_cell):
    """Equal shapes on every layer and equal placements."""
    layers = {(info.layer, info.datatype) for layout in (first, second) for info in layout.layer_infos()}
    for layer, datatype in layers:
        a = first.find_layer(layer, datatype)
        b = second.find_layer(layer, datatype)
        region_a = db.Region(first_cell.shapes(a)) if a is not None else db.Region()
        region_b = db.Region(second_cell.shapes(b)) if b is not None else db.Region()
        if not (region_a ^ region_b).is_empty():
            return False
    placements = lambda layout, cell: sorted(
        (layout.cell(i.cell_index).name, str(i.trans)) for i in cell.each_inst()
    )
    return placements(first, first_cell) == placements(second, second_cell)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("inputs", nargs="+")
    args = parser.parse_args()

    merged = db.Layout()
    merged.dbu = 0.001
    origin = {}

    for path in args.inputs:
        source = read(path)
        if abs(source.dbu - merged.dbu) > 1e-12:
            raise SystemExit(f"merge_gds: {path}: database unit {source.dbu} um, not {merged.dbu}")
        mapping = {}

        # children before parents, so every placement finds its cell
        for index in source.each_cell_bottom_up():
            cell = source.cell(index)
            existing = merged.cell(cell.name)
            if existing is not None:
                if not same(merged, existing, source, cell):
                    raise SystemExit(
                        f"merge_gds: cell {cell.name} differs between {origin[cell.name]} and {path}"
                    )
                mapping[index] = existing.cell_index()
                continue

            target = merged.create_cell(cell.name)
            origin[cell.name] = path
            mapping[index] = target.cell_index()
            for info in source.layer_infos():
                layer = source.find_layer(info)
                target.shapes(merged.layer(info)).insert(cell.shapes(layer))
            for instance in cell.each_inst():
                array = instance.cell_inst.dup()
                array.cell_index = mapping[instance.cell_index]
                target.insert(array)

    root, extension = os.path.splitext(args.output)
    temporary = root + ".partial" + extension
    merged.write(temporary)
    os.replace(temporary, args.output)
    print(f"merge_gds: {len(args.inputs)} files, {merged.cells()} cells into {args.output}")


if __name__ == "__main__":
    sys.exit(main())
