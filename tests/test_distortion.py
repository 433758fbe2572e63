# Tests for checks/distortion.py and benches/distortion

import contextlib
import importlib.util
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("distortion", ROOT / "checks" / "distortion.py")
distortion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(distortion)

# A stand-in sizer with the three subcommands that the check calls. predict prints the
# object that the test gave for the design, and a design named in failing makes it fail.
FAKE_SIZER = """
import json
import sys
from pathlib import Path

arguments = sys.argv[1:]
predictions, failing = json.loads(Path({predictions!r}).read_text()), {failing!r}
if arguments[0] == "models":
    print(f"* {{arguments[1]}}\\n.temp 27\\n.param vdd=1.2")
elif arguments[0] == "predict":
    design = Path(arguments[2]).stem
    if design in failing:
        print(f"ocaline-sizer: error: {{arguments[2]}}: no table", file=sys.stderr)
        raise SystemExit(1)
    print(json.dumps(predictions[design]))
elif arguments[0] == "dut":
    cell = arguments[arguments.index("--block") + 1]
    print(f"* {{Path(arguments[1]).stem}} {{cell}}\\n.subckt dut in out vdd vss\\nr1 in out 20k\\n.ends dut")
else:
    print(f"unknown command {{arguments[0]}}", file=sys.stderr)
    raise SystemExit(2)
"""

# A stand-in ngspice that prints the THD given for its run folder (SIZING/CORNER_IDCua)
# and records how it was called. The mode garbles or drops the figure, or fails the run.
FAKE_NGSPICE = """
import json
import os
import sys
from pathlib import Path

figures, mode, record = {figures!r}, {mode!r}, {record!r}
here = Path.cwd()
key = f"{{here.parent.name}}/{{here.name}}"
with open(record, "a") as handle:
    handle.write(json.dumps({{"key": key, "folder": str(here), "arguments": sys.argv[1:],
                             "threads": os.environ.get("OMP_NUM_THREADS"),
                             "init": Path(".spiceinit").read_text(),
                             "params": Path("params.spice").read_text(),
                             "dut": Path("dut.spice").read_text(),
                             "corner": Path("corner.spice").read_text()}}) + "\\n")
if mode == "failed":
    print("Error: thd: the transient gave 4999 points in its last 10 periods, not 5000")
    raise SystemExit(1)
if mode == "garbled":
    print("thd_pct = 0.8x1")
elif mode != "missing":
    print(f"thd_pct = {{figures.get(key, figures['default'])}}")
"""

# the THD row at 1 %, written in the spec so that the tests hold whatever signoff says
SPEC = """kit = "sky130"
block = "tia3"
corners = "signoff/tia_crossings.toml"

[[row]]
name = "thd"
figure = "thd.thd_pct"
unit = "%"
max = 1
at = {idc = ["0", "5u"]}
"""


def script(folder, name, body):
    path = Path(folder) / name
    path.write_text(f"#!{sys.executable}\n{body}\n")
    path.chmod(0o755)
    return path


def prediction(estimates, default=0.5, thd_error=0.3, corners=("tt", "ss", "ff"), currents=(0.0, 5e-6)):
    entries = [{"corner": corner, "idc": idc, "z_1mhz": 21000.0, "bandwidth": 1.7e8,
                "thd_estimate": estimates.get(f"{corner}_{idc * 1e6:g}ua", default)}
               for corner in corners for idc in currents]
    return {"cell": "tia3", "spec": "spec.toml", "design": "design.toml", "source_capacitance": 2e-13,
            "load_capacitance": 1e-13, "wiring_capacitance": 1.5e-14, "thd_error": thd_error, "predictions": entries}


