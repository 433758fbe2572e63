# Tests of scripts/datasheet.py on small runs laid out as signoff run leaves them

import contextlib
import importlib.util
import io
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

LIMITS = CASES / "datasheet_limits.toml"
CURVES = {"ac": ("ac_z", "datasheet_ac_z.txt", True), "noise": ("noise_density", "datasheet_noise.txt", False),
          "compress": ("compress_thd", "datasheet_thd.txt", False), "step": ("step_out", "datasheet_step.txt", True)}
REPORT = '{"version": "1.6c", "verdict": "PASS", "figures": {"tia3.area_um2": 729.38}}\n'


def rows():
    return {row["name"]: row for row in datasheet.block_rows(datasheet.load_config(LIMITS)[0], LIMITS)}


class Run(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="ocaline-datasheet-"))
        self.addCleanup(shutil.rmtree, self.folder)

    def run_folder(self, values="datasheet_values.csv", curves=None, name="run", table="datasheet_table.md"):
        run = self.folder / name
        (run / "spec").mkdir(parents=True)
        if values:
            shutil.copy(CASES / values, run / "spec" / "values.csv")
        shutil.copy(CASES / table, run / "spec" / "table.md")
        (run / "report.json").write_text(REPORT)
        for bench, (file, case, swept) in CURVES.items():
            for corner in ("tt", "ss"):
                folder = run / "spec" / bench / (f"{corner}_idc_0" if swept else corner)
                folder.mkdir(parents=True)
                shutil.copy(CASES / (curves or {}).get((bench, corner), case), folder / file)
        return run

    def main(self, run, out, *more):
        arguments = ["--config", str(LIMITS), "--run", str(run), "--netlist", str(CASES / "datasheet_tia3.spice"),
                     "--params", str(CASES / "datasheet_params.spice"), "--commit", "abc1234", "--out", str(out), *more]
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = datasheet.main(arguments)
        return status, errors.getvalue()

    def written(self, run=None):
        out = self.folder / "out"
        status, errors = self.main(run or self.run_folder(), out)
        self.assertEqual(status, 0, errors)
        return out, (out / "tia3.md").read_text()

    def assert_fails_naming(self, run, named, words=""):
        out = self.folder / "out"
        status, errors = self.main(run, out)
        self.assertEqual(status, 1, errors)
        self.assertIn(str(named), errors)
        self.assertIn(words, errors)
        self.assertFalse((out / "tia3.md").exists(), "a datasheet was written")


class Worst(unittest.TestCase):
    def pick(self, name, entries):
        line = datasheet.summarize([rows()[name]], {name: entries}, "values.csv")[0]
        corner, current = datasheet.place_text(line)
        return line["value"], corner, current

    def test_a_min_row_takes_its_least_figure_in_either_order(self):
        entries = [("tt idc=0", 166.4), ("ss idc=5u", 156.0)]
        self.assertEqual(self.pick("bandwidth", entries), (156.0, "ss", "5 uA"))
        self.assertEqual(self.pick("bandwidth", entries[::-1]), (156.0, "ss", "5 uA"))

    def test_a_max_row_takes_its_greatest_figure_in_either_order(self):
        entries = [("ss idc=0", 0.925), ("tt idc=0", 0.0575)]
        self.assertEqual(self.pick("thd", entries), (0.925, "ss", "0"))
        self.assertEqual(self.pick("thd", entries[::-1]), (0.925, "ss", "0"))

    def test_a_two_sided_row_takes_the_figure_nearest_either_limit(self):
        # 27.2 lies 0.8 under the top, and 15.9 lies 0.9 over the bottom
        entries = [("ss idc=0", 15.9), ("tt idc=5u", 27.2)]
        self.assertEqual(self.pick("transimpedance", entries), (27.2, "tt", "5 uA"))
        self.assertEqual(self.pick("transimpedance", entries[::-1]), (27.2, "tt", "5 uA"))
        entries = [("ss idc=0", 15.7), ("tt idc=5u", 27.2)]
        self.assertEqual(self.pick("transimpedance", entries), (15.7, "ss", "0"))
        self.assertEqual(self.pick("transimpedance", entries[::-1]), (15.7, "ss", "0"))

    def test_a_mismatch_row_names_its_worst_sample(self):
        entries = [("tt sample 1", 245.0), ("tt sample 2", 251.1), ("tt sample 3", 238.9)]
        self.assertEqual(self.pick("supply_current_mismatch", entries), (251.1, "tt, sample 2", "not applied"))
        self.assertEqual(self.pick("supply_current_mismatch", entries[::-1]), (251.1, "tt, sample 2", "not applied"))

    def test_an_unknown_place_fails(self):
        with self.assertRaisesRegex(datasheet.DatasheetError, "values.csv: where 'tt temp=85' is not"):
            self.pick("input_noise", [("tt temp=85", 12.9)])


