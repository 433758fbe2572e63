# Tests for scripts/merge_gds.py on tiler output

import shutil
import unittest

import klayout.db as db

from tiled import ROOT, TiledCase, run_script

SCRIPT = ROOT / "scripts" / "merge_gds.py"


def merge(output, *inputs):
    return run_script(SCRIPT, output, *inputs)


class MergeTest(TiledCase):
    def test_every_array_and_ring_once(self):
        output = self.folder / "all.gds"
        files = sorted(self.cells.glob("*.gds"))
        status, text = merge(output, *files)
        self.assertEqual(status, 0, text)
        layout = db.Layout()
        layout.read(str(output))
        tops = sorted(cell.name for cell in layout.top_cells())
        self.assertEqual(tops, sorted(path.stem for path in files))

        # arrays of the same outline share one ring cell
        rings = set()
        for path in files:
            source = db.Layout()
            source.read(str(path))
            rings |= {cell.name for cell in source.each_cell() if cell.name != path.stem}
        self.assertLess(len(rings), len(files))
        self.assertEqual(layout.cells(), len(files) + len(rings))

        # shapes survive the merge
        source = db.Layout()
        source.read(str(self.cells / "pfet_array_nf5.gds"))
        for layout_, name in ((source, "pfet_array_nf5"), (layout, "pfet_array_nf5")):
            cell = layout_.cell(name)
            region = db.Region(cell.begin_shapes_rec(layout_.layer(65, 20)))
            self.assertEqual(region.area(), 1000 * (2 * 265 + 7 * 350 + 6 * 280))

    def test_a_shared_subcell_is_kept_once(self):
        copy = self.folder / "copy.gds"
        shutil.copy(self.cells / "nfet_array_nf3.gds", copy)
        layout_copy = db.Layout()
        layout_copy.read(str(copy))
        layout_copy.rename_cell(layout_copy.top_cell().cell_index(), "nfet_array_other")
        layout_copy.write(str(copy))
        output = self.folder / "shared.gds"
        status, text = merge(output, self.cells / "nfet_array_nf3.gds", copy)
        self.assertEqual(status, 0, text)
        layout = db.Layout()
        layout.read(str(output))
        self.assertEqual(layout.cells(), 3)

    def test_a_cell_that_differs_is_refused(self):
        changed = self.folder / "changed.gds"
        layout = db.Layout()
        layout.read(str(self.cells / "nfet_array_nf3.gds"))
        layout.top_cell().shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 200, 200))
        layout.write(str(changed))
        output = self.folder / "differs.gds"
        status, text = merge(output, self.cells / "nfet_array_nf3.gds", changed)
        self.assertEqual(status, 1, text)
        self.assertIn("cell nfet_array_nf3 differs", text)
        self.assertFalse(output.exists())

    def test_missing_empty_and_garbled_inputs_are_refused(self):
        empty = self.folder / "empty.gds"
        empty.write_bytes(b"")
        garbled = self.folder / "garbled.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream")
        for bad in (self.folder / "missing.gds", empty, garbled):
            output = self.folder / "bad.gds"
            status, text = merge(output, self.cells / "nfet_array_nf1.gds", bad)
            self.assertEqual(status, 1, f"{bad}: {text}")
            self.assertIn(bad.name, text)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
