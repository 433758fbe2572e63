# Tests of scripts/mc500_report.py on four-sample runs laid out as signoff sim leaves them

import contextlib
import importlib.util
import io
import math
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("mc500_report", ROOT / "scripts" / "mc500_report.py")
mc500 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc500)

LIMITS = CASES / "mc500_limits.toml"


def rows():
    return {row["name"]: row for row in mc500.mismatch_rows(mc500.load_config(LIMITS)[0], LIMITS)}


class Run(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="ocaline-mc500-"))
        self.addCleanup(shutil.rmtree, self.folder)

    def run_folder(self, values="mc500_values.csv", logs=("mc500_op_1.txt", "mc500_op_2.txt", "mc500_op_3.txt",
                                                          "mc500_op_4.txt")):
        run = self.folder / "run"
        (run / "spec").mkdir(parents=True)
        if values:
            shutil.copy(CASES / values, run / "spec" / "values.csv")
        for sample, log in enumerate(logs, start=1):
            folder = run / "spec" / "op" / f"tt_sample_{sample}"
            folder.mkdir(parents=True)
            shutil.copy(CASES / log, folder / "run.log")
        return run

    def main(self, run, samples=4):
        out = self.folder / "mc500.md"
        arguments = ["--config", str(LIMITS), "--run", str(run), "--samples", str(samples), "--corner", "tt",
                     "--seed", "0", "--commit", "abc1234", "--signoff", "signoff 1.6c", "--seconds", "12",
                     "--jobs", "2", "--out", str(out)]
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = mc500.main(arguments)
        return status, errors.getvalue(), out

    def values(self, name, samples=4):
        return mc500.read_values(self.run_folder(name) / "spec" / "values.csv", list(rows().values()), "tt", samples, 1)


class Figures(Run):
    def test_yield_and_spread_by_hand(self):
        per_sample, sigmas = self.values("mc500_values.csv")
        zt = per_sample["transimpedance_mismatch"]
        self.assertEqual(mc500.judge(rows()["transimpedance_mismatch"], zt), (4, 100.0, 4, 27.5))
        mean, deviation, least, greatest = mc500.spread(zt)
        self.assertAlmostEqual(mean, 23.375)
        self.assertAlmostEqual(deviation, math.sqrt(30.6875 / 3))
        self.assertEqual((least, greatest), (20.0, 27.5))

        levels = mc500.read_logs(self.folder / "run", "op.vout_dc", "tt", range(1, 5))
        self.assertEqual(levels, {1: 690.0, 2: 695.0, 3: 686.0, 4: 689.0})
        self.assertAlmostEqual(mc500.spread(levels)[1], math.sqrt(14))
        self.assertAlmostEqual(sigmas["output_dc_spread"], math.sqrt(14))
        self.assertEqual(mc500.farthest(levels), 2)

    def test_just_past_a_limit_fails_and_just_inside_holds(self):
        per_sample, _ = self.values("mc500_edges.csv")
        zt, idd = per_sample["transimpedance_mismatch"], per_sample["supply_current_mismatch"]
        self.assertEqual(mc500.judge(rows()["transimpedance_mismatch"], zt)[:2], (2, 50.0))
        self.assertEqual(mc500.judge(rows()["supply_current_mismatch"], idd), (3, 75.0, 1, 800.001))
        self.assertEqual([mc500.holds(rows()["transimpedance_mismatch"], zt[sample]) for sample in range(1, 5)],
                         [False, True, False, True])

    def test_worst_in_both_orders(self):
        for row, low, high, worst in (("transimpedance_mismatch", 15.5, 27.0, 15.5),
                                      ("supply_current_mismatch", 700.0, 790.0, 790.0)):
            for values in ({1: low, 2: high}, {1: high, 2: low}):
                sample = next(key for key, value in values.items() if value == worst)
                self.assertEqual(mc500.judge(rows()[row], values)[2:], (sample, worst), msg=(row, values))

    def test_report_names_its_run(self):
        status, errors, out = self.main(self.run_folder())
        self.assertEqual(status, 0, errors)
        first = out.read_text().splitlines()[0]
        for fact in ("scripts/mc500_report.py", "make mc500", "commit abc1234", "4 samples at tt", "seed 0",
                     "signoff 1.6c"):
            self.assertIn(fact, first)
        self.assertIn("| transimpedance_mismatch | ac.zt_1mhz | 15 to 28 kohm | 4 of 4 | 100.0 % |", out.read_text())


class Failures(Run):
    def assert_fails_naming(self, run, named, samples=4, words=""):
        out = self.folder / "mc500.md"
        out.write_text("the last report\n")
        status, errors, out = self.main(run, samples)
        self.assertEqual(status, 1)
        self.assertIn(str(named), errors)
        self.assertIn(words, errors)
        self.assertEqual(out.read_text(), "the last report\n")
        self.assertEqual(sorted(path.name for path in self.folder.iterdir()), ["mc500.md", "run"])

    def test_missing_values_file(self):
        run = self.run_folder(values=None)
        self.assert_fails_naming(run, run / "spec" / "values.csv")

    def test_garbled_line(self):
        run = self.run_folder("mc500_garbled.csv")
        self.assert_fails_naming(run, f"{run / 'spec' / 'values.csv'}:5", words="'24.O' is not a number")

    def test_missing_row(self):
        run = self.run_folder("mc500_missing_row.csv")
        self.assert_fails_naming(run, run / "spec" / "values.csv", words="no line of row supply_current_mismatch")

    def test_missing_figure_in_a_log(self):
        run = self.run_folder(logs=("mc500_op_1.txt", "mc500_op_2.txt", "mc500_op_no_level.txt", "mc500_op_4.txt"))
        self.assert_fails_naming(run, run / "spec" / "op" / "tt_sample_3" / "run.log", words="0 lines of vout_dc")

    def test_wrong_sample_count(self):
        for samples in (3, 5):
            with self.subTest(samples=samples):
                run = self.run_folder()
                self.assert_fails_naming(run, run / "spec" / "values.csv", samples)
                shutil.rmtree(run)


if __name__ == "__main__":
    unittest.main()
