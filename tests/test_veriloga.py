# Tests of checks/veriloga.py and veriloga/fit_tia3.py, with the schematic of tia3 in place of its layout

import contextlib
import importlib.util
import io
import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tiled import NetlistedCase, rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
SIZER = ROOT / "target" / "release" / "ocaline-sizer"


def load(name, path):
    found = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


veriloga = load("veriloga", ROOT / "checks" / "veriloga.py")
fit = load("fit_tia3", ROOT / "veriloga" / "fit_tia3.py")


class Model(NetlistedCase):
    # The schematic reads within 1 % of the extracted block, so the committed model must pass on it.
    DESIGN = "designs/tia3.toml"

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        result = subprocess.run([str(SIZER), "params", "specs/tia3.toml", "--out", str(cls.netlist / "tia3_params.spice")],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(result.stdout + result.stderr)

    def check(self, va=ROOT / "veriloga" / "tia3.va", block=None, extra=()):
        arguments = ["--va", str(va), "--extracted", str(block or self.netlist / "tia3.spice"),
                     "--values", str(self.netlist / "tia3_values.spice"),
                     "--params", str(self.netlist / "tia3_params.spice"), "--sizer", str(SIZER),
                     "--out", str(self.folder / "out" / self.id().rsplit(".", 1)[-1]), *extra]
        output = io.StringIO()
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = veriloga.main(arguments)
        return status, output.getvalue()

    def patched(self, fault):
        copy = self.folder / fault
        shutil.copytree(ROOT / "veriloga", copy / "veriloga")
        subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / f"{fault}.patch")], check=True,
                       capture_output=True)
        return copy / "veriloga" / "tia3.va"

    def test_the_committed_model_passes(self):
        status, output = self.check()
        self.assertEqual(status, 0, output)
        self.assertEqual(rows(output), {"zt_1mhz": "pass", "bw_3db": "pass", "re_z_1khz": "pass"}, output)
        print(f"\n{output}", end="")

    def test_a_model_of_the_wrong_sign_fails(self):
        status, output = self.check(self.patched("veriloga_input_sign"))
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output)["re_z_1khz"], "FAIL", output)

    def test_a_model_with_in_and_out_swapped_fails(self):
        status, output = self.check(self.patched("veriloga_input_ports"))
        self.assertEqual(status, 1, output)
        self.assertNotIn("pass", output)

    def test_a_doubled_z_fails(self):
        status, output = self.check(self.patched("veriloga_double_z"))
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output)["zt_1mhz"], "FAIL", output)

    # inputs that are missing or broken

    def test_a_missing_openvaf_fails(self):
        status, output = self.check(extra=["--openvaf", "openvaf-missing"])
        self.assertEqual(status, 1, output)
        self.assertIn("openvaf-missing: not found", output)
        self.assertIn("tia3.va", output)

    def test_a_missing_model_fails(self):
        status, output = self.check(va=self.folder / "absent.va")
        self.assertEqual(status, 1, output)
        self.assertIn("absent.va is missing", output)

    def test_a_model_that_does_not_compile_fails(self):
        status, output = self.check(va=CASES / "veriloga_broken.va")
        self.assertEqual(status, 1, output)
        self.assertIn("veriloga_broken.va: openvaf did not compile it", output)

    def test_a_missing_block_fails(self):
        status, output = self.check(block=self.folder / "absent.spice")
        self.assertEqual(status, 1, output)
        self.assertIn("absent.spice is missing", output)


def figures(z=21704.0, bandwidth=166.4e6, real=-21704.0):
    block = {"z1": 21704.0, "f3db": 166.4e6, "re_z": -21704.0}
    return {"block": block, "model": {"z1": z, "f3db": bandwidth, "re_z": real}}


