# Tests of checks/photodiode.py on the default tile's schematic and on broken copies of it

import contextlib
import importlib.util
import io
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from tiled import NetlistedCase, rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
spec = importlib.util.spec_from_file_location("photodiode", ROOT / "checks" / "photodiode.py")
photodiode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(photodiode)
MAGNITUDE_BUG = ROOT / "tests" / "faults" / "photodiode_magnitude.patch"


def errors(output):
    return {line.split()[0]: float(line.split()[-3]) for line in output.splitlines() if line.endswith(("pass", "FAIL"))}


class Photodiode(NetlistedCase):
    DESIGN = "designs/photodiode.toml"

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.schematic = cls.netlist / "photodiode.spice"
        cls.values = cls.netlist / "photodiode_values.spice"

    def check(self, netlist, extracted=None, subckt="photodiode", values=None, extra=()):
        """The check's status and everything it printed, with the default tile's sizes."""
        arguments = [str(netlist), subckt, "--values", str(values or self.values), "--sizer", str(SIZER),
                     "--out", str(self.folder / "out" / self.id().rsplit(".", 1)[-1]), *extra]
        if extracted:
            arguments += ["--extracted", str(extracted)]
        output = io.StringIO()
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = photodiode.main(arguments)
        return status, output.getvalue()

    # the schematic and an extracted tile

    def test_the_schematic_passes(self):
        status, output = self.check(self.schematic)
        self.assertEqual(status, 0, output)
        self.assertEqual(rows(output), {"schematic": "pass"}, output)
        self.assertIn("by hand 195.984 fF", output)
        # tref = 30 in place of ngspice's tnom would put the hand figure 0.18 % low
        self.assertAlmostEqual(errors(output)["schematic"], 0, delta=0.01)
        print(f"\n{output}", end="")

    def test_an_extracted_tile_passes_with_its_wiring(self):
        status, output = self.check(self.schematic, CASES / "photodiode_extracted_like.spice")
        self.assertEqual(status, 0, output)
        self.assertEqual(rows(output), {"schematic": "pass", "extracted": "pass"}, output)
        self.assertAlmostEqual(errors(output)["extracted"], 100 * 4.88473 / 195.984, delta=0.01)

    def test_every_run_has_its_own_folder_and_one_thread(self):
        status, output = self.check(self.schematic, CASES / "photodiode_extracted_like.spice")
        self.assertEqual(status, 0, output)
        out = self.folder / "out" / "test_every_run_has_its_own_folder_and_one_thread"
        folders = sorted(path.name for path in out.iterdir())
        self.assertEqual(folders, ["photodiode_extracted", "photodiode_schematic"])
        for name in folders:
            self.assertEqual((out / name / ".spiceinit").read_text(), "set num_threads=1\n")

    def test_the_bias_is_a_parameter_of_the_deck(self):
        with mock.patch.object(photodiode, "BIAS", 1.2):
            status, output = self.check(self.schematic)
        self.assertEqual(status, 0, output)
        deck = (self.folder / "out" / "test_the_bias_is_a_parameter_of_the_deck" / "photodiode_schematic"
                / "deck.sp").read_text()
        self.assertIn(".param bias=1.2 f_ac=1000000.0", deck)
        self.assertIn("vcathode cathode 0 dc {bias}", deck)
        hand = float(output.split("by hand ")[1].split()[0])
        self.assertLess(hand, 195.984 * 0.9, output)

    # a current with an in-phase part

    def test_a_conductance_beside_the_junction_still_gives_the_capacitance(self):
        status, output = self.check(CASES / "photodiode_leaky.spice")
        self.assertEqual(status, 0, output)
        self.assertEqual(rows(output), {"schematic": "pass"}, output)
        self.assertLess(abs(errors(output)["schematic"]), 100 * photodiode.SCHEMATIC_LIMIT, output)

    def test_a_check_that_reads_the_magnitude_fails_on_the_leaky_tile(self):
        copy = self.folder / "magnitude"
        shutil.copytree(ROOT / "checks", copy / "checks")
        subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(MAGNITUDE_BUG)], check=True, capture_output=True)
        found = importlib.util.spec_from_file_location("photodiode_magnitude", copy / "checks" / "photodiode.py")
        bugged = importlib.util.module_from_spec(found)
        found.loader.exec_module(bugged)
        arguments = [str(CASES / "photodiode_leaky.spice"), "photodiode", "--values", str(self.values),
                     "--sizer", str(SIZER), "--out", str(copy / "out")]
        output = io.StringIO()
        with (mock.patch.object(bugged, "ROOT", ROOT), contextlib.chdir(ROOT), contextlib.redirect_stdout(output),
              contextlib.redirect_stderr(output)):
            status = bugged.main(arguments)
        self.assertEqual(status, 1, output.getvalue())
        self.assertEqual(rows(output.getvalue()), {"schematic": "FAIL"}, output.getvalue())
        self.assertAlmostEqual(errors(output.getvalue())["schematic"], 41.4, delta=0.5)

    # tiles beyond their limits

    def test_doubled_area_fails(self):
        status, output = self.check(CASES / "photodiode_doubled_area.spice")
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output), {"schematic": "FAIL"}, output)

    def test_a_doubled_or_halved_perimeter_fails(self):
        for case in ("photodiode_doubled_perimeter.spice", "photodiode_halved_perimeter.spice"):
            status, output = self.check(self.schematic, CASES / case)
            self.assertEqual(status, 1, output)
            self.assertEqual(rows(output), {"schematic": "pass", "extracted": "FAIL"}, output)

    def test_area_and_perimeter_swapped_fail(self):
        status, output = self.check(self.schematic, CASES / "photodiode_swapped.spice")
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output)["extracted"], "FAIL", output)
        self.assertGreater(errors(output)["extracted"], 50, output)

    def test_a_missing_finger_fails(self):
        status, output = self.check(CASES / "photodiode_eight_fingers.spice", CASES / "photodiode_eight_fingers.spice")
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output), {"schematic": "FAIL", "extracted": "FAIL"}, output)

    def test_stray_capacitance_fails_the_schematic_and_not_the_extracted_tile(self):
        case = CASES / "photodiode_stray.spice"
        status, output = self.check(case, case)
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output), {"schematic": "FAIL", "extracted": "pass"}, output)

    def test_heavy_wiring_fails_the_extracted_tile(self):
        status, output = self.check(self.schematic, CASES / "photodiode_heavy_wiring.spice")
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output), {"schematic": "pass", "extracted": "FAIL"}, output)

    def test_the_extracted_limit_is_an_option(self):
        # the heavy wiring case reads 5.6 % above the hand figure
        case = CASES / "photodiode_heavy_wiring.spice"
        for limit, verdict in (("5.7", "pass"), ("5.5", "FAIL")):
            status, output = self.check(self.schematic, case, extra=["--extracted-limit", limit])
            self.assertEqual(rows(output), {"schematic": "pass", "extracted": verdict}, output)
            self.assertEqual(status, 0 if verdict == "pass" else 1, output)

    def test_a_limit_that_is_not_a_percentage_fails(self):
        for limit in ("0", "-5", "nan"):
            status, output = self.check(self.schematic, extra=["--extracted-limit", limit])
            self.assertEqual(status, 2, output)
            self.assertIn(f"--extracted-limit", output)

    # netlists and files that cannot be checked

    def test_a_garbled_netlist_fails(self):
        status, output = self.check(self.schematic, CASES / "photodiode_garbled.spice")
        self.assertEqual(status, 2, output)
        self.assertIn("photodiode_extracted/deck.sp", output)
        self.assertIn("unknown subckt", output)
        self.assertIn("1 runs failed", output)

    def test_a_truncated_netlist_fails(self):
        path = CASES / "photodiode_truncated.spice"
        status, output = self.check(self.schematic, path)
        self.assertEqual(status, 2, output)
        self.assertIn(f"{path}: photodiode has no .ends", output)

    def test_a_missing_netlist_fails(self):
        path = self.folder / "absent.spice"
        status, output = self.check(path)
        self.assertEqual(status, 2, output)
        self.assertIn(str(path), output)

    def test_a_values_file_without_the_tile_fails_with_the_key(self):
        path = self.folder / "values_without_fingers.spice"
        path.write_text(self.values.read_text().replace("photodiode_fingers", "photodiode_count"))
        status, output = self.check(self.schematic, values=path)
        self.assertEqual(status, 2, output)
        self.assertIn(f"{path}: no photodiode_fingers", output)

    def test_no_ngspice_fails(self):
        status, output = self.check(self.schematic, extra=["--ngspice", str(self.folder / "no-ngspice")])
        self.assertEqual(status, 2, output)
        self.assertIn("no-ngspice: not found", output)