def points_file(folder, sizings, corners=("tt",), currents=(0.0,), limit=0.25, orders=(), misses=(), extra=""):
    """A points file for the named sizings, each with a design file of its own."""
    folder = Path(folder)
    (folder / "spec.toml").write_text(SPEC)
    lines = [f'spec = "{folder / "spec.toml"}"', f"corners = {json.dumps(list(corners))}",
             f"idc = {json.dumps(list(currents))}", f"limit = {limit}", extra]
    if orders:
        lines.append("order = [" + ", ".join(f'{{corner = "{c}", idc = {i}}}' for c, i in orders) + "]")
    for name in sizings:
        design = folder / f"{name}.toml"
        design.write_text(f"# {name}\n")
        lines += ["[[sizing]]", f'name = "{name}"', f'design = "{design}"']
    for sizing, corner, idc, reason in misses:
        lines += ["[[miss]]", f'sizing = "{sizing}"', f'corner = "{corner}"', f"idc = {idc}", f'reason = "{reason}"']
    path = folder / "points.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(folder, points, predictions, figures=None, mode="ok", failing=(), ngspice=None):
    """The check's status and output with the stand-ins, and what the stand-in ngspice recorded."""
    folder = Path(folder)
    record = folder / "record.jsonl"
    (folder / "predictions.json").write_text(json.dumps(predictions))
    sizer = script(folder, "sizer", FAKE_SIZER.format(predictions=str(folder / "predictions.json"),
                                                      failing=list(failing)))
    ngspice = ngspice or script(folder, "ngspice", FAKE_NGSPICE.format(figures=figures or {"default": 0.5},
                                                                      mode=mode, record=str(record)))
    arguments = ["--sizer", str(sizer), "--ngspice", str(ngspice), "--out", str(folder / "out"), "--jobs", "2",
                 str(points)]
    output = io.StringIO()
    with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = distortion.main(arguments)
    calls = [json.loads(line) for line in record.read_text().splitlines()] if record.exists() else []
    return status, output.getvalue(), calls


def table_rows(output):
    return [line for line in output.splitlines() if line.endswith(("pass", "listed miss", "FAIL", "FAIL wrong side"))]


class LimitTest(unittest.TestCase):
    def test_an_error_just_past_25_percent_fails_in_both_signs(self):
        for error, expected in ((0.2501, 1), (-0.2501, 1), (0.2499, 0), (-0.2499, 0)):
            with tempfile.TemporaryDirectory() as folder:
                points = points_file(folder, ["a"])
                status, output, _ = run_main(folder, points, {"a": prediction({"tt_0ua": 0.5 * (1 + error)})})
            self.assertEqual(status, expected, output)
            rows = table_rows(output)
            self.assertEqual(len(rows), 1, output)
            self.assertEqual(rows[0].split()[-1], "FAIL" if expected else "pass", output)
            self.assertIn(f"{100 * error:+.2f}", rows[0])

    def test_the_limit_is_read_from_the_points_file(self):
        with tempfile.TemporaryDirectory() as folder:
            points = points_file(folder, ["a"], limit=0.1)
            status, output, _ = run_main(folder, points, {"a": prediction({"tt_0ua": 0.56})})
        self.assertEqual(status, 1, output)
        self.assertIn("1 of 1 points beyond the 10 % limit", output)

    def test_a_listed_miss_is_printed_and_does_not_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            points = points_file(folder, ["a"], currents=(0.0, 5e-6),
                                 misses=[("a", "tt", 5e-6, "the estimate ignores the second pole")])
            status, output, _ = run_main(folder, points, {"a": prediction({"tt_5ua": 0.7})})
        self.assertEqual(status, 0, output)
        self.assertEqual([row.split()[-2:] for row in table_rows(output)], [["+0.00", "pass"], ["listed", "miss"]])
        self.assertIn("listed miss: a at tt, 5 uA, the estimate ignores the second pole", output)
        self.assertIn("1 of 2 points beyond the 25 % limit, 1 of them listed misses", output)

    def test_a_listed_miss_within_the_limit_is_reported(self):
        with tempfile.TemporaryDirectory() as folder:
            points = points_file(folder, ["a"], misses=[("a", "tt", 0.0, "old")])
            status, output, _ = run_main(folder, points, {"a": prediction({})})
        self.assertEqual(status, 0, output)
        self.assertIn("listed miss a at tt, 0 uA is now within the limit", output)


