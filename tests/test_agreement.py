# Tests for checks/agreement.py and the decks of benches/size

import contextlib
import importlib.util
import io
import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
spec = importlib.util.spec_from_file_location("agreement", ROOT / "checks" / "agreement.py")
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)

BLOCKS = CASES / "agreement_blocks.toml"

# A stand-in sizer with the three subcommands that the check calls. Every block that it
# writes is a bare resistor, because the stand-in ngspice never reads it.
FAKE_SIZER = """
import sys
import tomllib
from pathlib import Path

arguments = sys.argv[1:]
if arguments[0] == "corners":
    print("tt\\nss\\nff\\nff_hot\\nss_low_rc")
elif arguments[0] == "models":
    print(f"* {arguments[1]}\\n.temp 27\\n.param vdd=1.2")
elif arguments[0] == "dut":
    with open(arguments[1], "rb") as handle:
        design = tomllib.load(handle)
    name = arguments[arguments.index("--block") + 1]
    if not any(block["name"] == name for kind in ("tia", "common_source") for block in design.get(kind, [])):
        print(f"{arguments[1]}: no [[tia]] or [[common_source]] is named {name}", file=sys.stderr)
        raise SystemExit(1)
    print(f".subckt {name} in out vdd vss\\nr1 in out 20k\\n.ends {name}")
    print(f".subckt dut in out vdd vss\\nxblock in out vdd vss {name}\\ncwire_in in vss {{cwire}}\\n.ends dut")
else:
    print(f"unknown command {arguments[0]}", file=sys.stderr)
    raise SystemExit(2)
"""

# A stand-in ngspice that prints the figures given for the corner of its run folder
# and records how it was called. The mode garbles or drops a figure, or fails the run.
FAKE_NGSPICE = """
import json
import os
import sys
from pathlib import Path

figures, mode, record = {figures!r}, {mode!r}, {record!r}
corner = Path("corner.spice").read_text().split()[1]
z, bw = figures.get(corner, figures["default"])
with open(record, "a") as handle:
    handle.write(json.dumps({{"folder": os.getcwd(), "arguments": sys.argv[1:],
                             "threads": os.environ.get("OMP_NUM_THREADS"),
                             "init": Path(".spiceinit").read_text()}}) + "\\n")
if mode == "failed":
    print(" meas ac f3db when vm(out)=1.4e+04 fall=1 failed!")
    print("Error: ac: |Z| does not fall 3 dB below its 1 MHz value by 10 GHz")
    raise SystemExit(1)
print(f"zt_1mhz = {{z}}")
if mode == "garbled":
    print("bw_3db = 2.0e+0x")
elif mode != "missing":
    print(f"bw_3db = {{bw}}")
print("peaking = 0.5")
print("idd = 310.2")
"""


def script(folder, name, body):
    path = Path(folder) / name
    path.write_text(f"#!{sys.executable}\n{body}\n")
    path.chmod(0o755)
    return path


def prediction_file(folder, name, cell, entries):
    path = Path(folder) / name
    path.write_text(json.dumps({"cell": cell, "design": str(BLOCKS), "source_capacitance": 2e-13, "load_capacitance": 1e-13,
                                "wiring_capacitance": 1.5e-14, "predictions": entries}))
    return path


def run_main(folder, files, corners=("tt",), figures=None, mode="ok", sizer=None, ngspice=None):
    """The check's status and output with the stand-ins, and what the stand-in ngspice recorded."""
    record = Path(folder) / "record.jsonl"
    figures = figures or {"default": (20.0, 200.0)}
    sizer = sizer or script(folder, "sizer", FAKE_SIZER)
    ngspice = ngspice or script(folder, "ngspice", FAKE_NGSPICE.format(figures=figures, mode=mode,
                                                                      record=str(record)))
    arguments = ["--sizer", str(sizer), "--ngspice", str(ngspice), "--out", str(Path(folder) / "out"),
                 "--jobs", "2", *(f"--corner={corner}" for corner in corners), *map(str, files)]
    output = io.StringIO()
    with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = agreement.main(arguments)
    calls = [json.loads(line) for line in record.read_text().splitlines()] if record.exists() else []
    return status, output.getvalue(), calls


