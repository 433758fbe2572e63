# Tests for checks/layout_rules.py on tiler output and on broken copies of it

import unittest

import klayout.db as db

from tiled import ROOT, TiledCase, run_script, tile

SCRIPT = ROOT / "checks" / "layout_rules.py"
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET3 = (70, 20)
CAPM = (89, 44)
URPM = (79, 20)
DIFF = (65, 20)
NWELL = (64, 20)
DIODE = (81, 23)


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


class BrokenCopies(TiledCase):
    """Tiled cells and the paths of their broken copies."""

    def beside_an_array(self, cells, array_name, top_name, x):
        """A new top cell that holds the opened cell at the origin and a tiled array x nm to its right."""
        array = Cells(self.cells / f"{array_name}.gds")
        copy = cells.layout.create_cell(array_name)
        copy.copy_tree(array.array)
        top = cells.layout.create_cell(top_name)
        top.insert(db.CellInstArray(cells.array.cell_index(), db.Trans(0, 0)))
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(x, 0)))
        return cells.save(self.broken(top_name))

    def broken(self, name):
        return self.folder / f"{self.id().rsplit('.', 1)[-1]}_{name}.gds"

    def assertFails(self, path, words, status=1):
        code, output = run_check(path)
        self.assertEqual(code, status, output)
        self.assertIn(words, output)
        self.assertIn(str(path), output)
        self.assertNotIn(": pass ", output)
        return output


class LayoutRulesTest(BrokenCopies):
    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.clean = cls.cells

    def source(self, name):
        return self.clean / f"{name}.gds"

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
        self.assertFails(cells.save(self.broken("ring_only")), "no transistor array, resistor string, MIM or photodiode found")

    def test_bad_file_among_clean_ones_fails(self):
        code, output = run_check(self.source("nfet_array_nf1"), self.folder / "missing.gds")
        self.assertEqual(code, 1, output)
        self.assertIn("layout_rules: FAIL", output)

    def test_no_arguments(self):
        code, output = run_check()
        self.assertEqual(code, 2, output)
        self.assertIn("usage", output)


def edited_copy(case, source, edit):
    """A copy of a tiler file, changed by `edit` and saved under the test's own name."""
    layout = db.Layout()
    layout.read(str(source))
    edit(layout)
    path = case.folder / f"{case.id().rsplit('.', 1)[-1]}.gds"
    layout.write(str(path))
    return path


def clear_ring(layout, array):
    """Removes the tap of the ring that an array cell places."""
    ring = layout.cell(layout.cell(array).each_child_cell().__next__())
    ring.shapes(layout.layer(*TAP)).clear()


class StageRulesTest(TiledCase):
    """The stages of designs/stage.toml and designs/stage_sweep.toml, with broken copies."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.stages = cls.folder / "stages"
        tile(cls.stages, "designs/stage.toml")
        tile(cls.stages, "designs/stage_sweep.toml")

    def broken_stage(self, edit):
        return edited_copy(self, self.stages / "stage.gds", edit)

    def test_clean_stages_pass(self):
        files = sorted(self.stages.glob("*.gds"))
        self.assertEqual([path.stem for path in files], ["stage", "stage_max", "stage_min", "stage_mixed"])
        code, output = run_check(*files)
        self.assertEqual(code, 0, output)
        for path in files:
            self.assertIn(f"layout_rules: pass {path.stem} ({path}): 4 arrays", output)

    def test_mirrored_pmos_ring_removed(self):
        def edit(layout):
            clear_ring(layout, "stage_load_p")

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


class TiaRulesTest(TiledCase):
    """tia3 tiled whole, with broken copies."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.blocks = cls.folder / "blocks"
        tile(cls.blocks, "designs/tia3.toml")

    def broken_block(self, edit):
        return edited_copy(self, self.blocks / "tia3.gds", edit)

    def test_clean_block_passes(self):
        path = self.blocks / "tia3.gds"
        code, output = run_check(path)
        self.assertEqual(code, 0, output)
        self.assertIn(f"layout_rules: pass tia3 ({path}): 12 arrays, 1 resistor strings of 9 columns, 1 MIMs", output)

    def test_third_stage_load_ring_removed(self):
        def edit(layout):
            clear_ring(layout, "tia3_stage_load_n")

        code, output = run_check(self.broken_block(edit))
        self.assertEqual(code, 1, output)
        self.assertIn("FAIL tia3", output)
        self.assertIn("no closed p+ guard ring", output)
        self.assertNotIn("no closed n+ guard ring", output)

    def test_string_ring_cut_in_the_block(self):
        def edit(layout):
            top = layout.cell("tia3")
            rings = [layout.cell(i.cell_index) for i in top.each_inst() if layout.cell(i.cell_index).name.startswith("guard_ring_ptap_")]
            self.assertEqual(len(rings), 1)
            tap = rings[0].shapes(layout.layer(*TAP))
            ring = db.Region(tap)
            box = ring.bbox()
            gap = db.Box(box.left, box.center().y - 500, box.left + 1000, box.center().y + 500)
            tap.clear()
            tap.insert(ring - db.Region(gap))

        code, output = run_check(self.broken_block(edit))
        self.assertEqual(code, 1, output)
        self.assertIn("FAIL tia3", output)
        self.assertIn("no closed p+ guard ring around the resistor string", output)


