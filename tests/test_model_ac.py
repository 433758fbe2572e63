# Tests for checks/model_ac.py

import importlib.util
import io
import math
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("model_ac", ROOT / "checks" / "model_ac.py")
model_ac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_ac)

BOLTZMANN = 1.380649e-23
STAGE_FILE = CASES / "model_ac_stage.toml"
ONE_STAGE_FILE = CASES / "model_ac_one_stage.toml"

# A stand-in sizer that answers for a file of one [stage] in closed form. It scales
# every --at magnitude and can leave out one key of the stage.
FAKE_SIZER = """
import cmath
import json
import math
import sys
import tomllib

scale, dropped = {scale}, {dropped!r}
arguments = sys.argv[1:]
if "--help" in arguments:
    print("Usage: ocaline-sizer model [OPTIONS] <FILE>\\n      --json\\n{at_option}")
    raise SystemExit(0)
path = arguments[1]
stage = tomllib.load(open(path, "rb"))["stage"]
gm, r_d, r_f, c_d, c_l = (stage[key] for key in ("gm", "r_d", "r_f", "c_d", "c_l"))


def z(frequency):
    s = 2j * math.pi * frequency
    determinant = (s * c_d + 1 / r_f) * (1 / r_f + 1 / r_d + s * c_l) + (gm - 1 / r_f) / r_f
    return -(gm - 1 / r_f) / determinant


z_dc = z(0.0).real
corner = abs(z_dc) / math.sqrt(2)
grid = [10 ** (3 + k / 2000) for k in range(20001)]
below = next(k for k, f in enumerate(grid) if abs(z(f)) < corner)
low, high = grid[below - 1], grid[below]
for _ in range(100):
    middle = math.sqrt(low * high)
    low, high = (middle, high) if abs(z(middle)) > corner else (low, middle)
top = max(range(len(grid)), key=lambda k: abs(z(grid[k])))
left, right = grid[top - 1], grid[top + 1]
for _ in range(200):
    one, two = left * (right / left) ** (1 / 3), left * (right / left) ** (2 / 3)
    left, right = (one, right) if abs(z(one)) < abs(z(two)) else (left, two)
peak = math.sqrt(left * right)
section = {{"z0": abs(z_dc), "z_dc": z_dc, "bandwidth": math.sqrt(low * high), "peak_frequency": peak,
            "peaking_db": 20 * math.log10(abs(z(peak)) / abs(z_dc))}}
at = [float(arguments[k + 1]) for k, argument in enumerate(arguments) if argument == "--at"]
section["response"] = [{{"frequency": f, "magnitude": scale * abs(z(f)), "phase_deg": math.degrees(cmath.phase(z(f)))}}
                       for f in at]
section.pop(dropped, None)
print(json.dumps({{"file": path, "stage": section}}))
"""


def script(folder, name, body):
    path = Path(folder) / name
    path.write_text(f"#!{sys.executable}\n{body}\n")
    path.chmod(0o755)
    return path


def run_main(folder, files, scale=1.0, dropped=None, at_option="      --at <AT>", ngspice="ngspice"):
    sizer = script(folder, "sizer", FAKE_SIZER.format(scale=scale, dropped=dropped, at_option=at_option))
    arguments = ["--sizer", str(sizer), "--ngspice", str(ngspice), "--out", str(Path(folder) / "out"),
                 *map(str, files)]
    with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()) as err:
        status = model_ac.main(arguments)
    return status, out.getvalue() + err.getvalue()