def table_rows(output):
    return [line for line in output.splitlines() if line.endswith(("pass", "FAIL"))]


def bench_folder(folder, deck, dut):
    """A run folder for one deck of benches/size with a behavioural dut and no kit."""
    run = Path(folder) / "run"
    agreement.prepare_folder(run, deck, (ROOT / "benches" / "size" / deck).read_text())
    (run / "corner.spice").write_text(".temp 27\n.param vdd=1.2\n")
    shutil.copy(ROOT / "benches" / "rf_temperature.spice", run / "rf_temperature.spice")
    (run / "dut.spice").write_text(dut)
    (run / "params.spice").write_text(".param idc=0 csource=2e-13 cload=1e-13 cwire=0\n")
    return run


def entry(corner="tt", idc=0.0, z=20000.0, bandwidth=2e8):
    return {"corner": corner, "idc": idc, "z_1mhz": z, "bandwidth": bandwidth, "peaking_db": 0.5}


class LimitTest(unittest.TestCase):
    def test_an_error_just_past_20_percent_fails_in_both_signs(self):
        for figure in ("z", "bandwidth"):
            for error, expected in ((0.2001, 1), (-0.2001, 1), (0.1999, 0), (-0.1999, 0)):
                values = {"z": 20000.0, "bandwidth": 2e8}
                values[figure] *= 1 + error
                with tempfile.TemporaryDirectory() as folder:
                    path = prediction_file(folder, "limit.json", "agreement_tia", [entry(**values)])
                    status, output, _ = run_main(folder, [path])
                self.assertEqual(status, expected, output)
                self.assertEqual(len(table_rows(output)), 1, output)
                self.assertEqual(table_rows(output)[0].endswith("FAIL"), bool(expected), output)
                self.assertIn(f"{100 * error:+.3f} %", output)

    def test_the_5_percent_target_is_reported_and_gates_nothing(self):
        for error, line in ((0.0499, "every error is within the 5 % target"),
                            (-0.0501, "1 of 1 rows miss the 5 % target")):
            with tempfile.TemporaryDirectory() as folder:
                path = prediction_file(folder, "target.json", "agreement_tia", [entry(z=20000.0 * (1 + error))])
                status, output, _ = run_main(folder, [path])
            self.assertEqual(status, 0, output)
            self.assertEqual(output.splitlines()[-1], line)


class LargestTest(unittest.TestCase):
    ROWS = [{"z_error": 0.03, "bw_error": -0.12}, {"z_error": -0.04, "bw_error": 0.11}]

    def test_the_largest_error_is_found_in_both_orders(self):
        self.assertEqual(agreement.largest(self.ROWS, "z"), 1)
        self.assertEqual(agreement.largest(self.ROWS[::-1], "z"), 0)
        self.assertEqual(agreement.largest(self.ROWS, "bw"), 0)
        self.assertEqual(agreement.largest(self.ROWS[::-1], "bw"), 1)
        self.assertIsNone(agreement.largest([], "z"))

    def test_the_summary_names_the_corner_of_the_largest_error(self):
        # tt reads +5 % in Z and ss -10 %, and the bandwidth the other way round
        figures = {"tt": (20.0, 200.0), "ss": (20.0, 200.0), "default": (1.0, 1.0)}
        entries = [entry("tt", z=21000.0, bandwidth=1.8e8), entry("ss", z=18000.0, bandwidth=2.1e8)]
        for corners in (("tt", "ss"), ("ss", "tt")):
            with tempfile.TemporaryDirectory() as folder:
                path = prediction_file(folder, "largest.json", "agreement_tia", entries)
                status, output, _ = run_main(folder, [path], corners=corners, figures=figures)
            self.assertEqual(status, 0, output)
            self.assertEqual([row.split()[1] for row in table_rows(output)], list(corners))
            self.assertRegex(output, r"largest Z at 1 MHz error: -10\.000 % at agreement_tia \(.*\) at ss, 0 uA")
            self.assertRegex(output, r"largest bandwidth error: -10\.000 % at agreement_tia \(.*\) at tt, 0 uA")