# the kit's coefficients and the hand figure

class KitModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-photodiode-kit-"))
        cls.header = photodiode.run_sizer(SIZER, ["models", "tt", "--corners", str(ROOT / "signoff" / "tia_crossings.toml"),
                                                  "--root", str(ROOT)])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def edited(self, name, old, new, after=""):
        """The tt header with one kit file swapped for a copy in which the first `old` past
        `after` reads `new`."""
        kit = photodiode.included(self.header, name)
        text = kit.read_text()
        start = text.index(after)
        self.assertIn(old, text[start:])
        copy = self.folder / kit.name
        copy.write_text(text[:start] + text[start:].replace(old, new, 1))
        return self.header.replace(str(kit), str(copy)), copy

    def test_the_default_tile_at_tt(self):
        # cj 7.408e-16 F/um2, mj 0.34629, pb 0.6587, cjsw 9.88e-17 x 7.408e-4 / 7.3802e-4 F/um, mjsw 0.29781, php 0.7418
        model = photodiode.kit_model(self.header)
        area, perimeter = photodiode.by_hand(model, 27.0, 9 * 28.5, 9 * 59)
        self.assertAlmostEqual(area * 1e15, 0.7408 * 256.5 / (1 + 0.6 / 0.6587) ** 0.34629, delta=1e-9)
        self.assertAlmostEqual(perimeter * 1e15, 0.0988 * 0.7408 / 0.73802 * 531 / (1 + 0.6 / 0.7418) ** 0.29781,
                               delta=1e-9)
        self.assertAlmostEqual((area + perimeter) * 1e15, 195.984, delta=1e-3)

    def test_a_model_without_a_coefficient_is_refused(self):
        header, copy = self.edited("models_diodes.spice", "+ mjsw = 0.29781\n", "", after=".model pdiode d")
        with self.assertRaises(photodiode.CheckError) as caught:
            photodiode.kit_model(header)
        self.assertIn(f"{copy}: the .model of sky130_fd_pr__diode_pd2nw_05v5 has no mjsw", str(caught.exception))

    def test_a_garbled_coefficient_is_refused(self):
        header, copy = self.edited("models_diodes.spice", "+ pb = 0.6587\n", "+ pb = 0.65.87\n",
                                   after=".model pdiode d")
        with self.assertRaises(photodiode.CheckError) as caught:
            photodiode.kit_model(header)
        self.assertIn(f"{copy}:", str(caught.exception))
        self.assertIn("pb = 0.65.87, where it does not parse", str(caught.exception))

    def test_a_process_file_without_the_junction_is_refused(self):
        header, copy = self.edited("parameters_fet_tt.spice", ".param sw_psd_nw_cj", ".param sw_psd_nw_cx")
        with self.assertRaises(photodiode.CheckError) as caught:
            photodiode.kit_model(header)
        self.assertEqual(str(caught.exception), f"{copy}: no sw_psd_nw_cj")


if __name__ == "__main__":
    unittest.main()