class Margin(unittest.TestCase):
    def line(self, name, value):
        return datasheet.summarize([rows()[name]], {name: [("tt idc=0", value)]}, "values.csv")[0]

    def test_just_inside_and_just_past_a_max(self):
        inside, past = self.line("thd", 0.999), self.line("thd", 1.001)
        self.assertTrue(inside["met"])
        self.assertAlmostEqual(inside["margin"], 0.001)
        self.assertAlmostEqual(inside["percent"], 0.1)
        self.assertFalse(past["met"])
        self.assertAlmostEqual(past["margin"], -0.001)
        self.assertEqual(datasheet.margin_text(past), "-0.001 % (-0.1 %)")
        self.assertEqual(datasheet.spec_table([past])[2].rsplit("|", 2)[1].strip(), "missed")

    def test_just_inside_and_just_past_a_min(self):
        inside, past = self.line("bandwidth", 150.3), self.line("bandwidth", 149.7)
        self.assertTrue(inside["met"])
        self.assertEqual(datasheet.margin_text(inside), "+0.3 MHz (+0.2 %)")
        self.assertFalse(past["met"])
        self.assertEqual(datasheet.margin_text(past), "-0.3 MHz (-0.2 %)")

    def test_a_figure_on_its_limit_is_met(self):
        self.assertTrue(self.line("transimpedance", 28)["met"])


class Document(Run):
    def table_line(self, text, name):
        found = [line for line in text.splitlines() if line.startswith(f"| {name} ")]
        self.assertEqual(len(found), 1, text)
        return [cell.strip() for cell in found[0].split(" | ")]

    def test_the_first_line_names_the_run(self):
        _, text = self.written()
        self.assertEqual(text.splitlines()[0], "_Generated by scripts/datasheet.py from `make datasheet`, from the run "
                         "`signoff run signoff/tia.toml` of `make signoff` at commit abc1234, signoff 1.6c._")

    def test_the_rows_carry_their_worst_figure_corner_and_photocurrent(self):
        _, text = self.written()
        line = self.table_line(text, "transimpedance")
        self.assertEqual(line[2:8], ["15 to 28 kohm", "27.2 kohm", "tt", "5 uA", "+0.8 kohm (+2.9 %)", "met |"])
        line = self.table_line(text, "bandwidth")
        self.assertEqual(line[3:6], ["156 MHz", "ss", "5 uA"])

    def test_a_missed_stretch_row_says_missed_and_a_met_one_met(self):
        _, text = self.written()
        self.assertEqual(self.table_line(text, "compression (stretch)")[-1], "missed |")
        self.assertEqual(self.table_line(text, "output_dc_spread (stretch)")[-1], "met |")
        self.assertIn("The stretch row compression is missed.", text)

    def test_the_corners_are_where_every_binding_row_is_met_and_the_range_is_not(self):
        _, text = self.written()
        self.assertIn("Every binding row is met at the two corners below.", text)
        self.assertIn("Elsewhere in this range the block fails rows.", text)
        self.assertIn("Every binding row is met in this run.", text)

    def test_a_binding_miss_is_not_called_met_at_the_corners(self):
        _, text = self.written(self.run_folder(values="datasheet_values_binding_missed.csv",
                                                    table="datasheet_table_binding_missed.md"))
        self.assertIn("Some binding rows are missed at the two corners below.", text)
        self.assertNotIn("Every binding row is met", text)

    def test_the_stage_row_is_left_out(self):
        _, text = self.written()
        self.assertNotIn("stage_gain", text)

    def test_ports_supply_loads_and_area(self):
        _, text = self.written()
        self.assertIn("| `in` | input |", text)
        self.assertIn("| `vss` | ground |", text)
        self.assertIn("from 1.14 V to 1.2 V", text)
        self.assertIn("200 fF of photodiode on `in` and 100 fF of load on `out`", text)
        self.assertIn("The drawn block is 729.38 um2", text)

    def test_the_plots_are_written_and_named(self):
        out, text = self.written()
        for name in ("tia3_ac_z.svg", "tia3_noise.svg", "tia3_thd.svg", "tia3_step.svg"):
            self.assertTrue((out / name).is_file(), name)
            self.assertIn(f"]({name})", text)

    def test_two_runs_write_the_same_bytes(self):
        run = self.run_folder()
        first, second = self.folder / "first", self.folder / "second"
        self.assertEqual(self.main(run, first)[0], 0)
        self.assertEqual(self.main(run, second)[0], 0)
        for path in sorted(first.iterdir()):
            self.assertEqual(path.read_bytes(), (second / path.name).read_bytes(), path.name)
        self.assertNotIn(b"<dc:date>", (first / "tia3_step.svg").read_bytes())


