# Tests of checks/rf_string.py on the tia3 schematic and on broken copies of it

import contextlib
import importlib.util
import io
import unittest
from pathlib import Path

from tiled import NetlistedCase, rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
spec = importlib.util.spec_from_file_location("rf_string", ROOT / "checks" / "rf_string.py")
rf_string = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rf_string)


class RfString(NetlistedCase):
    DESIGN = "designs/tia3.toml"

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.schematic = cls.netlist / "tia3.spice"
        cls.values = cls.netlist / "tia3_values.spice"

    def check(self, netlist, subckt="tia3_rf", ports=("a", "b", "sub"), mim=True, mim_subckt="tia3_cf", extra=(),
              values=None):
        """The check's status and everything it printed. The schematic's sizes come from the
        netlister's values file, and those of the broken copies, 7 segments of 0.5 um and a
        MIM of 3 by 3 um, are given."""
        values = values or (self.values if netlist == self.schematic else None)
        sizes = ["--values", str(values)] if values else ["--segments", "7", "--length", "0.5"]
        arguments = [str(netlist), subckt, "--ports", *ports, *sizes,
                     "--sizer", str(SIZER), "--out", str(self.folder / "out" / self.id().rsplit(".", 1)[-1]), *extra]
        if mim:
            arguments += ["--mim", str(netlist), mim_subckt]
            if not values:
                arguments += ["--mim-w", "3", "--mim-l", "3"]
        output = io.StringIO()
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = rf_string.main(arguments)
        return status, output.getvalue()

    # the schematic

    def test_the_schematic_passes(self):
        status, output = self.check(self.schematic)
        self.assertEqual(status, 0, output)
        self.assertEqual(rows(output), {"ss": "pass", "ff": "pass", "tt": "pass", "rf_string:": "pass"}, output)
        print(f"\n{output}", end="")

    def test_every_run_has_its_own_folder_and_one_thread(self):
        status, output = self.check(self.schematic, extra=["--corner", "ss"])
        self.assertEqual(status, 0, output)
        out = self.folder / "out" / "test_every_run_has_its_own_folder_and_one_thread"
        folders = sorted(path.name for path in out.iterdir())
        self.assertEqual(folders, ["tia3_cf_tt", "tia3_rf_ss_corrected", "tia3_rf_tt"])
        for name in folders:
            self.assertEqual((out / name / ".spiceinit").read_text(), "set num_threads=1\n")

    # broken strings and capacitors

    def test_a_missing_segment_fails(self):
        status, output = self.check(CASES / "rf_string_six_segments.spice")
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output)["ss"], "FAIL", output)
        self.assertEqual(rows(output)["ff"], "FAIL", output)
        self.assertEqual(rows(output)["tt"], "FAIL", output)

    def test_doubled_length_fails(self):
        status, output = self.check(CASES / "rf_string_long_segments.spice")
        self.assertEqual(status, 1, output)
        self.assertEqual({corner: rows(output)[corner] for corner in ("ss", "ff", "tt")},
                         {"ss": "FAIL", "ff": "FAIL", "tt": "FAIL"}, output)

    def test_missing_heads_fail_at_tt(self):
        status, output = self.check(CASES / "rf_string_no_heads.spice", mim=False)
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output)["tt"], "FAIL", output)

    def test_wiring_in_series_is_taken_from_the_run_at_tt(self):
        status, output = self.check(CASES / "rf_string_wired.spice")
        self.assertEqual(status, 0, output)
        self.assertEqual({corner: rows(output)[corner] for corner in ("ss", "ff", "tt")},
                         {"ss": "pass", "ff": "pass", "tt": "pass"}, output)
        tt = next(line for line in output.splitlines() if line.startswith("tt "))
        self.assertAlmostEqual(float(tt.split()[-3]), 100 * 230 / 24325.0, delta=0.02)

    def test_a_longer_mim_fails(self):
        status, output = self.check(CASES / "rf_string_long_mim.spice")
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output)["rf_string:"], "FAIL", output)
        self.assertEqual(rows(output)["tt"], "pass", output)

    # netlists that cannot be checked

    def test_a_garbled_netlist_fails(self):
        status, output = self.check(CASES / "rf_string_garbled.spice")
        self.assertNotEqual(status, 0, output)
        self.assertIn("deck.sp", output)
        self.assertIn("unknown subckt", output)
        self.assertIn("3 runs failed", output)

    def test_a_truncated_netlist_fails(self):
        path = CASES / "rf_string_truncated.spice"
        status, output = self.check(path)
        self.assertEqual(status, 2, output)
        self.assertIn(f"{path}: tia3_rf has no .ends", output)

    def test_a_missing_netlist_fails(self):
        path = self.folder / "absent.spice"
        status, output = self.check(path)
        self.assertEqual(status, 2, output)
        self.assertIn(str(path), output)

    def test_an_unknown_subcircuit_fails_with_its_name(self):
        status, output = self.check(self.schematic, subckt="tia3_rx")
        self.assertEqual(status, 2, output)
        self.assertIn("there is no subcircuit tia3_rx", output)
        status, output = self.check(self.schematic, mim_subckt="tia3_cx")
        self.assertEqual(status, 2, output)
        self.assertIn("there is no subcircuit tia3_cx", output)

    def test_ports_out_of_order_fail(self):
        status, output = self.check(self.schematic, ports=("b", "a", "sub"))
        self.assertEqual(status, 2, output)
        self.assertIn("tia3_rf has ports a b sub, not b a sub", output)
        status, output = self.check(self.schematic, ports=("a", "b"))
        self.assertEqual(status, 2, output)
        self.assertIn("must be a, b, sub", output)

    def test_a_values_file_without_the_string_fails_with_the_key(self):
        path = self.folder / "values_without_rf.spice"
        path.write_text(self.values.read_text().replace("tia3_rf_segments", "tia3_rx_segments"))
        status, output = self.check(self.schematic, values=path)
        self.assertEqual(status, 2, output)
        self.assertIn(f"{path}: no tia3_rf_segments", output)

    def test_a_garbled_values_file_fails(self):
        path = self.folder / "values_garbled.spice"
        path.write_text(".param tia3_rf_segments=seven tia3_rf_l=0.51\n")
        status, output = self.check(self.schematic, values=path)
        self.assertEqual(status, 2, output)
        self.assertIn("tia3_rf_segments=seven is not NAME=NUMBER", output)
        status, output = self.check(self.schematic, values=self.folder / "absent_values.spice")
        self.assertEqual(status, 2, output)
        self.assertIn("absent_values.spice", output)

    def test_no_ngspice_fails(self):
        status, output = self.check(self.schematic, extra=["--ngspice", str(self.folder / "no-ngspice")])
        self.assertEqual(status, 2, output)
        self.assertIn("no-ngspice: not found", output)