class StringCells(Cells):
    """A tiler GDS file of a resistor string opened for editing: the string cell and its guard ring."""

    def __init__(self, path):
        super().__init__(path)
        self.string = self.array
        assert self.ring.name.startswith("guard_ring_ptap_")

    def columns(self):
        return sorted((shape.bbox() for shape in self.string.shapes(self.layer(POLY)).each()), key=lambda box: box.left)

    def end_column(self, side):
        columns = self.columns()
        return columns[0] if side == "left" else columns[-1]

    def ring_inner(self):
        (hole,) = db.Region(self.ring.shapes(self.layer(TAP))).merged().holes().each()
        return hole.bbox()


class PassiveRulesTest(BrokenCopies):
    """The strings and MIMs of designs/passives.toml and tia3's R_F and C_F, with broken copies."""

    STRINGS = {"rf_string_seg1": 3, "tia3_rf": 9, "rf_string_seg32": 34}
    MIMS = ("cf_mim_1x1", "cf_mim_6x6", "cf_mim_odd", "tia3_cf")

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.passives = cls.folder / "passives"
        tile(cls.passives, "designs/passives.toml")
        tile(cls.passives, "designs/tia3.toml")

    def source(self, name):
        return self.passives / f"{name}.gds"

    # clean tiler output

    def test_clean_strings_pass(self):
        files = [self.source(name) for name in self.STRINGS]
        code, output = run_check(*files)
        self.assertEqual(code, 0, output)
        for path, columns in zip(files, self.STRINGS.values()):
            self.assertIn(f"layout_rules: pass {path.stem} ({path}): 1 resistor strings of {columns} columns", output)
        self.assertIn("layout_rules: pass, 3 files, 0 arrays checked, 3 resistor strings checked (46 columns)", output)

    def test_clean_mims_pass(self):
        files = [self.source(name) for name in self.MIMS]
        code, output = run_check(*files)
        self.assertEqual(code, 0, output)
        for path in files:
            self.assertIn(f"layout_rules: pass {path.stem} ({path}): a MIM capacitor, no array", output)
        self.assertIn("4 MIMs found", output)

    def test_string_beside_an_array_in_a_new_top_cell_passes(self):
        cells = StringCells(self.source("tia3_rf"))
        path = self.beside_an_array(cells, "nfet_array_nf4", "feedback", 20000)

        code, output = run_check(path)
        self.assertEqual(code, 0, output)
        self.assertIn(f"layout_rules: pass feedback ({path}): 1 arrays, 1 resistor strings of 9 columns", output)

    # dummy columns

    def remove_dummy(self, name, side):
        cells = StringCells(self.source(name))
        column = cells.end_column(side)
        for pair in (POLY, POLYRES, LICON, LI, MCON, MET1):
            shapes = cells.string.shapes(cells.layer(pair))
            for shape in [shape for shape in shapes.each() if shape.bbox().overlaps(column)]:
                shapes.erase(shape)
        self.assertEqual(len(cells.columns()), self.STRINGS[name] - 1)

        other = "right" if side == "left" else "left"
        output = self.assertFails(cells.save(self.broken(name)), f"no dummy column at the {side} end")
        self.assertIn("heads not tied to the guard ring", output)
        self.assertNotIn(f"no dummy column at the {other} end", output)
        self.assertNotIn("guard ring around", output)
        return output

    def test_left_dummy_removed(self):
        output = self.remove_dummy("tia3_rf", "left")
        self.assertIn("port label a on it", output)

    def test_right_dummy_removed(self):
        output = self.remove_dummy("rf_string_seg1", "right")
        self.assertIn("port labels a, b on it", output)

    def test_right_dummy_of_32_removed(self):
        self.remove_dummy("rf_string_seg32", "right")

    def cut_ties(self, name, side, top_only=False):
        cells = StringCells(self.source(name))
        column = cells.end_column(side)
        inner = cells.ring_inner()
        bottom = column.center().y if top_only else column.bottom
        if side == "left":
            gap = db.Box(inner.left, bottom, column.left, column.top)
        else:
            gap = db.Box(column.right, bottom, inner.right, column.top)
        shapes = cells.string.shapes(cells.layer(MET1))
        metal = db.Region(shapes) - db.Region(gap)
        shapes.clear()
        shapes.insert(metal)

        other = "right" if side == "left" else "left"
        output = self.assertFails(cells.save(self.broken(name)), f"no dummy column at the {side} end")
        self.assertNotIn(f"no dummy column at the {other} end", output)
        self.assertNotIn("port label", output)
        return output

    def test_left_dummy_ties_cut(self):
        output = self.cut_ties("tia3_rf", "left")
        self.assertIn("2 of 2 heads not tied to the guard ring", output)

    def test_top_tie_of_right_dummy_cut(self):
        output = self.cut_ties("rf_string_seg32", "right", top_only=True)
        self.assertIn("1 of 2 heads not tied to the guard ring", output)

    def test_port_label_moved_onto_dummy(self):
        cells = StringCells(self.source("tia3_rf"))
        labels = cells.string.shapes(cells.layer(MET1_LABEL))
        (label,) = [shape for shape in labels.each() if shape.text_string == "a"]
        labels.erase(label)
        centre = cells.end_column("left").center()
        labels.insert(db.Text("a", db.Trans(centre.x, centre.y)))

        output = self.assertFails(cells.save(self.broken("tia3_rf")), "no dummy column at the left end")
        self.assertIn("port label a on it", output)
        self.assertNotIn("heads not tied", output)

    # guard ring

    def test_string_ring_removed(self):
        cells = StringCells(self.source("tia3_rf"))
        cells.layout.clear_layer(cells.layer(TAP))
        output = self.assertFails(cells.save(self.broken("tia3_rf")), "no closed p+ guard ring around the resistor string")
        self.assertIn("dummy columns not checked, no p+ tap around the resistor string", output)

    def test_string_ring_implanted_n(self):
        cells = StringCells(self.source("rf_string_seg1"))
        for cell in (cells.string, cells.ring):
            shapes = cell.shapes(cells.layer(PSDM))
            cell.shapes(cells.layer(NSDM)).insert(shapes)
            shapes.clear()
        self.assertFails(cells.save(self.broken("rf_string_seg1")), "no closed p+ guard ring around the resistor string")

    def test_string_ring_side_missing(self):
        cells = StringCells(self.source("tia3_rf"))
        tap = cells.ring.shapes(cells.layer(TAP))
        sides = [shape for shape in tap.each() if shape.bbox().height() > shape.bbox().width()]
        tap.erase(min(sides, key=lambda shape: shape.bbox().left))
        self.assertTrue(db.Region(tap).merged().holes().is_empty())

        output = self.assertFails(cells.save(self.broken("tia3_rf")), "no closed p+ guard ring around the resistor string")
        self.assertNotIn("no dummy column", output)

    def test_string_ring_left_side_removed_on_every_layer(self):
        cells = StringCells(self.source("tia3_rf"))
        inner = cells.ring_inner()
        side = db.Box(inner.left - 2000, inner.bottom, inner.left, inner.top)
        for index in cells.layout.layer_indexes():
            shapes = cells.ring.shapes(index)
            kept = db.Region(shapes) - db.Region(side)
            shapes.clear()
            shapes.insert(kept)

        output = self.assertFails(cells.save(self.broken("tia3_rf")), "no closed p+ guard ring around the resistor string")
        self.assertIn("no dummy column at the left end", output)
        self.assertNotIn("no dummy column at the right end", output)

    # MIMs and files with nothing to check

    def test_mim_without_capm_fails(self):
        layout = db.Layout()
        layout.read(str(self.source("cf_mim_6x6")))
        layout.clear_layer(layout.layer(*CAPM))
        path = self.broken("plate_only")
        layout.write(str(path))
        self.assertFails(path, "no transistor array, resistor string, MIM or photodiode found")

    def test_capm_without_met3_fails(self):
        layout = db.Layout()
        layout.read(str(self.source("cf_mim_1x1")))
        layout.clear_layer(layout.layer(*MET3))
        path = self.broken("capm_only")
        layout.write(str(path))
        self.assertFails(path, "no transistor array, resistor string, MIM or photodiode found")

    def test_string_without_urpm_fails(self):
        cells = StringCells(self.source("rf_string_seg1"))
        cells.layout.clear_layer(cells.layer(URPM))
        self.assertFails(cells.save(self.broken("no_urpm")), "no transistor array, resistor string, MIM or photodiode found")

    def test_empty_top_cell_fails(self):
        layout = db.Layout()
        layout.create_cell("nothing")
        path = self.broken("nothing")
        layout.write(str(path))
        self.assertFails(path, "no transistor array, resistor string, MIM or photodiode found")