class RowSideTest(unittest.TestCase):
    def run_point(self, estimate, simulated, listed=False):
        with tempfile.TemporaryDirectory() as folder:
            misses = [("a", "tt", 0.0, "seen")] if listed else []
            points = points_file(folder, ["a"], misses=misses)
            return run_main(folder, points, {"a": prediction({"tt_0ua": estimate})},
                            figures={"default": simulated})[:2]

    def test_an_estimate_that_meets_the_row_where_ngspice_misses_it_by_more_than_the_limit_fails(self):
        # -20.8 %, inside the limit, so only the row side can fail it
        status, output = self.run_point(0.99, 1.2501)
        self.assertEqual(status, 1, output)
        self.assertTrue(table_rows(output)[0].endswith("FAIL wrong side"), output)
        self.assertIn("wrong side of the 1 % row at a at tt, 0 uA: the estimate meets a row that ngspice misses",
                      output)
        status, output = self.run_point(0.99, 1.2499)
        self.assertEqual(status, 0, output)
        status, output = self.run_point(1.0001, 1.2501)
        self.assertEqual(status, 0, output)

    def test_an_estimate_that_misses_the_row_where_ngspice_meets_it_by_more_than_the_limit_fails(self):
        # beyond the limit as well, so each point is listed to leave the row side alone
        status, output = self.run_point(1.01, 0.7499, listed=True)
        self.assertEqual(status, 1, output)
        self.assertTrue(table_rows(output)[0].endswith("FAIL wrong side"), output)
        self.assertIn("the estimate misses a row that ngspice meets", output)
        status, output = self.run_point(1.01, 0.7501, listed=True)
        self.assertEqual(status, 0, output)
        self.assertTrue(table_rows(output)[0].endswith("listed miss"), output)
        status, output = self.run_point(1.0, 0.7499, listed=True)
        self.assertEqual(status, 0, output)

    def test_wrong_side_alone(self):
        self.assertIsNone(distortion.wrong_side(1.0, 1.25, 1.0, 0.25))
        self.assertIsNone(distortion.wrong_side(1.0, 0.75, 1.0, 0.25))
        self.assertIsNotNone(distortion.wrong_side(1.0, 1.26, 1.0, 0.25))
        self.assertIsNotNone(distortion.wrong_side(1.01, 0.74, 1.0, 0.25))


class WorstTest(unittest.TestCase):
    def test_the_largest_is_found_in_both_orders(self):
        self.assertEqual(distortion.largest([0.10, 0.15]), 1)
        self.assertEqual(distortion.largest([0.15, 0.10]), 0)
        self.assertEqual(distortion.largest([0.15, 0.15]), 0)
        self.assertIsNone(distortion.largest([]))

    def test_the_worst_error_is_named_with_its_point_in_both_orders(self):
        # a reads +10 % and b -15 %, so b is the worst whichever comes first
        predictions = {"a": prediction({"tt_0ua": 0.55}), "b": prediction({"tt_0ua": 0.425})}
        for sizings in (["a", "b"], ["b", "a"]):
            with tempfile.TemporaryDirectory() as folder:
                points = points_file(folder, sizings)
                status, output, _ = run_main(folder, points, predictions)
            self.assertEqual(status, 0, output)
            self.assertEqual([row.split()[0] for row in table_rows(output)], sizings)
            self.assertIn("worst error: -15.00 % at b at tt, 0 uA (pass)", output)

    def test_the_greatest_thd_of_a_sizing_is_found_in_both_orders(self):
        estimates = {"tt_0ua": 0.9, "ss_0ua": 1.15}
        figures = {"a/tt_0ua": 1.1, "a/ss_0ua": 0.95, "default": 0.5}
        for corners in (("tt", "ss"), ("ss", "tt")):
            with tempfile.TemporaryDirectory() as folder:
                points = points_file(folder, ["a"], corners=corners)
                status, output, _ = run_main(folder, points, {"a": prediction(estimates)}, figures=figures)
            self.assertEqual(status, 0, output)
            self.assertIn("a: estimate 1.150 % at ss, 0 uA misses, ngspice 1.100 % at tt, 0 uA misses the 1 % row",
                          output)


class OrderTest(unittest.TestCase):
    def orders(self, sizings, predictions, figures):
        with tempfile.TemporaryDirectory() as folder:
            points = points_file(folder, sizings, corners=("ss",), currents=(0.0, 5e-6),
                                 orders=[("ss", 0.0), ("ss", 5e-6)])
            status, output, _ = run_main(folder, points, predictions, figures=figures)
        self.assertEqual(status, 0, output)
        return output

    def test_the_orders_are_given_and_compared_in_both_orders(self):
        predictions = {"a": prediction({"ss_0ua": 0.6, "ss_5ua": 0.6}), "b": prediction({"ss_0ua": 0.7, "ss_5ua": 0.4})}
        figures = {"a/ss_0ua": 0.65, "b/ss_0ua": 0.62, "a/ss_5ua": 0.6, "b/ss_5ua": 0.45, "default": 0.0}
        for sizings in (["a", "b"], ["b", "a"]):
            output = self.orders(sizings, predictions, figures)
            dark = output[output.index("order at ss, 0 uA"):]
            self.assertIn("by estimate: a (0.600 %) < b (0.700 %)", dark)
            self.assertIn("by ngspice:  b (0.620 %) < a (0.650 %)", dark)
            self.assertIn("the orders differ", dark.split("order at ss, 5 uA")[0])
            lit = output[output.index("order at ss, 5 uA"):]
            self.assertIn("by estimate: b (0.400 %) < a (0.600 %)", lit)
            self.assertIn("by ngspice:  b (0.450 %) < a (0.600 %)", lit)
            self.assertIn("the orders agree", lit)