class Inputs(Run):
    def test_a_missing_values_file_fails(self):
        run = self.run_folder(values=None)
        self.assert_fails_naming(run, run / "spec" / "values.csv", "No such file")

    def test_a_garbled_values_file_fails(self):
        run = self.run_folder("datasheet_values_garbled.csv")
        self.assert_fails_naming(run, f"{run / 'spec' / 'values.csv'}:4", "'15.9O' is not a number")

    def test_a_row_with_no_figure_fails(self):
        run = self.run_folder("datasheet_values_missing_row.csv")
        self.assert_fails_naming(run, run / "spec" / "values.csv", "no figure of row input_noise")

    def test_a_missing_curve_fails(self):
        run = self.run_folder()
        (run / "spec" / "step" / "ss_idc_0" / "step_out").unlink()
        self.assert_fails_naming(run, run / "spec" / "step" / "ss_idc_0" / "step_out", "No such file")

    def test_a_garbled_curve_fails(self):
        run = self.run_folder(curves={("noise", "ss"): "datasheet_noise_garbled.txt"})
        self.assert_fails_naming(run, f"{run / 'spec' / 'noise' / 'ss' / 'noise_density'}:2", "is not a number")

    def test_a_table_that_disagrees_with_the_values_fails(self):
        run = self.run_folder()
        table = run / "spec" / "table.md"
        table.write_text(table.read_text().replace("| 156 | MHz | ss idc=5u |", "| 156 | MHz | tt idc=5u |"))
        self.assert_fails_naming(run, table, "row bandwidth is worst at 'tt idc=5u'")

    def test_a_report_without_a_version_fails(self):
        run = self.run_folder()
        (run / "report.json").write_text('{"verdict": "PASS"}\n')
        self.assert_fails_naming(run, run / "report.json", "no signoff version")


class Comparison(Run):
    def committed(self, run=None):
        out, _ = self.written(run)
        committed = self.folder / "committed"
        shutil.copytree(out, committed)
        return out, committed

    def test_an_unchanged_copy_passes(self):
        out, committed = self.committed()
        self.assertEqual(datasheet.compare(out, committed), [])

    def test_a_changed_run_line_alone_passes(self):
        out, committed = self.committed()
        document = committed / "tia3.md"
        document.write_text(document.read_text().replace("commit abc1234", "commit 0123abc", 1))
        self.assertEqual(datasheet.compare(out, committed), [])

    def test_a_changed_figure_fails(self):
        out, committed = self.committed()
        document = committed / "tia3.md"
        text = document.read_text()
        self.assertIn("| 156 MHz |", text)
        document.write_text(text.replace("| 156 MHz |", "| 157 MHz |"))
        differences = datasheet.compare(out, committed)
        self.assertEqual(len(differences), 1)
        self.assertIn("-| bandwidth |", differences[0])

    def test_a_changed_plot_fails(self):
        out, committed = self.committed()
        plot = committed / "tia3_thd.svg"
        plot.write_bytes(plot.read_bytes().replace(b"</svg>", b"</svg>\n"))
        self.assertEqual(datasheet.compare(out, committed), [f"{plot} and {out / 'tia3_thd.svg'} differ\n"])

    def test_a_missing_plot_fails(self):
        out, committed = self.committed()
        (committed / "tia3_noise.svg").unlink()
        self.assertEqual(datasheet.compare(out, committed), [f"tia3_noise.svg: only in {out}\n"])

    def test_the_command_fails_on_a_difference(self):
        run = self.run_folder()
        _, committed = self.committed(run)
        document = committed / "tia3.md"
        document.write_text(document.read_text().replace("| 156 MHz |", "| 157 MHz |"))
        status, errors = self.main(run, self.folder / "fresh", "--against", str(committed))
        self.assertEqual(status, 1, errors)
        self.assertIn("differs from", errors)


if __name__ == "__main__":
    unittest.main()
