# Tests of checks/bench_rf.py on printouts of the ac bench, good and broken

import contextlib
import importlib.util
import io
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
spec = importlib.util.spec_from_file_location("bench_rf", ROOT / "checks" / "bench_rf.py")
bench_rf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_rf)

TT = {"temperature": 27.0, "process": "tt", "res": "nom"}
HAND = bench_rf.hand_string(TT, 7, 0.51)
CLOSING = "Not a sign-off. Schematic of tia3; runs in build/signoff/tia.sim.ac/spec"


def printout(rf, corrected, k=HAND["k"], head="ac tt idc=0.0", extra=""):
    """One ac run as signoff sim prints it, R_F in Ohm."""
    return (f"{head}: rf_kohm={rf / 1e3!r}, k={k!r}, rf_corrected_kohm={corrected / 1e3!r}, z1=21533, "
            f"f3db=1.6758e+08, zmax=21533, zt_1mhz=21.533, bw_3db=167.58, peaking=0{extra}\n"
            f"row transimpedance, met on the schematic: 21.5326 kohm (at least 15, at most 28) at tt idc=0.0\n"
            f"{CLOSING}\n")


class BenchRf(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not SIZER.is_file():
            raise AssertionError(f"{SIZER} is missing, so run `cargo build --release --locked` first")
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-bench-rf-"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def check(self, text=None, extra=()):
        name = self.id().rsplit(".", 1)[-1]
        arguments = ["--segments", "7", "--length", "0.51", "--sizer", str(SIZER),
                     "--out", str(self.folder / "out" / name), *extra]
        if text is not None:
            printed = self.folder / f"{name}.txt"
            printed.write_text(text)
            arguments += ["--printed", str(printed)]
        output = io.StringIO()
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = bench_rf.main(arguments)
        return status, output.getvalue()

    def judged(self, text):
        status, output = self.check(text)
        return status, {row["name"]: row["verdict"] for row in self.rows(text)}, output

    def rows(self, text):
        read = bench_rf.needed(bench_rf.bench_figures(text, "ac", "tt", 0.0, "test"),
                               ["rf_kohm", "rf_corrected_kohm", "k"], "test")
        return bench_rf.compare(read, HAND)

    def assert_fails_on(self, text, names):
        status, verdicts, output = self.judged(text)
        self.assertEqual(status, 1, output)
        for name in names:
            self.assertEqual(verdicts[name], "FAIL", output)
        self.assertIn("FAIL", output)

    # the schematic's figures

    def test_the_schematic_figures_pass(self):
        # signoff sim signoff/tia.toml ac --corner tt --at idc=0 --schematic
        status, output = self.check(printout(24833, 24718, k=0.99507))
        self.assertEqual(status, 0, output)
        self.assertIn(CLOSING, output)

    def test_the_extracted_wiring_passes(self):
        # about 0.9 % of straps and contacts on the whole string, which the correction
        # then scales by k
        wired = HAND["plain"] * 1.009
        corrected = 1 / (1 / wired + 1 / HAND["corrected"] - 1 / HAND["plain"])
        status, output = self.check(printout(wired, corrected))
        self.assertEqual(status, 0, output)

    # factors and senses

    def test_a_half_string_fails(self):
        half = HAND["plain"] / 2
        corrected = 1 / (1 / half + 1 / HAND["corrected"] - 1 / HAND["plain"])
        self.assert_fails_on(printout(half, corrected), ["rf_kohm", "rf_corrected_kohm", "correction"])

    def test_twice_the_string_fails(self):
        self.assert_fails_on(printout(2 * HAND["plain"], 2 * HAND["corrected"]), ["rf_kohm", "rf_corrected_kohm"])

    def test_a_reversed_correction_fails(self):
        reversed_step = HAND["plain"] * (1 - (HAND["corrected"] / HAND["plain"] - 1))
        self.assert_fails_on(printout(HAND["plain"], reversed_step), ["correction"])

    def test_no_correction_fails(self):
        self.assert_fails_on(printout(HAND["plain"], HAND["plain"]), ["correction"])

    def test_one_over_k_fails(self):
        body = (HAND["plain"] - HAND["corrected"]) / (1 - HAND["k"])
        heads = HAND["plain"] - body
        self.assert_fails_on(printout(HAND["plain"], body / HAND["k"] + heads, k=1 / HAND["k"]), ["correction", "k"])

    # just inside and just past each limit

    def test_the_string_limit(self):
        for factor, verdict in ((1.0199, "pass"), (1.0201, "FAIL"), (0.9801, "pass"), (0.9799, "FAIL")):
            with self.subTest(factor=factor):
                _, verdicts, output = self.judged(printout(HAND["plain"] * factor, HAND["corrected"] * factor))
                self.assertEqual(verdicts["rf_kohm"], verdict, output)
                self.assertEqual(verdicts["rf_corrected_kohm"], verdict, output)
                self.assertEqual(verdicts["correction"], "pass", output)

    def test_the_step_limit(self):
        step = HAND["corrected"] / HAND["plain"] - 1
        for factor, verdict in ((1.099, "pass"), (1.101, "FAIL"), (0.901, "pass"), (0.899, "FAIL")):
            with self.subTest(factor=factor):
                status, verdicts, output = self.judged(printout(HAND["plain"], HAND["plain"] * (1 + factor * step)))
                self.assertEqual(verdicts["correction"], verdict, output)
                self.assertEqual(status, 0 if verdict == "pass" else 1, output)

    def test_the_k_limit(self):
        for offset, verdict in ((0.99e-4, "pass"), (1.01e-4, "FAIL"), (-0.99e-4, "pass"), (-1.01e-4, "FAIL")):
            with self.subTest(offset=offset):
                _, verdicts, output = self.judged(printout(HAND["plain"], HAND["corrected"], k=HAND["k"] + offset))
                self.assertEqual(verdicts["k"], verdict, output)

    # missing and garbled printouts

    def test_a_garbled_or_incomplete_printout_fails(self):
        good = printout(HAND["plain"], HAND["corrected"])
        cases = {
            "failed run": "ac tt idc=0.0: ngspice: Error: ac: no |Z| at 1 MHz; see run.log\n" + CLOSING,
            "two numbers": good.replace("rf_kohm=", "rf_kohm=24.8.", 1),
            "a word": good.replace("peaking=0", "peaking=zero"),
            "not finite": good.replace("bw_3db=167.58", "bw_3db=nan"),
            "no value": good.replace("peaking=0", "peaking"),
            "no corrected": good.replace("rf_corrected_kohm=", "rf_other_kohm="),
            "no k": good.replace(", k=", ", kk="),
            "twice": good.replace("peaking=0", "peaking=0, rf_kohm=24.8"),
            "two runs": good + good,
            "another corner": good.replace("ac tt ", "ac ss "),
            "another photocurrent": good.replace("idc=0.0", "idc=5u"),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(case=name):
                status, output = self.check(text)
                self.assertEqual(status, 1, output)
                self.assertNotIn("pass", output)

    def test_a_mismatch_line_is_left_aside(self):
        good = printout(HAND["plain"], HAND["corrected"])
        mismatch = "ac tt idc=0.0 mismatch: rf_kohm=22.9..26.8(sigma 1.04), k=0.99507\n"
        status, output = self.check(mismatch + good)
        self.assertEqual(status, 0, output)

    def test_a_missing_printout_fails(self):
        status, output = self.check(extra=["--printed", str(self.folder / "none.txt")])
        self.assertEqual(status, 1, output)
        self.assertIn("none.txt", output)

    def test_a_failing_or_missing_signoff_fails(self):
        for command in ("false", str(self.folder / "no-signoff")):
            with self.subTest(command=command):
                status, output = self.check(extra=["--signoff", command])
                self.assertEqual(status, 1, output)
                self.assertIn(command if command != "false" else "exited with 1", output)


if __name__ == "__main__":
    unittest.main()