class InputTest(unittest.TestCase):
    def assert_fails(self, message, sizings=("a",), predictions=None, status=1, **options):
        with tempfile.TemporaryDirectory() as folder:
            points = points_file(folder, sizings)
            found, output, calls = run_main(folder, points, predictions or {name: prediction({}) for name in sizings},
                                            **options)
            output = output.replace(folder, "TMP")
        self.assertEqual(found, status, output)
        self.assertIn(message, output)
        return output, calls

    def test_a_missing_prediction_field_fails_naming_the_file_and_key(self):
        for key in ("wiring_capacitance", "thd_error", "cell", "predictions"):
            broken = prediction({})
            del broken[key]
            self.assert_fails(f"a: TMP/out/a/prediction.json: the file has no {key}", predictions={"a": broken})

    def test_a_missing_or_null_estimate_fails_naming_the_file_and_key(self):
        broken = prediction({}, corners=("tt",), currents=(0.0, 5e-6))
        del broken["predictions"][0]["thd_estimate"]
        self.assert_fails("TMP/out/a/prediction.json: predictions[0] has no thd_estimate", predictions={"a": broken})
        broken["predictions"][0]["thd_estimate"] = None
        self.assert_fails("TMP/out/a/prediction.json: predictions[0].thd_estimate is null at tt, 0 uA",
                          predictions={"a": broken})
        broken["predictions"][0]["thd_estimate"] = "0.5"
        self.assert_fails("predictions[0] thd_estimate = '0.5' is not a finite number", predictions={"a": broken})

    def test_a_compared_point_that_is_not_predicted_fails(self):
        self.assert_fails("TMP/out/a/prediction.json: predictions has no entry at tt, 0 uA",
                          predictions={"a": prediction({}, corners=("ss",))})

    def test_a_garbled_ngspice_output_fails_naming_the_run(self):
        output, _ = self.assert_fails("TMP/out/a/tt_0ua/thd.sp: thd_pct = 0.8x1 is not a number", mode="garbled")
        self.assertEqual(table_rows(output), [])

    def test_a_missing_thd_line_fails_naming_the_run(self):
        self.assert_fails("TMP/out/a/tt_0ua/thd.sp: ngspice printed no thd_pct", mode="missing")

    def test_a_failed_run_fails(self):
        self.assert_fails("TMP/out/a/tt_0ua/thd.sp: ngspice exited with 1", mode="failed")

    def test_a_thd_of_zero_fails(self):
        self.assert_fails("TMP/out/a/tt_0ua/thd.sp: thd_pct = 0 is not above 0", figures={"default": 0.0})

    def test_a_sizer_that_fails_fails_and_the_other_sizings_run(self):
        output, calls = self.assert_fails("b: TMP/sizer predict", sizings=("a", "b"), failing=["b"])
        self.assertIn("no table", output)
        self.assertEqual([call["key"] for call in calls], ["a/tt_0ua"])

    def test_a_missing_tool_stops_the_check(self):
        self.assert_fails("/nonexistent/ngspice: not found", status=2, ngspice="/nonexistent/ngspice")