# hand figures

class HandFigures(unittest.TestCase):
    def test_a_segment_at_tt(self):
        # 2000 x 0.4408 / 0.271152 and 2 x 188.2 / 1.681152 x (1 - 4.3e-4 x 2 - 1.3e-5 x 4)
        tt = {"temperature": 27.0, "process": "tt", "res": "nom", "cap": "nom"}
        body, heads = rf_string.string_by_hand(tt, 1, 0.5)
        self.assertAlmostEqual(body, 3251.3129, delta=1e-3)
        self.assertAlmostEqual(heads, 223.6899, delta=1e-3)
        # a missing pair of heads is 6.4 % of the segment, beyond the 3 % limit
        self.assertGreater(heads / (body + heads), rf_string.STRING_LIMIT)

    def test_k_and_the_mim_at_the_corners(self):
        ss = {"temperature": 85.0, "process": "ss", "res": "high", "cap": "high"}
        ff = {"temperature": -40.0, "process": "ff", "res": "low", "cap": "low"}
        self.assertAlmostEqual(rf_string.body_factor(ss), 0.85252, delta=1e-9)
        self.assertAlmostEqual(rf_string.body_factor(ff), 1.1622075, delta=1e-9)
        tt = {"temperature": 27.0, "process": "tt", "res": "nom", "cap": "nom"}
        # 2e-15 x 3 x 3, 2e-15 x 0.15 x 6 and 2e-15 x 0.15^2
        self.assertEqual([round(term * 1e15, 6) for term in rf_string.mim_by_hand(tt, 3, 3)], [18.0, 1.8, 0.045])
        self.assertAlmostEqual(sum(rf_string.mim_by_hand(ss, 4, 4)), 2.23e-15 * 4.245 ** 2, delta=1e-24)

    def test_a_header_without_temperature_is_refused(self):
        with self.assertRaises(rf_string.CheckError) as caught:
            rf_string.read_corner("ss", ".include parameters_fet_ss.spice\n")
        self.assertIn("ocaline-sizer models ss: the header has no temperature", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
