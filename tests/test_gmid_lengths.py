# Tests for checks/gmid_lengths.py

import importlib.util
import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gmid_lengths", ROOT / "checks" / "gmid_lengths.py")
lengths = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lengths)

FINGERS = {"nfet_01v8_lvt": "w=2 ad=0.280000 as=0.280000 pd=2.280000 ps=2.280000",
           "pfet_01v8_lvt": "w=4 ad=0.560000 as=0.560000 pd=4.280000 ps=4.280000",
           "nfet_03v3_nvt": "w=2 ad=0.280000 as=0.280000 pd=2.280000 ps=2.280000"}
TABLED = {"nfet_01v8_lvt": (350, 365), "pfet_01v8_lvt": (350, 360), "nfet_03v3_nvt": (500, 510)}

# stand-in operating point of every instance, in SI units
OPERATING = {"gm": 1e-5, "cgg": 1e-15, "cgd": -1e-16, "cdd": 1e-16, "cgso": 1e-16, "cgdo": 1e-16, "cgbo": 1e-16,
             "capbd": 1e-16}


def devices_spice():
    lines = ["* one finger of each tabled device at each tabled length, um"]
    for device, tabled in TABLED.items():
        lines += [f"x{device}_{k} {device}_d {device}_g 0 0 sky130_fd_pr__{device} l={l / 1000:g} {FINGERS[device]}"
                  for k, l in enumerate(tabled, start=1)]
    return "\n".join(lines) + "\n"


def raw_bytes(vectors):
    """A binary ngspice raw file of the named vectors, all of one length."""
    names = list(vectors)
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def sweep_vectors(tag, drain):
    """Every vector the deck saves for one supply at one drain bias."""
    devices = next(s[1] for s in lengths.SUPPLIES if s[0] == tag)
    gates = np.array(lengths.gate_values(devices[0]))
    vectors = {"v(v-sweep)": gates}
    for device in devices:
        sign = -1 if device.startswith("p") else 1
        vectors[f"v({device}_g)"] = sign * gates
        vectors[f"v({device}_d)"] = np.full(len(gates), sign * drain)
        width = lengths.finger_width(FINGERS[device]) * 1e-6
        for k, length in enumerate(lengths.check_lengths(TABLED[device]), start=1):
            instance = f"@m.x{device}_{k}.msky130_fd_pr__{device}"
            vectors[f"i({instance}[id])"] = sign * 1e-6 * (1 + gates)
            for name, value in OPERATING.items():
                vectors[f"{instance}[{name}]"] = np.full(len(gates), value)
            vectors[f"v({instance}[l])"] = np.full(len(gates), length * 1e-9)
            vectors[f"v({instance}[w])"] = np.full(len(gates), width)
    return vectors


FAKE_SIZER = """
import sys
import numpy as np
device, scale = sys.argv[2], {scale}
width = {{"nfet_01v8_lvt": 2, "pfet_01v8_lvt": 4, "nfet_03v3_nvt": 2}}[device]
rows = np.loadtxt(sys.argv[sys.argv.index("--points") + 1], ndmin=2)
print("l_um,vgs_v,vds_v,id_w_a_per_um,gm_id_per_v,gds_id_per_v,gmbs_id_per_v,vdseff_v,"
      "cgg_f_per_um,cgd_f_per_um,cdd_f_per_um,gamma")
for l, vgs, vds in rows:
    current = 1e-6 * (1 + vgs)
    figures = [current / width, 1e-5 / current, 1, 1, 0.1, 1.3e-15 / width, 2e-16 / width, 3e-16 / width, 1]
    print(",".join(f"{{v:.12g}}" for v in [l, vgs, vds, figures[0] * scale] + figures[1:]))
"""


