# Tests for checks/gmid_compare.py

import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gmid_compare", ROOT / "checks" / "gmid_compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


class ParseTest(unittest.TestCase):
    def test_name_value_lines_are_read(self):
        text = "Doing analysis\nnfet_01v8_lvt.gm_id = 11.9082\n  trip_mv = 669.76 \nNote: done\n"
        self.assertEqual(compare.parse_figures(text, "deck"), {"nfet_01v8_lvt.gm_id": 11.9082, "trip_mv": 669.76})

    def test_a_value_that_is_not_a_number_fails(self):
        for value in ("abc", "nan", "inf", "1.2.3"):
            with self.assertRaises(compare.CheckError, msg=value):
                compare.parse_figures(f"trip_mv = {value}\n", "deck")

    def test_an_empty_value_is_not_a_figure(self):
        figures = compare.parse_figures("trip_mv = \n", "deck")
        with self.assertRaises(compare.CheckError):
            compare.need(figures, "trip_mv", "deck")

    def test_a_figure_printed_twice_fails(self):
        with self.assertRaises(compare.CheckError):
            compare.parse_figures("gamma = 1\ngamma = 2\n", "deck")


class JudgeTest(unittest.TestCase):
    def test_just_inside_passes_and_just_past_fails_on_either_side(self):
        for table in (100.99, 99.01):
            failed, line = compare.judge("nfet_01v8_lvt", "gm_id", table, 100.0, 0.01)
            self.assertFalse(failed, line)
        for table in (101.01, 98.99):
            failed, line = compare.judge("nfet_01v8_lvt", "gm_id", table, 100.0, 0.01)
            self.assertTrue(failed, line)

    def test_a_factor_of_two_fails_in_both_orders(self):
        self.assertTrue(compare.judge("pfet_01v8_lvt", "cgg_w", 2.0, 1.0, 0.05)[0])
        self.assertTrue(compare.judge("pfet_01v8_lvt", "cgg_w", 1.0, 2.0, 0.05)[0])

    def test_a_listed_miss_prints_and_does_not_fail(self):
        failed, line = compare.judge("nfet_01v8_lvt_strong", "gamma", 1.0, 1.7, 0.10)
        self.assertFalse(failed)
        self.assertIn("listed miss", line)
        failed, line = compare.judge("nfet_01v8_lvt_strong", "gamma", 1.7, 1.7, 0.10)
        self.assertFalse(failed)
        self.assertIn("drop it", line)

    def test_a_listed_miss_covers_only_its_own_figure(self):
        self.assertTrue(compare.judge("nfet_01v8_lvt_strong", "id_w", 1.0, 1.7, 0.01)[0])

    def test_a_zero_simulated_value_fails(self):
        with self.assertRaises(compare.CheckError):
            compare.judge("nfet_01v8_lvt", "gm_id", 1.0, 0.0, 0.01)


class DeviceTest(unittest.TestCase):
    def test_the_longest_device_name_is_taken(self):
        self.assertEqual(compare.device_of("nfet_03v3_nvt_strong"), "nfet_03v3_nvt")
        self.assertEqual(compare.device_of("pfet_01v8_lvt"), "pfet_01v8_lvt")

    def test_a_point_of_no_tabled_device_fails(self):
        for label in ("nfet_01v8", "nokit_strong", "xpfet_01v8_lvt"):
            with self.assertRaises(compare.CheckError, msg=label):
                compare.device_of(label)


class RunTest(unittest.TestCase):
    def test_missing_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            status = compare.main(["--tables", str(Path(folder) / "none"), "--out", str(Path(folder) / "out")])
        self.assertEqual(status, 2)

    def test_an_ngspice_error_fails(self):
        saved = compare.run
        compare.run = lambda command, cwd=None: "Error: no such vector gm\ntrip_mv = 669\n"
        try:
            with self.assertRaises(compare.CheckError):
                compare.ngspice(".", "trip.sp")
        finally:
            compare.run = saved


if __name__ == "__main__":
    unittest.main()
