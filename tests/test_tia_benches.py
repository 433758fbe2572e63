# Tests for benches/thd.sp and benches/compress.sp, each on a behavioural tia3

import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZER = Path(os.environ.get("OCALINE_SIZER", ROOT / "target" / "release" / "ocaline-sizer"))

# a string of 7 segments of 0.51 um, and the specification's source and load
PARAMETERS = ".param csource=2e-13 cload=1e-13 tia3_rf_segments=7 tia3_rf_l=0.51\n"


def models(corner="tt"):
    if not SIZER.is_file():
        raise AssertionError(f"{SIZER} is missing, so run `cargo build --release --locked` first")
    result = subprocess.run([str(SIZER), "models", corner, "--corners", "signoff/tia_crossings.toml", "--root", str(ROOT)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(result.stdout + result.stderr)
    return result.stdout


def deck(bench, tia3, parameters=PARAMETERS, edit=None):
    """A bench of benches/ with the kit's tt models, our own parameters and a stand-in tia3.
    The netlister's includes are dropped, because the parameters are given here."""
    title, _, body = (ROOT / "benches" / bench).read_text().partition("\n")
    body = "\n".join(line for line in body.splitlines() if "/build/netlist/" not in line)
    body = body.replace("$ROOT", str(ROOT))
    if edit:
        body = edit(body)
    return f"{title}\n{models()}{parameters}{tia3}\n{body}\n"


def run(folder, name, text):
    """ngspice's exit status, its output and the figures that it printed."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    figures = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, output, figures


def stand_in(name):
    return (CASES / name).read_text()


class ThdTest(unittest.TestCase):
    def thd(self, tia3, edit=None, idc="0"):
        with tempfile.TemporaryDirectory() as folder:
            return run(folder, "thd.sp", deck("thd.sp", tia3, f".param idc={idc}\n" + PARAMETERS, edit))

    def test_known_harmonics_read_their_thd(self):
        status, output, figures = self.thd(stand_in("tia3_harmonics.sp"), idc="5u")
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["thd_pct"], 100 * math.hypot(1e-3, 5e-4) / 0.1, delta=0.01)

    def test_harmonics_just_past_the_row_read_above_it(self):
        status, output, figures = self.thd(stand_in("tia3_harmonics_past_row.sp"))
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["thd_pct"], 1.01, delta=0.005)
        self.assertGreater(figures["thd_pct"], 1)

    def test_a_missing_tia3_ends_in_an_error(self):
        status, output, figures = self.thd("")
        self.assertNotEqual(status, 0, output)
        self.assertIn("unknown subckt", output)
        self.assertNotIn("thd_pct", figures)

    def test_a_window_short_of_ten_periods_ends_in_an_error(self):
        def cut(body):
            self.assertIn("tran 0.2n 2u 1u 0.2n", body)
            return body.replace("tran 0.2n 2u 1u 0.2n", "tran 0.2n 1.9u 1u 0.2n")

        status, output, figures = self.thd(stand_in("tia3_harmonics.sp"), edit=cut)
        self.assertEqual(status, 1, output)
        self.assertIn("Error: thd: the transient gave 4500 points in its last 10 periods, not 5000", output)
        self.assertNotIn("thd_pct", figures)

    def test_an_output_without_a_fundamental_ends_in_an_error(self):
        status, output, figures = self.thd(stand_in("tia3_dead.sp"))
        self.assertEqual(status, 1, output)
        self.assertIn("Error: thd: the output holds no 10 MHz fundamental", output)
        self.assertNotIn("thd_pct", figures)


class CompressTest(unittest.TestCase):
    def test_a_hard_clip_compresses_where_the_fundamental_says(self):
        # The fundamental of a sine of amplitude A clipped at c is (2A/pi)(asin x + x sqrt(1 - x^2)),
        # with x = c/A, so the 1 dB point is where that ratio is 10^(-1/20). By bisection,
        # 10 kOhm and 0.25 V give 62.98 uA peak to peak.
        low, high = 0.5, 1.0
        for _ in range(60):
            x = (low + high) / 2
            ratio = 2 / math.pi * (math.asin(x) + x * math.sqrt(1 - x * x))
            low, high = (x, high) if ratio < 10 ** (-1 / 20) else (low, x)
        expected = 1e6 * 2 * 0.25 / (x * 10e3)
        self.assertAlmostEqual(expected, 62.98, delta=0.01)

        with tempfile.TemporaryDirectory() as folder:
            status, output, figures = run(folder, "compress.sp", deck("compress.sp", stand_in("tia3_clipping.sp")))
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(figures["i1db"], expected, delta=0.02 * expected)

        rms = figures["i1db"] * 1e-6 / (2 * math.sqrt(2))
        self.assertGreater(figures["in_rms"], 0)
        self.assertAlmostEqual(figures["dynamic_range"], 20 * math.log10(rms / (figures["in_rms"] * 1e-9)), delta=0.01)

    def test_the_noise_matches_the_noise_bench(self):
        tia3 = stand_in("tia3_clipping.sp")
        with tempfile.TemporaryDirectory() as folder:
            status, output, compress = run(folder, "compress.sp", deck("compress.sp", tia3))
            self.assertEqual(status, 0, output)
            status, output, noise = run(folder, "noise.sp", deck("noise.sp", tia3))
            self.assertEqual(status, 0, output)
        self.assertAlmostEqual(compress["in_rms"], noise["in_rms"], delta=1e-4 * noise["in_rms"])

    def assert_stops(self, case, message):
        with tempfile.TemporaryDirectory() as folder:
            status, output, figures = run(folder, "compress.sp", deck("compress.sp", stand_in(case)))
        self.assertEqual(status, 1, output)
        self.assertIn(message, output)
        self.assertFalse({"i1db", "dynamic_range"} & set(figures))

    def test_a_block_that_never_compresses_ends_in_an_error(self):
        self.assert_stops("tia3_linear.sp", "Error: compress: the gain has not fallen 1 dB at 400 uA peak to peak")

    def test_an_output_without_a_fundamental_ends_in_an_error(self):
        self.assert_stops("tia3_dead.sp", "Error: compress: the output holds no 10 MHz fundamental at 5E-06 A peak to peak")


if __name__ == "__main__":
    unittest.main()
