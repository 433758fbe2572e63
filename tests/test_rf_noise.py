# Tests of checks/rf_noise.py on rf_noise and on broken copies of it

import contextlib
import importlib.util
import io
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
spec = importlib.util.spec_from_file_location("rf_noise", ROOT / "checks" / "rf_noise.py")
rf_noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rf_noise)

# tt models at 85 C and at -40 C, where k is furthest from 1
CORNERS = ("typical_hot", "typical_cold")
NOISE_LINE = "bnoise a b i = i(vsense)*sqrt(rf_body_factor(temper))*body/(rf_body_factor(temper)*body"


def doubled(text):
    broken = text.replace("bnoise a b i = i(vsense)*", "bnoise a b i = 2*i(vsense)*")
    assert broken != text, "rf_temperature.spice has no bnoise line to double"
    return broken


def inverted(text):
    """rf_noise with 1/k in place of k."""
    broken = text.replace(NOISE_LINE, "bnoise a b i = i(vsense)/sqrt(rf_body_factor(temper))*body/(body/rf_body_factor(temper)")
    assert broken != text, "rf_temperature.spice has no bnoise line with k"
    return broken


def no_noise_subcircuit(text):
    start = text.index(".subckt rf_noise")
    end = text.index(".ends rf_noise") + len(".ends rf_noise")
    return text[:start] + text[end:]


def verdicts(output):
    """The verdict of each printed corner."""
    return {line.split()[0]: line.split()[8] for line in output.splitlines()
            if line.split() and line.split()[0] in rf_noise.CORNERS}


class RfNoise(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not SIZER.is_file():
            raise AssertionError(f"{SIZER} is missing, so run `cargo build --release --locked` first")
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-rf-noise-"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def check(self, library=None, bench=None, corners=CORNERS, extra=()):
        name = self.id().rsplit(".", 1)[-1]
        arguments = ["--segments", "7", "--length", "0.51", "--sizer", str(SIZER),
                     "--out", str(self.folder / "out" / name), *extra]
        for corner in corners:
            arguments += ["--corner", corner]
        if library is not None:
            arguments += ["--library", str(library)]
        if bench is not None:
            arguments += ["--bench", str(bench)]
        output = io.StringIO()
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = rf_noise.main(arguments)
        return status, output.getvalue()

    def broken_library(self, change):
        path = self.folder / f"{self.id().rsplit('.', 1)[-1]}.spice"
        path.write_text(change(rf_noise.LIBRARY.read_text()))
        return path

    # the library as it stands

    def test_rf_noise_meets_the_hand_figure_at_85_and_minus_40(self):
        status, output = self.check()
        self.assertEqual(status, 0, output)
        self.assertEqual(verdicts(output), {name: "pass" for name in CORNERS}, output)
        print(f"\n{output}", end="")

    # broken copies

    def test_twice_the_current_fails(self):
        status, output = self.check(library=self.broken_library(doubled))
        self.assertEqual(status, 1, output)
        self.assertEqual(verdicts(output), {name: "FAIL" for name in CORNERS}, output)

    def test_k_in_the_wrong_sense_fails(self):
        status, output = self.check(library=self.broken_library(inverted))
        self.assertEqual(status, 1, output)
        self.assertEqual(verdicts(output), {name: "FAIL" for name in CORNERS}, output)

    def test_a_library_without_rf_noise_fails(self):
        status, output = self.check(library=self.broken_library(no_noise_subcircuit), corners=CORNERS[:1])
        self.assertEqual(status, 1, output)
        self.assertIn("runs failed", output)
        self.assertEqual(verdicts(output), {}, output)

    def test_a_missing_library_or_bench_fails(self):
        for flag in ("library", "bench"):
            with self.subTest(missing=flag):
                status, output = self.check(**{flag: self.folder / "none.sp"})
                self.assertEqual(status, 2, output)
                self.assertIn("none.sp", output)

    def test_a_bench_without_its_figure_fails(self):
        bench = self.folder / "renamed.sp"
        bench.write_text(rf_noise.BENCH.read_text().replace("in_rms", "in_total"))
        status, output = self.check(bench=bench)
        self.assertEqual(status, 2, output)
        self.assertIn("in_rms", output)

    def test_a_bench_without_the_body_noise_fails(self):
        bench = self.folder / "quiet.sp"
        bench.write_text(rf_noise.BENCH.read_text().replace("xbody in out rf_noise", "* xbody in out rf_noise"))
        status, output = self.check(bench=bench)
        self.assertEqual(status, 2, output)
        self.assertIn("no rf_noise from in to out", output)

    def test_a_garbled_or_missing_figure_fails(self):
        for printed in ('echo "in_rms = 1.2.3"', 'echo "in_rms = nan"', 'echo "in_rms ="'):
            with self.subTest(printed=printed):
                bench = self.folder / "garbled.sp"
                bench.write_text(rf_noise.BENCH.read_text().replace('echo "in_rms = $&in_rms"', printed))
                status, output = self.check(bench=bench, corners=CORNERS[:1])
                self.assertEqual(status, 1, output)
                self.assertEqual(verdicts(output), {}, output)

    def test_an_unknown_corner_fails(self):
        status, output = self.check(corners=["nowhere"])
        self.assertEqual(status, 2, output)
        self.assertIn("nowhere", output)

    # the comparison alone

    def test_just_past_the_limit_fails(self):
        figures = {"hand": 10e-9}
        for factor, verdict in ((1.0199, "pass"), (1.0201, "FAIL"), (0.9801, "pass"), (0.9799, "FAIL"),
                                (2.0, "FAIL"), (0.5, "FAIL")):
            with self.subTest(factor=factor):
                row = rf_noise.compare("tt", 27, "nom", 10e-9 * factor, figures)
                self.assertEqual(row["verdict"], verdict)

    def test_the_worst_row_in_either_order(self):
        near = {"corner": "near", "error": 0.001}
        far = {"corner": "far", "error": -0.015}
        broken = {"corner": "broken", "error": float("nan")}
        self.assertEqual(rf_noise.worst([near, far])["corner"], "far")
        self.assertEqual(rf_noise.worst([far, near])["corner"], "far")
        self.assertEqual(rf_noise.worst([broken, far])["corner"], "broken")
        self.assertEqual(rf_noise.worst([far, broken])["corner"], "broken")
        self.assertIsNone(rf_noise.worst([]))

    def test_the_hand_figure_follows_k(self):
        # 85 C, typical resistors: k = 1 - 2.47e-3 x 60 + 2.7e-6 x 3600 = 0.86152
        corner = {"temperature": 85.0, "process": "tt", "res": "nom"}
        figures = rf_noise.hand_noise(corner, 7, 0.51)
        self.assertAlmostEqual(figures["k"], 0.86152, places=6)
        body, heads = figures["body"], figures["heads"]
        four_kt = 4 * 1.380649e-23 * 358.15
        self.assertAlmostEqual(figures["hand"] ** 2 / (150e6 - 1e3),
                               four_kt * 0.86152 * body / (0.86152 * body + heads) ** 2, delta=1e-30)
        # the reference counts the heads as body, so it reads high
        self.assertGreater(figures["reference"], figures["hand"])


if __name__ == "__main__":
    unittest.main()