def simulate(deck, names):
    """ngspice's figures of one deck, run in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        model_ac.prepare_folder(Path(folder) / "run", "test.sp", deck)
        return model_ac.run_ngspice("ngspice", Path(folder) / "run", "test.sp", names)


def row(error, limit, figure="|z|"):
    return model_ac.comparison("a.toml", "stage", figure, 1e6, 1000 * (1 + error), 1000.0, limit)


class JudgeTest(unittest.TestCase):
    def test_just_past_each_limit_fails_and_just_inside_passes(self):
        for limit in (model_ac.MAGNITUDE_LIMIT, model_ac.NOISE_LIMIT):
            for sign in (1, -1):
                self.assertTrue(model_ac.beyond(row(sign * (limit + 1e-6), limit)), limit)
                self.assertFalse(model_ac.beyond(row(sign * (limit - 1e-6), limit)), limit)
        self.assertEqual((model_ac.MAGNITUDE_LIMIT, model_ac.NOISE_LIMIT), (0.001, 0.01))

    def test_the_worst_is_found_in_either_order(self):
        small, large = row(0.0002, 0.001), row(-0.0007, 0.001)
        self.assertEqual(model_ac.worst([small, large]), 1)
        self.assertEqual(model_ac.worst([large, small]), 0)
        self.assertEqual(model_ac.worst([small, large, row(0.0001, 0.001)]), 1)
        self.assertIsNone(model_ac.worst([]))

    def test_the_worst_is_taken_against_each_limit(self):
        noise, magnitude = row(0.005, 0.01, "noise"), row(0.0008, 0.001)
        self.assertEqual(model_ac.worst([noise, magnitude]), 1)
        self.assertEqual(model_ac.worst([magnitude, noise]), 0)
        self.assertIn("worst: |z| of a.toml [stage] at 1e+06 Hz, +0.0800 %", model_ac.worst_line([noise, magnitude]))

    def test_a_signed_figure_of_the_wrong_sign_fails(self):
        flipped = model_ac.comparison("a.toml", "stage", "z_dc", 1.0, -1000.0, 1000.0, 0.001)
        self.assertAlmostEqual(flipped["error"], -2.0)
        self.assertTrue(model_ac.beyond(flipped))

    def test_a_zero_from_ngspice_fails(self):
        with self.assertRaises(model_ac.CheckError):
            model_ac.relative_error(1.0, 0.0)
        with self.assertRaises(model_ac.CheckError) as caught:
            model_ac.comparison("a.toml", "chain", "noise", "1000 to 1e+06", 1e-8, 0.0, 0.01)
        self.assertIn("a.toml: ngspice gave 0 for noise of [chain]", str(caught.exception))


class ParseTest(unittest.TestCase):
    OUTPUT = ("No. of Data Rows : 3\nz_dc                =  -9.047619e+02\n"
              "z_spot              =  9.047619e+02\ninoise_head = 1.190431e-08\n")
    NAMES = ["z_dc", "z_spot", "inoise_head"]

    def test_printed_figures_are_read_by_name(self):
        found = model_ac.parse_output(self.OUTPUT, self.NAMES, "run/model.sp")
        self.assertEqual(found, {"z_dc": -904.7619, "z_spot": 904.7619, "inoise_head": 1.190431e-08})

    def test_garbled_output_fails_naming_the_deck_and_the_figure(self):
        for text, name in ((self.OUTPUT.replace("=  9.047619e+02", "=  9.04x"), "z_spot"),
                           (self.OUTPUT.replace("-9.047619e+02", "nan"), "z_dc"),
                           (self.OUTPUT.replace("inoise_head = 1.190431e-08", "Warning: garbled"), "inoise_head"),
                           (self.OUTPUT + "z_dc = 1.0\n", "z_dc"),
                           ("", "z_dc")):
            with self.assertRaises(model_ac.CheckError, msg=text) as caught:
                model_ac.parse_output(text, self.NAMES, "run/model.sp")
            self.assertIn("run/model.sp", str(caught.exception))
            self.assertIn(name, str(caught.exception))

    def test_a_failed_measure_fails_naming_it(self):
        text = self.OUTPUT.replace("z_spot              =  9.047619e+02",
                                   " meas ac z_spot find vm(out) at=1e6 failed!")
        with self.assertRaises(model_ac.CheckError) as caught:
            model_ac.parse_output(text, self.NAMES, "run/model.sp")
        self.assertEqual(str(caught.exception), "run/model.sp: the measure z_spot failed")

    def test_a_measure_that_fails_in_ngspice_fails(self):
        deck = model_ac.stage_deck("Failed measure", model_ac.read_parameters(STAGE_FILE)["stage"],
                                   [("z_dc", "vr(out)", 1.0)]).replace("at=1.0", "at=5.0")
        with self.assertRaises(model_ac.CheckError) as caught:
            simulate(deck, ["z_dc"])
        self.assertIn("test.sp: the measure z_dc failed", str(caught.exception))

    def test_an_ngspice_error_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            ngspice = script(folder, "ngspice", 'import sys\nprint("z_dc = 1.0")\n'
                                                'print("Error on line 4: unknown parameter", file=sys.stderr)')
            run = Path(folder) / "run"
            model_ac.prepare_folder(run, "test.sp", "Error line\n.end\n")
            with self.assertRaises(model_ac.CheckError) as caught:
                model_ac.run_ngspice(str(ngspice), run, "test.sp", ["z_dc"])
            self.assertIn("test.sp: Error on line 4", str(caught.exception))
            with self.assertRaises(model_ac.CheckError) as caught:
                model_ac.run_ngspice(str(ngspice), run, "test.sp", ["z_dc", "z_spot"])
            self.assertIn("printed no z_spot (Error on line 4", str(caught.exception))


class ModelTest(unittest.TestCase):
    SOURCE = "ocaline-sizer model tests/cases/model_ac_stage.toml"
    DATA = {"stage": {"z0": 904.76, "z_dc": -904.76, "bandwidth": 1.04e10, "peak_frequency": 6.46e9,
                      "peaking_db": 4.17, "response": [{"frequency": 1e6, "magnitude": 904.77, "phase_deg": 180.0}]},
            "chain": {"z0": 2e4, "noise": {"total": 1.2e-8}}}

    def test_a_missing_key_fails_naming_the_file_and_the_key(self):
        for data in ({"chain": {"noise": {}}}, {"chain": {"z0": 2e4}}, {}):
            with self.assertRaises(model_ac.CheckError) as caught:
                model_ac.field(data, "chain.noise.total", self.SOURCE)
            self.assertEqual(str(caught.exception), f"{self.SOURCE}: no chain.noise.total")

    def test_a_figure_that_is_not_a_number_fails(self):
        for value in ("1.0", None, True, math.nan, [1.0]):
            data = {"stage": {"z0": value}}
            with self.assertRaises(model_ac.CheckError, msg=value) as caught:
                model_ac.field(data, "stage.z0", self.SOURCE)
            self.assertIn("stage.z0", str(caught.exception))

    def test_the_response_is_found_by_frequency(self):
        self.assertEqual(model_ac.response_at(self.DATA, "stage", 1e6, self.SOURCE), 904.77)
        with self.assertRaises(model_ac.CheckError) as caught:
            model_ac.response_at(self.DATA, "stage", 2e6, self.SOURCE)
        self.assertIn("stage.response", str(caught.exception))
        with self.assertRaises(model_ac.CheckError) as caught:
            model_ac.response_at(self.DATA, "chain", 1e6, self.SOURCE)
        self.assertIn("no chain.response", str(caught.exception))

    def test_the_peak_is_measured_only_when_the_section_peaks(self):
        self.assertEqual(model_ac.corners(self.DATA, "stage", self.SOURCE), (1.04e10, 6.46e9))
        flat = {"stage": dict(self.DATA["stage"], peaking_db=0.0, peak_frequency=0.0)}
        self.assertEqual(model_ac.corners(flat, "stage", self.SOURCE), (1.04e10, None))
        lost = {"stage": dict(self.DATA["stage"], peak_frequency=0.0)}
        with self.assertRaises(model_ac.CheckError):
            model_ac.corners(lost, "stage", self.SOURCE)

    def test_a_peak_that_the_model_underestimates_fails(self):
        peak = 1500.0
        model = {"stage": {"z0": 1000.0, "z_dc": -1000.0, "bandwidth": 2e9, "peak_frequency": 1e9,
                           "peaking_db": 20 * math.log10(peak / 1000.0),
                           "response": [{"frequency": f, "magnitude": m, "phase_deg": 0.0}
                                        for f, m in ((1e6, 1000.0), (2e9, 1000.0 / math.sqrt(2)), (1e9, peak))]}}
        for found, fails in ((peak * 1.0011, True), (peak * 1.0009, False)):
            simulated = {"z_dc": -1000.0, "z_spot": 1000.0, "z_bandwidth": 1000.0 / math.sqrt(2), "z_peak": peak,
                         "z_max": found}
            rows = model_ac.section_rows("x.toml", "stage", {}, model, simulated, self.SOURCE)
            greatest = [row for row in rows if row["figure"] == "max |z|"]
            self.assertEqual(len(greatest), 1)
            self.assertEqual(model_ac.beyond(greatest[0]), fails, found)
            self.assertEqual([model_ac.beyond(row) for row in rows if row is not greatest[0]], [False] * 6)

    def test_garbled_json_fails(self):
        for text in ("", "{", "[1, 2]"):
            with self.assertRaises(model_ac.CheckError, msg=text) as caught:
                model_ac.parse_model(text, self.SOURCE)
            self.assertIn(self.SOURCE, str(caught.exception))


class ParameterTest(unittest.TestCase):
    def test_a_missing_file_fails_naming_it(self):
        path = CASES / "model_ac_none.toml"
        with self.assertRaises(model_ac.CheckError) as caught:
            model_ac.read_parameters(path)
        self.assertIn(f"{path}: No such file", str(caught.exception))

    def test_a_missing_parameter_fails_naming_the_file_and_the_key(self):
        path = CASES / "model_ac_no_gds.toml"
        with self.assertRaises(model_ac.CheckError) as caught:
            model_ac.read_parameters(path)
        self.assertEqual(str(caught.exception), f"{path}: [[chain.stage]] 2 has no gds")

    def test_a_stage_that_is_not_a_table_fails(self):
        table = {"r_f": 20e3, "c_f": 0.0, "c_in": 300e-15, "c_load": 0.0, "temperature": 27.0,
                 "band": [1e3, 1e6], "stage": [1.0]}
        with self.assertRaises(model_ac.CheckError) as caught:
            model_ac.read_chain(table, "case.toml")
        self.assertEqual(str(caught.exception), "case.toml: [[chain.stage]] 1 is not a table")

    def test_the_miller_capacitance_defaults_to_zero(self):
        chain = model_ac.read_parameters(ONE_STAGE_FILE)["chain"]
        self.assertEqual(chain["stages"][0]["c_miller"], 0.0)
        self.assertEqual(chain["band"], [1e3, 1e6])
        self.assertNotIn("stage", model_ac.read_parameters(ONE_STAGE_FILE))


class DeckTest(unittest.TestCase):
    CHAIN = {"r_f": 21.5e3, "c_f": 25e-15, "c_in": 300e-15, "c_load": 0.0, "temperature": 85.0,
             "band": [1e3, 150e6],
             "stages": [{"gm": 3.2e-3, "gds": 1.25e-3, "c_out": 60e-15, "c_miller": 6e-15, "noise": 4e-3},
                        {"gm": 3e-3, "gds": 1e-3, "c_out": 55e-15, "c_miller": 0.0, "noise": 0.0},
                        {"gm": 3.1e-3, "gds": 1e-3, "c_out": 45e-15, "c_miller": 5e-15, "noise": 4e-3}]}

    def test_each_stage_drives_the_next_node_through_a_noiseless_load(self):
        lines = model_ac.chain_deck("Chain", self.CHAIN, [("z_dc", "vr(out)", 1.0)]).splitlines()
        self.assertEqual(lines[0], "Chain")
        for line in ("g1 n1 0 in 0 0.0032", "g2 n2 0 n1 0 0.003", "g3 out 0 n2 0 0.0031",
                     "rds1 n1 0 800.0 noisy=0", "rds3 out 0 1000.0 noisy=0", "cm1 in n1 6e-15",
                     "cf in out 2.5e-14", "rf in out 21500.0", ".options temp=85.0 tnom=85.0",
                     "vn1 noise1 0 dc 0", "rn1 noise1 0 250.0", "fn3 out 0 vn3 1"):
            self.assertIn(line, lines)
        self.assertFalse([line for line in lines if line.startswith(("cm2", "vn2", "rn2", "fn2", "cload"))])

    def test_a_zero_feedback_capacitance_is_left_out(self):
        text = model_ac.chain_deck("Chain", dict(self.CHAIN, c_f=0.0, c_load=1e-13), [])
        self.assertNotIn("\ncf ", text)
        self.assertIn("\ncload out 0 1e-13\n", text)

    def test_the_band_is_integrated_to_its_end(self):
        middle = model_ac.head_stop(1e3, 150e6)
        self.assertAlmostEqual(middle / (1e3 * 10 ** 5.17), 1.0, places=12)
        lines = model_ac.noise_lines(1e3, 150e6)
        self.assertIn(f"noise v(out) iin dec 100 1000.0 {middle!r}", lines)
        self.assertIn(f"noise v(out) iin lin 11 {middle!r} 150000000.0", lines)
        self.assertEqual(model_ac.noise_names(1e3, 150e6), ["inoise_head", "inoise_tail"])
        self.assertEqual(model_ac.noise_names(1e3, 1.001e3), ["inoise_tail"])

    def test_the_stage_inverts(self):
        # gm R_D = 10 with a feedback resistor large enough to leave the gain alone
        stage = {"gm": 10e-3, "r_d": 1e3, "r_f": 1e9, "c_d": 1e-15, "c_l": 1e-15}
        deck = model_ac.stage_deck("Stage sign", stage, [("v_in", "vr(in)", 1.0), ("v_out", "vr(out)", 1.0)])
        found = simulate(deck, ["v_in", "v_out"])
        self.assertAlmostEqual(found["v_out"] / found["v_in"], -10.0, delta=1e-3)

    def test_the_chain_stage_inverts(self):
        chain = model_ac.read_parameters(ONE_STAGE_FILE)["chain"]
        chain["r_f"] = 1e9
        deck = model_ac.chain_deck("Chain sign", chain, [("v_in", "vr(in)", 1.0), ("v_out", "vr(out)", 1.0)],
                                   noise=False)
        found = simulate(deck, ["v_in", "v_out"])
        self.assertAlmostEqual(found["v_out"] / found["v_in"], -10.0, delta=1e-3)

    def test_the_noise_sources_and_temperature(self):
        # Every density is flat in the band, and input-referred it is 4 k T (1/R_F)
        # (gm / (gm - 1/R_F))^2 from R_F and 4 k T noise (1/R_F / (gm - 1/R_F))^2 from the stage.
        chain = model_ac.read_parameters(ONE_STAGE_FILE)["chain"]
        stage = chain["stages"][0]
        conductance = 1 / chain["r_f"]
        density = 4 * BOLTZMANN * (chain["temperature"] + 273.15) * (
            conductance * (stage["gm"] / (stage["gm"] - conductance)) ** 2
            + stage["noise"] * (conductance / (stage["gm"] - conductance)) ** 2)
        low, high = chain["band"]
        names = model_ac.noise_names(low, high)
        found = simulate(model_ac.chain_deck("Chain noise", chain, []), names)
        total = math.sqrt(sum(found[name] ** 2 for name in names))
        self.assertAlmostEqual(total / math.sqrt(density * (high - low)), 1.0, delta=1e-4)


class MainTest(unittest.TestCase):
    def test_a_model_that_matches_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = run_main(folder, [STAGE_FILE])
        self.assertEqual(status, 0, output)
        rows = [line for line in output.splitlines() if line.startswith(str(STAGE_FILE))]
        self.assertEqual([line.split()[2] for line in rows], ["z_dc", "|z|", "|z|", "bandwidth", "|z|", "peaking", "max"])
        self.assertTrue(all(line.endswith("pass") for line in rows), output)
        self.assertIn("worst: ", output)

    def test_a_response_just_past_its_limit_fails(self):
        for scale, expected in ((1.0009, 0), (1.0011, 1)):
            with tempfile.TemporaryDirectory() as folder:
                status, output = run_main(folder, [STAGE_FILE], scale=scale)
            self.assertEqual(status, expected, output)
            failing = [line for line in output.splitlines() if line.endswith("FAIL")]
            self.assertEqual(len(failing), 3 if expected else 0, output)
            self.assertTrue(all(line.split()[2] == "|z|" for line in failing), output)

    def test_a_missing_key_fails_naming_the_file_and_the_key(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = run_main(folder, [STAGE_FILE], dropped="peaking_db")
        self.assertEqual(status, 1, output)
        self.assertIn(f"ocaline-sizer model {STAGE_FILE}: no stage.peaking_db", output)

    def test_a_missing_parameter_file_fails_and_the_others_run(self):
        missing = CASES / "model_ac_none.toml"
        with tempfile.TemporaryDirectory() as folder:
            status, output = run_main(folder, [missing, STAGE_FILE])
        self.assertEqual(status, 1, output)
        self.assertIn(f"{missing}: No such file", output)
        self.assertIn("1 sections or files not checked", output)
        self.assertIn(f"{STAGE_FILE} stage", output.replace("  ", " "))

    def test_garbled_ngspice_output_fails_naming_the_deck_and_the_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            ngspice = script(folder, "ngspice", 'print("z_dc = -9.0e+02\\nz_spot = 9.0e+0x")')
            status, output = run_main(folder, [STAGE_FILE], ngspice=ngspice)
        self.assertEqual(status, 1, output)
        self.assertIn("model_ac_stage_stage/model.sp: z_spot = 9.0e+0x is not a number", output)

    def test_a_missing_tool_or_option_stops_the_check(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = run_main(folder, [STAGE_FILE], at_option="")
            self.assertEqual(status, 2, output)
            self.assertIn("has no --at option", output)
            status, output = run_main(folder, [STAGE_FILE], ngspice=Path(folder) / "no_ngspice")
            self.assertEqual(status, 2, output)
            self.assertIn("no_ngspice: not found", output)


if __name__ == "__main__":
    unittest.main()
