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

    def test_every_limit_holds_just_inside_and_fails_just_past_on_either_side(self):
        for figure, limit in compare.LIMITS.items():
            for sign in (1, -1):
                inside = 100.0 * (1 + sign * (limit - 1e-4))
                past = 100.0 * (1 + sign * (limit + 1e-4))
                self.assertFalse(compare.judge("pfet_01v8_lvt", figure, inside, 100.0, limit)[0], (figure, sign))
                self.assertTrue(compare.judge("pfet_01v8_lvt", figure, past, 100.0, limit)[0], (figure, sign))
        self.assertEqual((compare.LIMITS["cgd_w"], compare.LIMITS["gamma"]), (0.05, 0.10))

    def test_the_trip_point_holds_within_ten_millivolts_either_way(self):
        for tabled, failed in ((669.76 + 9.99, False), (669.76 - 9.99, False), (669.76 + 10.01, True), (669.76 - 10.01, True)):
            self.assertEqual(compare.judge_trip("stage", tabled, 669.76)[0], failed, tabled)
        self.assertIn("FAIL", compare.judge_trip("stage", 700.0, 669.76)[1])

    def test_a_factor_of_two_fails_in_both_orders(self):
        self.assertTrue(compare.judge("pfet_01v8_lvt", "cgg_w", 2.0, 1.0, 0.05)[0])
        self.assertTrue(compare.judge("pfet_01v8_lvt", "cgg_w", 1.0, 2.0, 0.05)[0])

    def test_a_listed_miss_prints_and_does_not_fail(self):
        failed, line = compare.judge("nfet_01v8_lvt_strong", "gamma", 1.0, 1.7, 0.10, "strong inversion")
        self.assertFalse(failed)
        self.assertIn("listed miss: strong inversion", line)
        failed, line = compare.judge("nfet_01v8_lvt_strong", "gamma", 1.7, 1.7, 0.10, "strong inversion")
        self.assertFalse(failed)
        self.assertIn("inside its limit here", line)

    def test_without_its_miss_the_same_figure_fails(self):
        self.assertTrue(compare.judge("nfet_01v8_lvt_strong", "gamma", 1.0, 1.7, 0.10)[0])

    def test_a_zero_simulated_value_fails(self):
        with self.assertRaises(compare.CheckError):
            compare.judge("nfet_01v8_lvt", "gm_id", 1.0, 0.0, 0.01)


POINT = 'name = "{name}"\ndevice = "{device}"\nl = 0.41\nvgs = 0.6125\nvds = 0.5875\n'


def points_file(folder, text):
    path = Path(folder) / "points.toml"
    path.write_text(text)
    return path


class PointsTest(unittest.TestCase):
    def test_the_project_s_points_load_with_their_misses(self):
        points = compare.load_points(ROOT / "benches" / "gmid" / "points.toml")
        names = [p["name"] for p in points]
        self.assertEqual(len(names), len(set(names)))
        self.assertTrue({"nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"} <= {p["device"] for p in points})
        misses = {p["name"]: p["miss"] for p in points if p["miss"]}
        self.assertEqual(set(misses), {"pfet_01v8_lvt_l0p6_strong", "nfet_03v3_nvt_high_vds"})

    def test_a_bad_point_fails_naming_its_key(self):
        good = "[[point]]\n" + POINT.format(name="n_one", device="nfet_01v8_lvt")
        cases = {
            "point[1].name": good + "[[point]]\n" + POINT.format(name="n_one", device="pfet_01v8_lvt"),
            "point[0].device": "[[point]]\n" + POINT.format(name="n_one", device="nokit_nfet"),
            "point[0].l": "[[point]]\n" + POINT.format(name="n_one", device="nfet_01v8_lvt").replace("l = 0.41", "l = -0.41"),
            "point[0].vds": "[[point]]\n" + POINT.format(name="n_one", device="nfet_01v8_lvt").replace("vds = 0.5875", "vds = \"high\""),
            "point[0].miss.cgs_w": good + 'miss = {cgs_w = "no such figure"}\n',
            "point[0].corner": good + 'corner = "tt"\n',
            "point:": "title = 'none'\n",
        }
        with tempfile.TemporaryDirectory() as folder:
            for key, text in cases.items():
                with self.assertRaises(compare.CheckError, msg=key) as caught:
                    compare.load_points(points_file(folder, text))
                self.assertIn(key, str(caught.exception))
            with self.assertRaises(compare.CheckError):
                compare.load_points(points_file(folder, "[[point]\nname = "))
            with self.assertRaises(compare.CheckError):
                compare.load_points(Path(folder) / "absent.toml")

    def test_the_deck_biases_each_point_with_the_tabled_finger(self):
        geometry = {"nfet_01v8_lvt": "w=2 ad=0.280000", "pfet_01v8_lvt": "w=4 ad=0.560000", "nfet_03v3_nvt": "w=2 ad=0.280000"}
        points = [{"name": "n_one", "device": "nfet_01v8_lvt", "l": 0.41, "vgs": 0.6125, "vds": 0.5875, "miss": {}},
                  {"name": "p_one", "device": "pfet_01v8_lvt", "l": 0.6, "vgs": 0.5875, "vds": 0.6125, "miss": {}}]
        deck = compare.point_deck(points, geometry)
        self.assertIn("xn_one d_n_one g_n_one 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.41 w=2 ad=0.280000", deck)
        self.assertIn("vg_p_one g_p_one 0 dc -0.5875 ac 0", deck)
        self.assertIn("vd_p_one d_p_one 0 dc -0.6125 ac 0", deck)
        self.assertIn("h_p_one out sum_0 vd_p_one 1", deck)
        self.assertNotIn("{", deck)

    def test_the_geometry_comes_from_the_first_instance_of_each_device(self):
        text = ("* devices\n.csparam nfet_01v8_lvt_count = 2\n"
                "xnfet_01v8_lvt_1 a b 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.35 w=2 ad=0.28 as=0.28 pd=2.28 ps=2.28\n"
                "xnfet_01v8_lvt_2 a b 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3 ad=0.42 as=0.42 pd=3.28 ps=3.28\n"
                "xpfet_01v8_lvt_1 a b 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 ad=0.56 as=0.56 pd=4.28 ps=4.28\n"
                "xnfet_03v3_nvt_1 a b 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.5 w=2 ad=0.28 as=0.28 pd=2.28 ps=2.28\n")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "devices.spice"
            path.write_text(text)
            geometry = compare.read_geometry(path)
            self.assertEqual(geometry["nfet_01v8_lvt"], "w=2 ad=0.28 as=0.28 pd=2.28 ps=2.28")
            path.write_text("\n".join(line for line in text.splitlines() if "nfet_03v3_nvt_1" not in line))
            with self.assertRaises(compare.CheckError):
                compare.read_geometry(path)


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
