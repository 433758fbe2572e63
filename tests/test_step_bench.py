# Tests for benches/step.sp on stand-in tia3 blocks with known outputs

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
DECK = ROOT / "benches" / "step.sp"
PARAMETERS = ".param idc=5u csource=2e-13 cload=1e-13 tia3_rf_segments=7 tia3_rf_l=0.51"
RING = re.compile(r"^ring = (\S+)\s*$", re.MULTILINE)


def corner_header():
    """The tt corner's model includes, which rf_correction reads its sheet and head values from."""
    found = subprocess.run([str(SIZER), "models", "tt", "--corners", "signoff/tia_crossings.toml", "--root", "."],
                           capture_output=True, text=True, cwd=ROOT)
    if found.returncode != 0:
        raise RuntimeError(f"ocaline-sizer models tt: {found.stderr.strip()}")
    return found.stdout


def run_bench(header, block, parameters=""):
    """ngspice's exit status and output for the bench on `block`, in a folder of its own on one thread.

    The netlister's include files are left out, because the parameters that they set are given here."""
    lines = DECK.read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if "build/netlist/" not in line]
    deck = "\n".join([lines[0], header, PARAMETERS, parameters, block, *body]) + "\n"
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        (Path(folder) / "step.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        done = subprocess.run([ngspice, "-b", "step.sp"], capture_output=True, text=True, cwd=folder,
                              env=environment, timeout=600)
    return done.returncode, done.stdout + done.stderr


def expected_ring(peak_to_peak, frequency, decay):
    """Peak-to-peak of the stand-in's ring from 1.8 to 2 us, in mV, sampled every 1 ps."""
    values = [peak_to_peak / 2 * math.exp(-t / decay) * math.sin(2 * math.pi * frequency * t)
              for t in (0.8e-6 + step * 1e-12 for step in range(200001))]
    return (max(values) - min(values)) * 1000


class RingTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.header = corner_header()

    def read_ring(self, peak_to_peak, frequency=437e6, decay=1.0):
        parameters = f".param ring_pp={peak_to_peak} ring_frequency={frequency} ring_decay={decay} step_drop=10m"
        status, output = run_bench(self.header, (CASES / "step_ring.sp").read_text(), parameters)
        self.assertEqual(status, 0, output)
        found = RING.findall(output)
        self.assertEqual(len(found), 1, output)
        return float(found[0])

    def test_a_steady_ring_of_2_mv_reads_2_mv(self):
        self.assertAlmostEqual(self.read_ring(2e-3), 2.0, delta=0.005)

    def test_a_ring_just_past_the_row_reads_above_1_mv(self):
        ring = self.read_ring(1.05e-3)
        self.assertAlmostEqual(ring, 1.05, delta=0.005)
        self.assertGreater(ring, 1.0)

    def test_a_ring_that_has_decayed_by_1_8_us_reads_well_inside_the_row(self):
        # 40 mV at the step, far past the row until it has decayed for 800 ns
        expected = expected_ring(40e-3, 437e6, 150e-9)
        ring = self.read_ring(40e-3, decay=150e-9)
        self.assertAlmostEqual(ring, expected, delta=0.01 * expected)
        self.assertLess(ring, 0.3)

    def test_a_slow_ring_reads_its_full_swing(self):
        self.assertAlmostEqual(self.read_ring(2e-3, frequency=10e6), 2.0, delta=0.005)


class ErrorTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.header = corner_header()

    def assert_error(self, block, parameters, message):
        status, output = run_bench(self.header, block, parameters)
        self.assertNotEqual(status, 0, output)
        self.assertIsNone(RING.search(output), output)
        self.assertIn(message, output)

    def test_a_step_that_does_not_move_the_output_ends_in_an_error(self):
        # 0.5 uA through 20 kOhm would lower the output by 10 mV
        block = (CASES / "step_ring.sp").read_text()
        self.assert_error(block, ".param ring_pp=0 ring_frequency=437e6 ring_decay=1 step_drop=0.9m",
                          "Error: step: the 0.5 uA step lowered the output by 0.9 mV")
        status, output = run_bench(self.header, block, ".param ring_pp=0 ring_frequency=437e6 ring_decay=1 step_drop=1.1m")
        self.assertEqual(status, 0, output)
        self.assertIn("step_mv = 1.1", output)

    def test_a_missing_block_ends_in_an_error(self):
        self.assert_error("", "", "unknown subckt")

    def test_a_run_that_stops_before_the_window_ends_in_an_error(self):
        self.assert_error((CASES / "step_stop.sp").read_text(), ".param stop_time=1.5u",
                          "Error: step: the run stopped at 1.5E-06 s")

    def test_a_run_that_stops_inside_the_window_ends_in_an_error(self):
        # meas finds extremes between 1.8 and 1.9 us here, so only the end time catches it
        self.assert_error((CASES / "step_stop.sp").read_text(), ".param stop_time=1.9u",
                          "Error: step: the run stopped at 1.9E-06 s")


if __name__ == "__main__":
    unittest.main()
