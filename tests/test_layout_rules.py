# Tests for checks/layout_rules.py on tiler output and on broken copies of it

import unittest

import klayout.db as db

from tiled import ROOT, TiledCase, run_script, tile

SCRIPT = ROOT / "checks" / "layout_rules.py"
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)


def run_check(*files):
    return run_script(SCRIPT, *files)


class Cells:
    """A tiler GDS file opened for editing: the array cell and its guard ring."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        (self.array,) = self.layout.top_cells()
        (self.ring,) = [self.layout.cell(i) for i in self.array.each_child_cell()]
        assert self.ring.name.startswith("guard_ring_")

    def layer(self, pair):
        return self.layout.layer(*pair)

    def save(self, path):
        self.layout.write(str(path))
        return path


class LayoutRulesTest(TiledCase):
    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.clean = cls.cells

    def source(self, name):
        return self.clean / f"{name}.gds"

    def broken(self, name):
        return self.folder / f"{self.id().rsplit('.', 1)[-1]}_{name}.gds"

    def assertFails(self, path, words, status=1):
        code, output = run_check(path)
        self.assertEqual(code, status, output)
        self.assertIn(words, output)
        self.assertIn(str(path), output)
        self.assertNotIn(": pass ", output)
        return output

    # clean tiler output

    def test_clean_arrays_pass(self):
        files = sorted(self.cells.glob("*.gds"))
        code, output = run_check(*files)
        self.assertEqual(code, 0, output)
        for path in files:
            self.assertIn(f"layout_rules: pass {path.stem} ({path}): 1 arrays", output)
        self.assertNotIn("FAIL", output)
        self.assertIn("layout_rules: pass, 176 files, 176 arrays checked", output)

    def test_arrays_placed_in_a_new_top_cell_pass(self):
        cells = Cells(self.source("nfet_array_nf4"))
        other = Cells(self.source("pfet_array_nf3"))
        pmos = cells.layout.create_cell("pmos")
        pmos.copy_tree(other.array)
        top = cells.layout.create_cell("pair")
        top.insert(db.CellInstArray(cells.array.cell_index(), db.Trans(0, 0)))
        top.insert(db.CellInstArray(pmos.cell_index(), db.Trans(20000, 0)))
        path = cells.save(self.broken("pair"))

        code, output = run_check(path)
        self.assertEqual(code, 0, output)
        self.assertIn(f"layout_rules: pass pair ({path}): 2 arrays", output)

    # guard ring

    def remove_ring(self, name, words):
        cells = Cells(self.source(name))
        cells.layout.clear_layer(cells.layer(TAP))
        self.assertFails(cells.save(self.broken(name)), words)

    def test_nmos_ring_removed(self):
        self.remove_ring("nfet_array_nf4", "no closed p+ guard ring")

    def test_pmos_ring_removed(self):
        self.remove_ring("pfet_array_nf4", "no closed n+ guard ring")

    def open_ring(self, name, words):
        cells = Cells(self.source(name))
        tap = db.Region(cells.ring.shapes(cells.layer(TAP))).merged()
        (hole,) = tap.holes().each()
        outer = tap.bbox()
        middle = outer.center().y
        gap = db.Box(outer.left - 100, middle - 250, hole.bbox().left + 100, middle + 250)
        opened = tap - db.Region(gap)
        self.assertEqual(opened.count(), 1)
        self.assertTrue(opened.holes().is_empty())

        cells.ring.shapes(cells.layer(TAP)).clear()
        cells.ring.shapes(cells.layer(TAP)).insert(opened)
        output = self.assertFails(cells.save(self.broken(name)), words)
        self.assertNotIn("no dummy finger", output)

    def test_nmos_ring_open_on_left(self):
        self.open_ring("nfet_array_nf4", "no closed p+ guard ring")

    def test_pmos_ring_open_on_left(self):
        self.open_ring("pfet_array_nf4", "no closed n+ guard ring")

    def reimplant_ring(self, name, old, new, words):
        cells = Cells(self.source(name))
        shapes = cells.ring.shapes(cells.layer(old))
        self.assertFalse(shapes.is_empty())
        cells.ring.shapes(cells.layer(new)).insert(shapes)
        shapes.clear()
        self.assertFails(cells.save(self.broken(name)), words)

    def test_pmos_ring_implanted_p(self):
        self.reimplant_ring("pfet_array_nf4", NSDM, PSDM, "no closed n+ guard ring")

    def test_nmos_ring_implanted_n(self):
        self.reimplant_ring("nfet_array_nf4", PSDM, NSDM, "no closed p+ guard ring")

    # dummy fingers

    def remove_dummy(self, name, side):
        cells = Cells(self.source(name))
        poly = cells.array.shapes(cells.layer(POLY))
        edge = (lambda shape: shape.bbox().left) if side == "left" else (lambda shape: -shape.bbox().right)
        shapes = sorted(poly.each(), key=edge)
        self.assertLess(edge(shapes[0]), edge(shapes[1]))
        poly.erase(shapes[0])

        other = "right" if side == "left" else "left"
        output = self.assertFails(cells.save(self.broken(name)), f"no dummy finger at the {side} end")
        self.assertNotIn(f"no dummy finger at the {other} end", output)
        self.assertNotIn("guard ring around", output)

    def test_nmos_left_dummy_removed(self):
        self.remove_dummy("nfet_array_nf4", "left")

    def test_nmos_right_dummy_removed(self):
        self.remove_dummy("nfet_array_nf4", "right")

    def test_pmos_left_dummy_removed(self):
        self.remove_dummy("pfet_array_nf1", "left")

    def test_pmos_right_dummy_removed(self):
        self.remove_dummy("pfet_array_nf32", "right")

    # the far corners of the tiler's domain

    def test_widest_longest_nmos_ring_removed(self):
        self.remove_ring("nfet_w10p0_l2p0_nf32", "no closed p+ guard ring")

    def test_narrowest_pmos_at_an_odd_length_dummy_removed(self):
        self.remove_dummy("pfet_w0p42_l0p685_nf1", "right")

    def test_one_broken_top_cell_among_clean_ones(self):
        cells = Cells(self.source("nfet_array_nf2"))
        other = Cells(self.source("pfet_array_nf2"))
        spare = cells.layout.create_cell("spare")
        spare.copy_tree(other.array)
        (ring,) = [cells.layout.cell(i) for i in spare.each_child_cell()]
        ring.shapes(cells.layer(TAP)).clear()
        path = cells.save(self.broken("two_tops"))
        self.assertEqual(len(cells.layout.top_cells()), 2)

        code, output = run_check(path)
        self.assertEqual(code, 1, output)
        self.assertIn(f"layout_rules: pass nfet_array_nf2 ({path}): 1 arrays", output)
        self.assertIn(f"layout_rules: FAIL spare ({path}): no closed n+ guard ring", output)

    # files the check cannot use

    def test_empty_file(self):
        path = self.broken("empty")
        path.write_bytes(b"")
        self.assertFails(path, "empty file")

    def test_garbled_file(self):
        path = self.broken("garbled")
        path.write_bytes(bytes(range(7, 250)) * 8)
        self.assertFails(path, "not a GDS file")

    def test_truncated_file(self):
        data = self.source("nfet_array_nf8").read_bytes()
        path = self.broken("truncated")
        path.write_bytes(data[: len(data) // 2])
        self.assertFails(path, "cannot read the GDS file")

    def test_missing_file(self):
        self.assertFails(self.folder / "missing.gds", "file not found")

    def test_no_top_cell(self):
        path = self.broken("no_cells")
        db.Layout().write(str(path))
        self.assertFails(path, "no top cell")

    def test_no_array(self):
        cells = Cells(self.source("nfet_array_nf4"))
        cells.layout.delete_cell(cells.array.cell_index())
        self.assertFails(cells.save(self.broken("ring_only")), "no transistor array found")

    def test_bad_file_among_clean_ones_fails(self):
        code, output = run_check(self.source("nfet_array_nf1"), self.folder / "missing.gds")
        self.assertEqual(code, 1, output)
        self.assertIn("layout_rules: FAIL", output)

    def test_no_arguments(self):
        code, output = run_check()
        self.assertEqual(code, 2, output)
        self.assertIn("usage", output)


class StageRulesTest(TiledCase):
    """The stages of designs/stage.toml and designs/stage_sweep.toml, with broken copies."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.stages = cls.folder / "stages"
        tile(cls.stages, "designs/stage.toml")
        tile(cls.stages, "designs/stage_sweep.toml")

    def broken_stage(self, edit):
        layout = db.Layout()
        layout.read(str(self.stages / "stage.gds"))
        edit(layout)
        path = self.folder / f"{self.id().rsplit('.', 1)[-1]}.gds"
        layout.write(str(path))
        return path

    def test_clean_stages_pass(self):
        files = sorted(self.stages.glob("*.gds"))
        self.assertEqual([path.stem for path in files], ["stage", "stage_max", "stage_min", "stage_mixed"])
        code, output = run_check(*files)
        self.assertEqual(code, 0, output)
        for path in files:
            self.assertIn(f"layout_rules: pass {path.stem} ({path}): 4 arrays", output)

    def test_mirrored_pmos_ring_removed(self):
        def edit(layout):
            ring = layout.cell(layout.cell("stage_load_p").each_child_cell().__next__())
            ring.shapes(layout.layer(*TAP)).clear()

        code, output = run_check(self.broken_stage(edit))
        self.assertEqual(code, 1, output)
        self.assertIn("FAIL stage", output)
        self.assertIn("no closed n+ guard ring", output)
        self.assertNotIn("no closed p+ guard ring", output)

    def test_driver_dummy_removed(self):
        def edit(layout):
            poly = layout.cell("stage_driver_n").shapes(layout.layer(*POLY))
            leftmost = min(poly.each(), key=lambda shape: shape.bbox().left)
            poly.erase(leftmost)

        code, output = run_check(self.broken_stage(edit))
        self.assertEqual(code, 1, output)
        self.assertIn("no dummy finger at the left end", output)
        self.assertNotIn("no dummy finger at the right end", output)


if __name__ == "__main__":
    unittest.main()