class InputTest(unittest.TestCase):
    def assert_fails(self, files, message, corners=("tt",), status=1, **options):
        with tempfile.TemporaryDirectory() as folder:
            found, output, calls = run_main(folder, files, corners=corners, **options)
        self.assertEqual(found, status, output)
        self.assertIn(message, output)
        return output, calls

    def test_a_missing_key_fails_naming_the_file_and_the_key(self):
        path = CASES / "agreement_no_bandwidth.json"
        self.assert_fails([path], f"{path}: predictions[1] has no bandwidth")

    def test_garbled_json_fails(self):
        path = CASES / "agreement_garbled.json"
        self.assert_fails([path], f"{path}: the JSON does not parse")

    def test_a_missing_file_fails_and_the_others_run(self):
        missing = CASES / "agreement_none.json"
        output, calls = self.assert_fails([missing, CASES / "agreement_stage_cs.json"], f"{missing}: No such file")
        self.assertEqual(len(table_rows(output)), 1, output)
        self.assertEqual(len(calls), 1)

    def test_a_corner_outside_the_corner_set_fails(self):
        path = CASES / "agreement_unknown_corner.json"
        self.assert_fails([path], f"{path}: predictions[1] corner = 'tt_hot' is not in the corner set")

    def test_a_listed_corner_without_predictions_fails(self):
        path = CASES / "agreement_tia.json"
        self.assert_fails([path], f"{path}: predictions has no entry at ff", corners=("tt", "ff"))

    def test_a_listed_corner_that_the_sizer_does_not_know_stops_the_check(self):
        self.assert_fails([CASES / "agreement_tia.json"], "signoff/tia_crossings.toml has no corner hot",
                          corners=("tt", "hot"), status=2)

    def test_a_block_missing_from_the_design_fails(self):
        self.assert_fails([CASES / "agreement_missing_block.json"],
                          "tests/cases/agreement_blocks.toml: no [[tia]] or [[common_source]] is named agreement_chain")

    def test_a_prediction_file_without_a_capacitance_fails(self):
        self.assert_fails([CASES / "agreement_no_wiring.json"], "agreement_no_wiring.json: the file has no wiring_capacitance")

    def test_a_figure_that_does_not_parse_fails_naming_the_run_folder(self):
        self.assert_fails([CASES / "agreement_tia.json"], "tt_0ua/ac.sp: bw_3db = 2.0e+0x is not a number",
                          mode="garbled")

    def test_a_run_that_printed_no_figure_fails(self):
        self.assert_fails([CASES / "agreement_tia.json"], "tt_10ua/ac.sp: ngspice printed no bw_3db", mode="missing")

    def test_a_run_whose_measure_failed_fails(self):
        output, _ = self.assert_fails([CASES / "agreement_tia.json"], "tt_0ua/ac.sp: ngspice exited with 1",
                                      mode="failed")
        self.assertEqual(table_rows(output), [])


