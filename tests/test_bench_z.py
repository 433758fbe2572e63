# Tests of checks/bench_z.py on printouts of the ac bench and predictions, good and broken

import contextlib
import importlib.util
import io
import json
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
spec = importlib.util.spec_from_file_location("bench_z", ROOT / "checks" / "bench_z.py")
bench_z = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_z)

# Z0 of designs/tia3.toml at tt in the dark, from ocaline-sizer predict
MODEL = 21482.6
CLOSING = "Not a sign-off. Schematic of tia3; runs in build/signoff/tia.sim.ac/spec"


def printout(zt, head="ac tt idc=0.0"):
    """One ac run as signoff sim prints it, zt in Ohm."""
    return (f"{head}: rf_kohm=24.833, k=0.99507, rf_corrected_kohm=24.718, z1={zt!r}, f3db=1.6758e+08, "
            f"zmax={zt!r}, zt_1mhz={zt / 1e3!r}, bw_3db=167.58, peaking=0\n{CLOSING}\n")


def prediction(z0=MODEL, corner="tt", idc=0.0, more=()):
    entries = [{"corner": "tt", "idc": 5e-6, "z0": 21830.8},
               {"corner": corner, "idc": idc, "z0": z0, "z_1mhz": z0},
               {"corner": "ss", "idc": 0.0, "z0": 21175.2}, *more]
    return json.dumps({"cell": "tia3", "predictions": entries})


class BenchZ(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-bench-z-"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def check(self, printed=None, predicted=None, extra=()):
        name = self.id().rsplit(".", 1)[-1]
        arguments = ["--out", str(self.folder / "out" / name), "--sizer", str(SIZER), *extra]
        for flag, text in (("--printed", printed), ("--prediction", predicted)):
            if text is not None:
                path = self.folder / f"{name}{flag.replace('--', '.')}"
                path.write_text(text)
                arguments += [flag, str(path)]
        output = io.StringIO()
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = bench_z.main(arguments)
        return status, output.getvalue()

    def test_the_schematic_figure_passes(self):
        # signoff sim signoff/tia.toml ac --corner tt --at idc=0 --schematic
        status, output = self.check(printout(21533), prediction())
        self.assertEqual(status, 0, output)
        self.assertIn("pass", output)
        self.assertIn(CLOSING, output)

    def test_a_factor_of_two_fails_either_way(self):
        for printed, predicted in ((printout(2 * MODEL), prediction()), (printout(MODEL / 2), prediction()),
                                   (printout(MODEL), prediction(2 * MODEL)), (printout(MODEL), prediction(MODEL / 2))):
            with self.subTest(printed=printed[:40], predicted=predicted[-80:]):
                status, output = self.check(printed, predicted)
                self.assertEqual(status, 1, output)
                self.assertIn("FAIL", output)

    def test_the_wrong_sense_fails(self):
        for printed, predicted in ((printout(-MODEL), prediction()), (printout(MODEL), prediction(-MODEL))):
            with self.subTest(predicted=predicted[-80:]):
                status, output = self.check(printed, predicted)
                self.assertEqual(status, 1, output)
                self.assertIn("wrong sense", output)

    def test_the_limit(self):
        for factor, status in ((1.0299, 0), (1.0301, 1), (0.9701, 0), (0.9699, 1)):
            with self.subTest(factor=factor):
                found, output = self.check(printout(MODEL * factor), prediction())
                self.assertEqual(found, status, output)
        row = bench_z.compare(MODEL * 1.0301, MODEL)
        self.assertEqual(row["verdict"], "FAIL")
        self.assertEqual(bench_z.compare(MODEL, MODEL * 1.0301)["verdict"], "pass")
        self.assertEqual(bench_z.compare(MODEL, MODEL * 1.0311)["verdict"], "FAIL")

    def test_a_garbled_prediction_fails(self):
        cases = {
            "not json": "{predictions: [",
            "no list": json.dumps({"cell": "tia3"}),
            "no dark tt": prediction(corner="ff"),
            "two dark tt": prediction(more=[{"corner": "tt", "idc": 0.0, "z0": 21000.0}]),
            "null": prediction(z0=None),
            "text": prediction(z0="21.48k"),
            "bool": prediction(z0=True),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                status, output = self.check(printout(MODEL), text)
                self.assertEqual(status, 1, output)
                self.assertNotIn("pass", output)

    def test_a_garbled_printout_fails(self):
        good = printout(MODEL)
        cases = {
            "failed run": "ac tt idc=0.0: ngspice: Error: ac: no |Z| at 1 MHz; see run.log\n" + CLOSING,
            "no zt": good.replace("zt_1mhz=", "zt_10mhz="),
            "garbled zt": good.replace("zt_1mhz=", "zt_1mhz=2.1.", 1),
            "another photocurrent": good.replace("idc=0.0", "idc=10u"),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                status, output = self.check(text, prediction())
                self.assertEqual(status, 1, output)
                self.assertNotIn("pass", output)

    def test_a_failing_sizer_fails(self):
        status, output = self.check(printout(MODEL), extra=["--tables", str(self.folder / "no-tables")])
        self.assertEqual(status, 1, output)
        self.assertIn("predict", output)


if __name__ == "__main__":
    unittest.main()