class Limits(unittest.TestCase):
    def verdicts(self, found):
        return {row["name"]: row["verdict"] for row in veriloga.compare(found)}

    def test_z_at_1_mhz(self):
        for factor, verdict in ((1.0199, "pass"), (1.0201, "FAIL"), (0.9801, "pass"), (0.9799, "FAIL")):
            with self.subTest(factor=factor):
                self.assertEqual(self.verdicts(figures(z=21704.0 * factor))["zt_1mhz"], verdict)

    def test_bandwidth(self):
        for factor, verdict in ((1.0499, "pass"), (1.0501, "FAIL"), (0.9501, "pass"), (0.9499, "FAIL")):
            with self.subTest(factor=factor):
                self.assertEqual(self.verdicts(figures(bandwidth=166.4e6 * factor))["bw_3db"], verdict)

    def test_the_sense(self):
        self.assertEqual(self.verdicts(figures(real=-1.0))["re_z_1khz"], "pass")
        self.assertEqual(self.verdicts(figures(real=21704.0))["re_z_1khz"], "FAIL")
        found = figures(real=-21704.0)
        found["block"]["re_z"] = 21704.0
        self.assertEqual(self.verdicts(found)["re_z_1khz"], "FAIL")


def second_order(frequency, z0, fn, q, pole=None):
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * fn
    z = z0 / (1 + s / (q * omega) + (s / omega) ** 2)
    return z / (1 + s / (2 * math.pi * pole)) if pole else z


def bandwidth(frequency, z):
    """The -3 dB point on a sweep fine enough that its grid does not matter."""
    edge = abs(z[0]) * 10 ** (-3 / 20)
    return frequency[np.nonzero(abs(z) < edge)[0][0]]


class Fit(unittest.TestCase):
    def setUp(self):
        self.frequency = np.logspace(3, 10, 7 * 200 + 1)

    def written(self, z, path):
        lines = [" frequency zmag zphase"]
        lines += [f" {f:.8e} {abs(value):.8e} {np.angle(value):.8e}" for f, value in zip(self.frequency, z)]
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_a_second_order_response_is_recovered(self):
        with contextlib.chdir(self.tmp()):
            z = second_order(self.frequency, -21500.0, 200e6, 0.6)
            frequency, read = fit.read_response(self.written(z, Path("response.txt")))
        found = fit.fit_second_order(frequency, read, "synthetic")
        self.assertAlmostEqual(found["z0"] / -21500.0, 1, delta=1e-6)
        self.assertAlmostEqual(found["fn"] / 200e6, 1, delta=1e-4)
        self.assertAlmostEqual(found["q"] / 0.6, 1, delta=1e-5)
        self.assertLess(found["residual"], 1e-4)

    def test_a_third_pole_keeps_the_bandwidth(self):
        z = second_order(self.frequency, -21500.0, 220e6, 0.56, pole=900e6)
        found = fit.fit_second_order(self.frequency, z, "synthetic")
        model = second_order(self.frequency, found["z0"], found["fn"], found["q"])
        self.assertAlmostEqual(bandwidth(self.frequency, model) / bandwidth(self.frequency, z), 1, delta=0.003)
        self.assertLess(found["residual"], fit.RESIDUAL_LIMIT)

    def test_a_response_that_does_not_fall_fails(self):
        with self.assertRaisesRegex(fit.CheckError, "does not fall 3 dB"):
            fit.fit_second_order(self.frequency, np.full(len(self.frequency), -21500.0 + 0j), "flat")

    def test_a_resonance_in_the_band_fails(self):
        z = second_order(self.frequency, -21500.0, 100e6, 0.5) * second_order(self.frequency, 1.0, 80e6, 4)
        with self.assertRaisesRegex(fit.CheckError, "four poles: the fit misses by"):
            fit.fit_second_order(self.frequency, z, "four poles")

    def test_a_garbled_response_fails(self):
        with self.assertRaisesRegex(fit.CheckError, r"veriloga_response_garbled.txt:7: not three numbers"):
            fit.read_response(CASES / "veriloga_response_garbled.txt")
        with contextlib.chdir(self.tmp()):
            Path("columns.txt").write_text(" frequency zmag\n 1e3 2e4\n")
            with self.assertRaisesRegex(fit.CheckError, "columns.txt: the first line"):
                fit.read_response("columns.txt")
            with self.assertRaisesRegex(fit.CheckError, "absent.txt"):
                fit.read_response("absent.txt")

    def tmp(self):
        folder = Path(tempfile.mkdtemp(prefix="ocaline-fit-"))
        self.addCleanup(shutil.rmtree, folder, ignore_errors=True)
        return folder


if __name__ == "__main__":
    unittest.main()