class PlumbingTest(unittest.TestCase):
    def test_each_run_has_its_own_folder_and_one_thread(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output, calls = run_main(folder, [CASES / "agreement_tia.json", CASES / "agreement_stage_cs.json"],
                                             corners=("tt", "ss"))
            self.assertEqual(status, 0, output)
            out = Path(folder) / "out"
            folders = sorted(Path(call["folder"]).relative_to(out).as_posix() for call in calls)
            # ff_hot is predicted but not listed, so it does not run
            self.assertEqual(folders, ["agreement_stage_cs/ss_10ua", "agreement_stage_cs/tt_0ua",
                                       "agreement_tia/ss_5ua", "agreement_tia/tt_0ua", "agreement_tia/tt_10ua"])
            for call in calls:
                self.assertEqual(call["arguments"], ["-b", "ac.sp"])
                self.assertEqual(call["threads"], "1")
                self.assertEqual(call["init"], "set num_threads=1\n")

            run = out / "agreement_tia" / "ss_5ua"
            self.assertEqual((run / "ac.sp").read_text(), (ROOT / "benches/size/ac.sp").read_text())
            self.assertEqual((run / "rf_temperature.spice").read_text(),
                             (ROOT / "benches/rf_temperature.spice").read_text())
            self.assertEqual((run / "params.spice").read_text(),
                             ".param idc=5e-06 csource=2e-13 cload=1e-13 cwire=1.5e-14\n")
            self.assertTrue((run / "corner.spice").read_text().startswith("* ss\n"))
            tia = (run / "dut.spice").read_text()
            stage = (out / "agreement_stage_cs" / "tt_0ua" / "dut.spice").read_text()
        # the bench device is the sizer's own, written as it prints it
        self.assertIn(".subckt agreement_tia in out vdd vss\nr1 in out 20k\n", tia)
        self.assertIn(".subckt dut in out vdd vss\nxblock in out vdd vss agreement_tia\ncwire_in in vss {cwire}\n", tia)
        self.assertIn("xblock in out vdd vss agreement_stage_cs\n", stage)
        self.assertEqual(len(table_rows(output)), 5)

    def test_figures_are_compared_in_si_units(self):
        rows = [agreement.row({"file": "a.json", "cell": "c", "corner": "tt", "idc": 0.0,
                               "z_1mhz": 21000.0, "bandwidth": 1.5e8}, {"z": 20000.0, "bw": 2e8})]
        self.assertAlmostEqual(rows[0]["z_error"], 0.05)
        self.assertAlmostEqual(rows[0]["bw_error"], -0.25)


class BenchTest(unittest.TestCase):
    """The decks of benches/size in ngspice, each on a behavioural dut."""

    def test_the_thd_of_a_known_waveform(self):
        with tempfile.TemporaryDirectory() as folder:
            run = bench_folder(folder, "thd.sp", (CASES / "thd_known.sp").read_text())
            found = agreement.run_ngspice("ngspice", run, "thd.sp", ["thd_pct"])
        self.assertAlmostEqual(found["thd_pct"], 1.118, delta=0.01)

    def test_a_response_that_never_falls_fails_the_ac_run(self):
        dut = ".subckt dut in out vdd vss\nrin in vss 1\nrout out in 1\n.ends dut\n"
        with tempfile.TemporaryDirectory() as folder:
            run = bench_folder(folder, "ac.sp", dut)
            with self.assertRaises(agreement.CheckError) as caught:
                agreement.run_ngspice("ngspice", run, "ac.sp", list(agreement.FIGURES))
            self.assertNotIn("bw_3db =", (run / "ac.log").read_text())
        self.assertIn("ac.sp: ngspice exited with 1", str(caught.exception))


class NgspiceTest(unittest.TestCase):
    def test_a_common_source_stage_agrees_with_its_first_run(self):
        design = CASES / "agreement_cs.toml"
        with tempfile.TemporaryDirectory() as folder:
            probe = subprocess.run([str(SIZER), "netlist", str(design), "--out", folder],
                                   capture_output=True, text=True, cwd=ROOT)
        if probe.returncode != 0 and "common_source" in probe.stderr:
            reason = f"the netlister cannot write common_source blocks yet: {probe.stderr.strip()}"
            print(f"\n{self.id()}: skipped, {reason}", file=sys.stderr)
            self.skipTest(reason)
        self.assertEqual(probe.returncode, 0, probe.stderr)

        with tempfile.TemporaryDirectory() as folder:
            status, output, _ = run_main(folder, [CASES / "agreement_cs.json"], corners=("tt", "ss", "ff"),
                                         sizer=SIZER, ngspice=shutil.which("ngspice") or "ngspice")
        self.assertEqual(status, 0, output)
        self.assertEqual(len(table_rows(output)), 6, output)
        self.assertTrue(all(row.endswith("pass") for row in table_rows(output)), output)
        self.assertEqual(output.splitlines()[-1], "every error is within the 5 % target", output)


if __name__ == "__main__":
    unittest.main()