class PointsFileTest(unittest.TestCase):
    def refused(self, edit, message, sizings=("a",)):
        with tempfile.TemporaryDirectory() as folder:
            path = points_file(folder, sizings)
            path.write_text(edit(path.read_text(), folder))
            status, output, calls = run_main(folder, path, {name: prediction({}) for name in sizings})
        self.assertEqual(status, 2, output)
        self.assertIn(message.replace("POINTS", "TMP/points.toml"), output.replace(folder, "TMP"))
        self.assertEqual(calls, [])

    def test_an_unknown_key_fails_naming_the_file_and_key(self):
        self.refused(lambda text, _: "limits = 0.2\n" + text, "POINTS: unknown key limits")
        self.refused(lambda text, _: text.replace('name = "a"', 'name = "a"\nfile = "a.toml"'),
                     "POINTS: unknown key sizing[0].file")

    def test_a_missing_design_file_fails_naming_the_file_and_key(self):
        self.refused(lambda text, folder: text.replace(f"{folder}/a.toml", f"{folder}/none.toml"),
                     "POINTS: sizing[0].design = 'TMP/none.toml' is not a file")

    def test_a_missing_key_or_a_bad_value_fails(self):
        self.refused(lambda text, _: text.replace("limit = 0.25", ""), "POINTS: the file has no limit")
        self.refused(lambda text, _: text.replace("limit = 0.25", "limit = -0.25"),
                     "POINTS: the file limit = -0.25 is not above 0")
        self.refused(lambda text, _: text.replace("idc = [0.0]", "idc = [0.0, 0.0]"),
                     "POINTS: idc[1] = 0.0 is listed twice")
        self.refused(lambda text, _: text + '[[miss]]\nsizing = "b"\ncorner = "tt"\nidc = 0\nreason = "x"\n',
                     "POINTS: miss[0].sizing = 'b' is not one of the sizings")
        self.refused(lambda text, _: text.replace("[[sizing]]", 'order = [{corner = "ff", idc = 0}]\n[[sizing]]'),
                     "POINTS: order[0].corner = 'ff' is not one of corners")

    def test_a_garbled_points_file_fails(self):
        self.refused(lambda text, _: text + "[[sizing]\n", "POINTS: ")

    def test_a_spec_without_a_thd_row_fails(self):
        self.refused(lambda text, folder: text.replace(f"{folder}/spec.toml", "specs/cs_stage.toml"),
                     "0 row rows have figure thd.thd_pct, not one")


class CommittedPointsTest(unittest.TestCase):
    def test_the_committed_points_read(self):
        with contextlib.chdir(ROOT):
            points = distortion.read_points("benches/distortion/points.toml")
            spec = distortion.read_spec(points["spec"])
        count = len(points["sizings"]) * len(points["corners"]) * len(points["idc"])
        self.assertGreaterEqual(count, 12)
        self.assertEqual(spec["row"], 1.0)

    def test_every_corner_the_sizer_accepts_at_is_compared(self):
        with contextlib.chdir(ROOT):
            points = distortion.read_points("benches/distortion/points.toml")
            limits = distortion.read_toml("signoff/tia.limits.toml")
        self.assertEqual(set(points["corners"]), {corner["name"] for corner in limits["corner"]})

    def test_each_design_names_its_generator(self):
        for path in sorted((ROOT / "benches" / "distortion").glob("point[0-9]*.toml")):
            first = path.read_text().splitlines()[0]
            self.assertRegex(first, r"^# Generated by ocaline-sizer size specs/tia3\.toml, ranking point \d+$")


class PlumbingTest(unittest.TestCase):
    def test_each_run_has_its_own_folder_one_thread_and_the_prediction_capacitances(self):
        with tempfile.TemporaryDirectory() as folder:
            points = points_file(folder, ["a", "b"], corners=("tt", "ss"), currents=(0.0, 5e-6))
            status, output, calls = run_main(folder, points, {"a": prediction({}), "b": prediction({})})
            self.assertEqual(status, 0, output)
            self.assertEqual(sorted(call["key"] for call in calls),
                             [f"{s}/{c}_{i}ua" for s in "ab" for c in ("ss", "tt") for i in (0, 5)])
            for call in calls:
                self.assertEqual(call["arguments"], ["-b", "thd.sp"])
                self.assertEqual(call["threads"], "1")
                self.assertEqual(call["init"], "set num_threads=1\n")
                idc = "5e-06" if call["key"].endswith("_5ua") else "0.0"
                self.assertEqual(call["params"], f".param idc={idc} csource=2e-13 cload=1e-13 cwire=1.5e-14\n")
                self.assertIn(f"* {call['key'][0]} tia3\n.subckt dut in out vdd vss", call["dut"])
                self.assertTrue(call["corner"].startswith(f"* {call['key'].split('/')[1].split('_')[0]}\n"))

            run = Path(folder) / "out" / "b" / "ss_5ua"
            self.assertEqual((run / "thd.sp").read_text(), (ROOT / "benches/size/thd.sp").read_text())
            self.assertEqual((run / "rf_temperature.spice").read_text(),
                             (ROOT / "benches/rf_temperature.spice").read_text())
            self.assertTrue((run / "thd.log").is_file())
            self.assertEqual(json.loads((Path(folder) / "out" / "b" / "prediction.json").read_text())["cell"], "tia3")
        self.assertIn("distortion: 8 runs in", output)
        self.assertIn("on 2 workers, 0 sizings or runs not checked", output)


if __name__ == "__main__":
    unittest.main()