class Folder:
    """A table folder at tt, a stand-in ngspice that runs the given script and a
    stand-in sizer that answers the stand-in operating points, scaled."""

    def __init__(self, root, ngspice="", scale=1.0, run_folder=True):
        self.root = Path(root)
        self.tables = self.root / "tables"
        self.tables.mkdir()
        for device in TABLED:
            (self.tables / f"{device}_tt.csv").write_text("# table\n")
        if run_folder:
            run = self.tables / "run" / "tt"
            run.mkdir(parents=True)
            (run / "corner.spice").write_text("* tt\n.temp 27\n")
            (run / ".spiceinit").write_text("set num_threads=1\n")
            (run / "devices.spice").write_text(devices_spice())
        self.ngspice = self.script("ngspice", ngspice)
        self.sizer = self.script("sizer", FAKE_SIZER.format(scale=scale))

    def script(self, name, body):
        path = self.root / name
        path.write_text(f"#!{sys.executable}\n{body}\n")
        path.chmod(0o755)
        return path

    def write_sweeps(self, folder):
        for tag, _, _, _, _, drains in lengths.SUPPLIES:
            for index, drain in enumerate(drains, start=1):
                (Path(folder) / lengths.sweep_file(tag, index)).write_bytes(raw_bytes(sweep_vectors(tag, drain)))

    def main(self):
        arguments = ["--corner", "tt", "--tables", str(self.tables), "--out", str(self.root / "out"),
                     "--ngspice", str(self.ngspice), "--sizer", str(self.sizer)]
        with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()) as err:
            status = lengths.main(arguments)
        return status, out.getvalue() + err.getvalue()


# a stand-in ngspice that copies stock raw files into its run folder
COPY_STOCK = """
import shutil
from pathlib import Path
for raw in Path("{stock}").glob("*.raw"):
    shutil.copy(raw, raw.name)
print("No. of Data Rows : 51")
"""