class DiodeCells(Cells):
    """A tiler GDS file of a photodiode opened for editing: the diode cell and its guard ring."""

    def __init__(self, path):
        super().__init__(path)
        self.diode = self.array
        assert self.ring.name.startswith("guard_ring_ptap_")

    def shapes_over(self, pair, box, cell=None):
        shapes = (cell or self.diode).shapes(self.layer(pair))
        return [shape for shape in shapes.each() if shape.bbox().overlaps(box)]

    def middle_finger(self):
        anodes = sorted((shape.bbox() for shape in self.diode.shapes(self.layer(DIFF)).each()), key=lambda box: box.left)
        return anodes[len(anodes) // 2]

    def ring_tap(self):
        return db.Region(self.ring.shapes(self.layer(TAP))).merged()


def um(box):
    centre = box.center()
    return f"({centre.x / 1000:g}, {centre.y / 1000:g}) um"


class PhotodiodeRulesTest(BrokenCopies):
    """The photodiodes of designs/photodiode.toml, with broken copies."""

    NAMES = ("photodiode", "photodiode_narrow", "photodiode_wide")

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.diodes = cls.folder / "photodiodes"
        tile(cls.diodes, "designs/photodiode.toml")

    def source(self, name):
        return self.diodes / f"{name}.gds"

    # clean tiler output

    def test_clean_photodiodes_pass(self):
        files = [self.source(name) for name in self.NAMES]
        code, output = run_check(*files)
        self.assertEqual(code, 0, output)
        for path in files:
            self.assertIn(f"layout_rules: pass {path.stem} ({path}): 1 photodiodes", output)
        self.assertIn("layout_rules: pass, 3 files, 0 arrays checked, 0 resistor strings checked (0 columns), 3 photodiodes checked", output)

    def test_photodiode_beside_an_array_in_a_new_top_cell_passes(self):
        cells = DiodeCells(self.source("photodiode_narrow"))
        path = self.beside_an_array(cells, "pfet_array_nf4", "front_end", 30000)

        code, output = run_check(path)
        self.assertEqual(code, 0, output)
        self.assertIn(f"layout_rules: pass front_end ({path}): 1 arrays, 1 photodiodes", output)

    # guard ring

    def test_ring_removed(self):
        cells = DiodeCells(self.source("photodiode"))
        cells.ring.shapes(cells.layer(TAP)).clear()
        self.assertFails(cells.save(self.broken("photodiode")), "no closed p+ guard ring around the photodiode")

    def test_ring_open_on_left(self):
        cells = DiodeCells(self.source("photodiode_narrow"))
        tap = cells.ring_tap()
        (hole,) = tap.holes().each()
        outer = tap.bbox()
        middle = outer.center().y
        gap = db.Box(outer.left - 100, middle - 250, hole.bbox().left + 100, middle + 250)
        opened = tap - db.Region(gap)
        self.assertEqual(opened.count(), 1)
        self.assertTrue(opened.holes().is_empty())

        cells.ring.shapes(cells.layer(TAP)).clear()
        cells.ring.shapes(cells.layer(TAP)).insert(opened)
        output = self.assertFails(cells.save(self.broken("photodiode_narrow")), "no closed p+ guard ring around the photodiode")
        self.assertNotIn("anode", output)

    def test_ring_implanted_n(self):
        cells = DiodeCells(self.source("photodiode_wide"))
        shapes = cells.ring.shapes(cells.layer(PSDM))
        cells.ring.shapes(cells.layer(NSDM)).insert(shapes)
        shapes.clear()
        self.assertFails(cells.save(self.broken("photodiode_wide")), "no closed p+ guard ring around the photodiode")

    def test_ring_inside_the_well(self):
        cells = DiodeCells(self.source("photodiode"))
        well = cells.diode.shapes(cells.layer(NWELL))
        outer = cells.ring_tap().bbox()
        well.clear()
        well.insert(outer.enlarged(1000, 1000))
        output = self.assertFails(cells.save(self.broken("photodiode")), "no closed p+ guard ring around the photodiode")
        self.assertNotIn("anode", output)

    def test_well_across_the_left_side_of_the_ring(self):
        cells = DiodeCells(self.source("photodiode_wide"))
        well = cells.diode.shapes(cells.layer(NWELL))
        (box,) = [shape.bbox() for shape in well.each()]
        outer = cells.ring_tap().bbox()
        well.clear()
        well.insert(db.Box(outer.left - 1000, box.bottom, box.right, box.top))
        self.assertFails(cells.save(self.broken("photodiode_wide")), "no closed p+ guard ring around the photodiode")

    # anode fingers and their markers

    def test_marker_removed_from_one_finger(self):
        cells = DiodeCells(self.source("photodiode"))
        finger = cells.middle_finger()
        (marker,) = cells.shapes_over(DIODE, finger)
        cells.diode.shapes(cells.layer(DIODE)).erase(marker)

        output = self.assertFails(cells.save(self.broken("photodiode")), f"diffusion with no gate and no diode marker at {um(finger)}")
        self.assertEqual(output.count("layout_rules: FAIL photodiode "), 1, output)
        self.assertNotIn("guard ring", output)

    def test_marker_without_diffusion(self):
        cells = DiodeCells(self.source("photodiode_narrow"))
        finger = cells.middle_finger()
        (anode,) = cells.shapes_over(DIFF, finger)
        cells.diode.shapes(cells.layer(DIFF)).erase(anode)

        output = self.assertFails(cells.save(self.broken("photodiode_narrow")), f"diode marker with no diffusion under it at {um(finger)}")
        self.assertNotIn("guard ring", output)

    def test_marker_moved_off_its_finger(self):
        cells = DiodeCells(self.source("photodiode_wide"))
        finger = cells.middle_finger()
        (marker,) = cells.shapes_over(DIODE, finger)
        marker.transform(db.Trans(0, finger.height() + 1000))

        output = self.assertFails(cells.save(self.broken("photodiode_wide")), "diode marker with no diffusion under it")
        self.assertIn(f"diffusion with no gate and no diode marker at {um(finger)}", output)

    def test_marker_over_half_a_finger(self):
        cells = DiodeCells(self.source("photodiode"))
        finger = cells.middle_finger()
        (marker,) = cells.shapes_over(DIODE, finger)
        marker.box = db.Box(finger.left, finger.bottom, finger.right, finger.center().y)
        self.assertFails(cells.save(self.broken("photodiode")), f"anode diffusion is only partly under the diode marker at {um(finger)}")

    def test_anode_implanted_n(self):
        cells = DiodeCells(self.source("photodiode_narrow"))
        finger = cells.middle_finger()
        (implant,) = cells.shapes_over(PSDM, finger)
        cells.diode.shapes(cells.layer(NSDM)).insert(implant.box)
        cells.diode.shapes(cells.layer(PSDM)).erase(implant)
        self.assertFails(cells.save(self.broken("photodiode_narrow")), f"anode diffusion is not fully covered by psdm at {um(finger)}")

    def test_well_removed(self):
        cells = DiodeCells(self.source("photodiode"))
        cells.diode.shapes(cells.layer(NWELL)).clear()
        output = self.assertFails(cells.save(self.broken("photodiode")), "anode diffusion is not inside an nwell")
        self.assertEqual(output.count("anode diffusion is not inside an nwell"), 9, output)

    def test_marker_over_an_array(self):
        cells = Cells(self.cells / "nfet_array_nf4.gds")
        for shape in cells.array.shapes(cells.layer(DIFF)).each():
            cells.array.shapes(cells.layer(DIODE)).insert(shape.bbox())
        output = self.assertFails(cells.save(self.broken("nfet_array_nf4")), "diode marker over transistor diffusion")
        self.assertNotIn("no dummy finger", output)
        self.assertNotIn("anode", output)

    def test_markers_without_any_diffusion(self):
        cells = DiodeCells(self.source("photodiode_wide"))
        cells.diode.shapes(cells.layer(DIFF)).clear()
        output = self.assertFails(cells.save(self.broken("photodiode_wide")), "diode marker with no diffusion under it")
        self.assertEqual(output.count("diode marker with no diffusion under it"), 4, output)
        self.assertNotIn("MIM or photodiode found", output)


if __name__ == "__main__":
    unittest.main()