class LengthTest(unittest.TestCase):
    def test_tabled_lengths_are_skipped(self):
        self.assertEqual(lengths.check_lengths([350, 370, 395]), [355, 360, 365, 375, 380, 385, 390])

    def test_a_5_nm_gap_holds_no_length(self):
        self.assertEqual(lengths.check_lengths([495, 500, 515]), [505, 510])
        self.assertEqual(lengths.check_lengths([995, 1000]), [])

    def test_the_domain_ends_at_the_tabled_ends(self):
        chosen = lengths.check_lengths([500, 600, 900])
        self.assertEqual((chosen[0], chosen[-1]), (505, 895))
        self.assertEqual(len(chosen), len(range(505, 900, 5)) - 1)

    def test_tabled_lengths_and_finger_come_from_the_first_instance(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "devices.spice"
            path.write_text(devices_spice() + "xnfet_01v8_lvt_9 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.4 w=7\n")
            tabled, parameters = lengths.read_instances(path)
        self.assertEqual(tabled["nfet_01v8_lvt"], [350, 365, 400])
        self.assertEqual(parameters, FINGERS)


class DeckTest(unittest.TestCase):
    def test_instance_parameters_are_literal_numbers(self):
        text = lengths.deck({d: lengths.check_lengths(t) for d, t in TABLED.items()}, FINGERS)
        instances = [line for line in text.splitlines() if line.startswith("x")]
        self.assertEqual(len(instances), 4)
        self.assertIn("xnfet_01v8_lvt_1 nfet_01v8_lvt_d nfet_01v8_lvt_g 0 0 sky130_fd_pr__nfet_01v8_lvt "
                      "l=0.355 w=2 ad=0.280000 as=0.280000 pd=2.280000 ps=2.280000", instances)
        self.assertIn("xpfet_01v8_lvt_1 pfet_01v8_lvt_d pfet_01v8_lvt_g 0 0 sky130_fd_pr__pfet_01v8_lvt "
                      "l=0.355 w=4 ad=0.560000 as=0.560000 pd=4.280000 ps=4.280000", instances)
        for line in instances:
            for token in line.split()[6:]:
                float(token.split("=")[1])

    def test_each_drain_bias_is_swept_and_written(self):
        text = lengths.deck({d: lengths.check_lengths(t) for d, t in TABLED.items()}, FINGERS)
        self.assertEqual(text.splitlines()[0].split()[0], "Length")
        self.assertEqual(text.count("dc vgs 0.0125 1.2625 0.025"), len(lengths.DRAINS_1V8))
        self.assertEqual(text.count("dc vgs3 0.0125 3.2875 0.025"), len(lengths.DRAINS_3V3))
        self.assertIn("alter vds dc = 0.2125\n", text)
        self.assertIn("alter vds dc = 0.0075\n", text)
        self.assertIn(f"write sweep_3v3_{len(lengths.DRAINS_3V3)}.raw\n", text)


class ParseTest(unittest.TestCase):
    def test_a_raw_file_reads_by_name_with_wrapped_names_unwrapped(self):
        data = raw_bytes({"v(v-sweep)": [0.1, 0.2], "i(@m.x1.m1[id])": [1.0, 2.0], "@m.x1.m1[gm]": [3.0, 4.0]})
        vectors = lengths.parse_raw(data, "sweep")
        self.assertEqual(sorted(vectors), ["@m.x1.m1[gm]", "@m.x1.m1[id]", "v(v-sweep)"])
        self.assertEqual(list(vectors["@m.x1.m1[id]"]), [1.0, 2.0])

    def test_garbled_raw_files_fail(self):
        good = raw_bytes({"v(v-sweep)": [0.1, 0.2], "@m.x1.m1[gm]": [3.0, 4.0]})
        for data in (b"", b"garbage\n", good[:-3], good + b"\0", good.replace(b"Flags: real", b"Flags: complex"),
                     good.replace(b"No. Points: 2", b"No. Points: x"), raw_bytes({"a": [np.nan]})):
            with self.assertRaises(lengths.CheckError, msg=data[:40]):
                lengths.parse_raw(data, "sweep")

    def test_a_missing_vector_fails(self):
        vectors = sweep_vectors("1v8", 0.0375)
        del vectors["@m.xpfet_01v8_lvt_1.msky130_fd_pr__pfet_01v8_lvt[cgdo]"]
        vectors = lengths.parse_raw(raw_bytes(vectors), "sweep")
        with self.assertRaises(lengths.CheckError):
            lengths.simulated_figures(vectors, "pfet_01v8_lvt", 1, 355, 4.0, 0.0375, "sweep")

    def test_a_sweep_at_another_length_or_bias_fails(self):
        vectors = lengths.parse_raw(raw_bytes(sweep_vectors("1v8", 0.0375)), "sweep")
        lengths.simulated_figures(vectors, "nfet_01v8_lvt", 1, 355, 2.0, 0.0375, "sweep")
        for length, width, drain in ((360, 2.0, 0.0375), (355, 4.0, 0.0375), (355, 2.0, 0.2125)):
            with self.assertRaises(lengths.CheckError):
                lengths.simulated_figures(vectors, "nfet_01v8_lvt", 1, length, width, drain, "sweep")

    def test_a_lookup_row_at_another_point_fails(self):
        header = ",".join(lengths.LOOKUP_HEADER)
        row = "0.355,0.0125,0.0375," + ",".join(["1"] * 9)
        points = [(0.355, 0.0125, 0.0375)]
        self.assertEqual(lengths.parse_lookup(f"{header}\n{row}\n", points, "lookup")["gm_id"][0], 1.0)
        for text in (f"{header}\n{row.replace('0.355', '0.36')}\n", f"{header}\n", f"{header}\n{row},1\n",
                     f"{header}\n{row.replace(',1', ',nan', 1)}\n", row):
            with self.assertRaises(lengths.CheckError, msg=text):
                lengths.parse_lookup(text, points, "lookup")


class JudgeTest(unittest.TestCase):
    def test_the_worst_is_the_largest_magnitude_in_either_order(self):
        self.assertEqual(lengths.worst(np.array([0.02, -0.03])), 1)
        self.assertEqual(lengths.worst(np.array([-0.03, 0.02])), 0)
        self.assertEqual(lengths.worst(np.array([0.04, -0.01, 0.001])), 0)
        self.assertEqual(lengths.worst(np.array([0.001, -0.01, 0.04])), 2)

    def test_just_past_each_limit_fails_and_just_inside_passes(self):
        for figure, limit in (("gm_id", 0.01), ("cgd_w", 0.05)):
            self.assertEqual(lengths.LIMITS[figure], limit)
            simulated = np.full(4, 100.0)
            past = lengths.relative_errors(100 * np.array([1 + limit + 1e-4, 1 - limit - 1e-4]), simulated[:2])
            inside = lengths.relative_errors(100 * np.array([1 + limit - 1e-4, 1 - limit + 1e-4]), simulated[:2])
            self.assertTrue(lengths.beyond(past, limit).all(), figure)
            self.assertFalse(lengths.beyond(inside, limit).any(), figure)

    def test_the_error_is_taken_against_the_magnitude(self):
        self.assertAlmostEqual(lengths.relative_errors(np.array([-0.9]), np.array([-1.0]))[0], 0.1)

    def test_a_zero_simulated_value_fails(self):
        with self.assertRaises(lengths.CheckError):
            lengths.relative_errors(np.array([1.0]), np.array([0.0]))

    def test_the_summary_counts_and_names_the_worst(self):
        errors = np.array([0.004, -0.012, 0.011, -0.002])
        self.assertEqual(lengths.summary(errors, 0.01), (1, 2))
        self.assertIsNone(lengths.summary(np.array([]), 0.01))
        line = lengths.report_line("tt", errors, [(0.355, 0.0125 + 0.025 * k, 0.0375) for k in range(4)], 0.01)
        self.assertIn("-1.200 % at L 0.355", line)
        self.assertIn("2 of 4 beyond 1 % FAIL", line)

        # a miss is listed only when every point beyond the limit lies in a listed region
        both = np.array([False, True, True, False])
        self.assertIn("listed miss", lengths.report_line("tt", errors, [(0.355, 0.1, 0.1)] * 4, 0.01, both))
        one = np.array([False, True, False, False])
        self.assertIn("FAIL", lengths.report_line("tt", errors, [(0.355, 0.1, 0.1)] * 4, 0.01, one))


class ListedTest(unittest.TestCase):
    def test_a_listed_region_covers_only_its_device_figure_and_bias(self):
        points = [(0.505, 0.0125, 3.2875), (0.505, 0.2125, 3.2875)]
        (reason, inside), = lengths.listed_region("nfet_03v3_nvt", "gm_id", points)
        self.assertEqual(list(inside), [True, False])
        self.assertIn("0.2 V", reason)
        self.assertEqual(lengths.listed_region("nfet_03v3_nvt", "id_w", points), [])
        self.assertEqual(lengths.listed_region("nfet_01v8_lvt", "gm_id", points), [])


class MainTest(unittest.TestCase):
    def test_missing_tables_fail(self):
        with tempfile.TemporaryDirectory() as folder, redirect_stderr(io.StringIO()) as err:
            status = lengths.main(["--tables", str(Path(folder) / "none"), "--out", str(Path(folder) / "out")])
        self.assertEqual(status, 2)
        self.assertIn("nfet_01v8_lvt_tt.csv is missing", err.getvalue())

    def test_a_missing_table_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = Folder(folder, run_folder=False).main()
        self.assertEqual(status, 2, output)
        self.assertIn("run", output)

    def test_missing_ngspice_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = Folder(folder, 'print("No. of Data Rows : 51")').main()
        self.assertEqual(status, 2, output)
        self.assertIn("sweep_1v8_1.raw", output)

    def test_garbled_ngspice_output_fails(self):
        garble = 'for n in range(1, 10):\n    for tag in ("1v8", "3v3"):\n        open(f"sweep_{tag}_{n}.raw", "w").write("Binary:\\n1 2 3")'
        with tempfile.TemporaryDirectory() as folder:
            status, output = Folder(folder, garble).main()
        self.assertEqual(status, 2, output)
        self.assertIn("sweep_1v8_1.raw: holds no real plot", output)

    def test_an_ngspice_failure_or_error_line_fails(self):
        for body, reason in (("raise SystemExit(1)", "failed"),
                             ('print("Error: unknown subckt: sky130_fd_pr__nfet_01v8_lvt")', "unknown subckt")):
            with tempfile.TemporaryDirectory() as folder:
                status, output = Folder(folder, body).main()
            self.assertEqual(status, 2, body)
            self.assertIn(reason, output)

    def test_a_run_that_matches_passes_and_one_past_a_limit_fails(self):
        for scale, expected in ((1.0, 0), (1.009, 0), (1.011, 1)):
            with tempfile.TemporaryDirectory() as folder:
                stock = Path(folder) / "stock"
                stock.mkdir()
                made = Folder(folder, COPY_STOCK.format(stock=stock), scale=scale)
                made.write_sweeps(stock)
                status, output = made.main()
            self.assertEqual(status, expected, output)
            failing = [line for line in output.splitlines() if "FAIL" in line]
            self.assertEqual(len(failing), 6 if expected else 0, output)
            self.assertTrue(all(" id_w " in line for line in failing), output)

    def test_a_failing_lookup_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            stock = Path(folder) / "stock"
            stock.mkdir()
            made = Folder(folder, COPY_STOCK.format(stock=stock))
            made.write_sweeps(stock)
            made.sizer = made.script("sizer", 'raise SystemExit("ocaline-sizer: error: l: 0.355 is outside the table")')
            status, output = made.main()
        self.assertEqual(status, 2, output)
        self.assertIn("outside the table", output)


if __name__ == "__main__":
    unittest.main()
