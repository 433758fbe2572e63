# The sizer on a specification that no point meets, on the tables that `make tables` builds

import json
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
TABLES = ROOT / "build" / "tables"
CASE = "tests/cases/size_impossible.toml"
UNMET = 3
OWN_TARGETS = 4

# the prediction that each row judges, by the row's figure
PREDICTED = {"ac.zt_1mhz": "z_1mhz", "ac.bw_3db": "bandwidth"}
SCALE = {"kohm": 1e3, "MHz": 1e6}

MISS_LINE = re.compile(r"^\s+(\w+) at (\w+) and (\S+) uA: (\S+)(?: (.+?))? \(([-0-9.]+) % outside\)$")
WORST_LINE = re.compile(r"^\s+(\w+)\s+(\S+) (\S+)\s+at (\w+) and (\S+) uA, .*: (MISS|met|own target missed)$")


def section(text, title):
    """The indented lines under a title line of the report, up to the next blank line."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith(title)), None)
    if start is None:
        return []
    block = []
    for line in lines[start + 1 :]:
        if not line.strip():
            break
        block.append(line)
    return block


class ImpossibleSpec(unittest.TestCase):
    """28 kOhm at 800 MHz at tt, which the sizer must write anyway and exit 3."""

    @classmethod
    def setUpClass(cls):
        # a missing binary or table fails every test, because the run cannot show anything
        if not SIZER.is_file():
            raise AssertionError(f"{SIZER} is missing, so run `cargo build --release` first")
        for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
            table = TABLES / f"{device}_tt.csv"
            if not table.is_file():
                raise AssertionError(f"{table} is missing, so run `make tables` first")

        with open(ROOT / CASE, "rb") as handle:
            cls.spec = tomllib.load(handle)
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-sized-"))
        cls.out = cls.folder / "size"
        cls.result = subprocess.run(
            [str(SIZER), "size", CASE, "--tables", str(TABLES), "--out", str(cls.out), "--jobs", "2"],
            cwd=ROOT,
            capture_output=True,
            text=True,
            timeout=600,
        )
        cls.printed = cls.result.stdout + cls.result.stderr
        cls.block = cls.spec["block"]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def predictions(self):
        with open(self.out / f"{self.block}.json") as handle:
            return json.load(handle)["predictions"]

    def expected_misses(self):
        """(row, corner, idc in uA, value in SI) of every row that the written point misses."""
        margin = self.spec["margin"]
        misses = []
        for row in self.spec["row"]:
            scale = SCALE[row["unit"]]
            low = row["min"] * scale * (1 + margin) if "min" in row else None
            high = row["max"] * scale * (1 - margin) if "max" in row else None
            for prediction in self.predictions():
                if prediction["corner"] not in self.spec["accept"]:
                    continue
                value = prediction[PREDICTED[row["figure"]]]
                if (low is not None and value < low) or (high is not None and value > high):
                    misses.append((row["name"], prediction["corner"], round(prediction["idc"] * 1e6), value))
        return misses

    def printed_misses(self):
        found = {}
        for line in section(self.result.stdout, "misses of the specification:"):
            match = MISS_LINE.match(line)
            self.assertIsNotNone(match, f"cannot read the miss '{line}'")
            name, corner, idc, value = match.groups()[:4]
            found[(name, corner, round(float(idc)))] = float(value)
        return found

    def test_exits_unmet(self):
        self.assertEqual(self.result.returncode, UNMET, self.printed)

    def test_writes_the_design_and_its_predictions(self):
        design = self.out / f"{self.block}.toml"
        self.assertTrue(design.is_file(), self.printed)
        self.assertEqual(list(self.out.glob("*.partial")), [])
        predictions = self.predictions()
        self.assertEqual({p["corner"] for p in predictions}, {"tt"})
        self.assertEqual({p["idc"] for p in predictions}, {0.0})

        netlists = self.folder / "netlist"
        result = subprocess.run(
            [str(SIZER), "netlist", str(design), "--out", str(netlists)],
            cwd=ROOT,
            capture_output=True,
            text=True,
            timeout=120,
        )
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        text = (netlists / f"{self.block}.spice").read_text()
        self.assertIn(f".subckt {self.block} in out vdd vss", text)

    def test_names_every_missed_row_and_corner(self):
        expected = self.expected_misses()
        # the case is built so that both rows miss
        self.assertEqual({name for name, _, _, _ in expected}, {"transimpedance", "bandwidth"})
        printed = self.printed_misses()
        for name, corner, idc, _ in expected:
            self.assertIn((name, corner, idc), printed, self.result.stdout)
        self.assertIn(f"{len(printed)} misses of the specification, exit {UNMET}", self.result.stdout)

    def test_worst_figures_in_the_row_units(self):
        rows = {row["name"]: row for row in self.spec["row"]}
        expected = {(name, corner, idc): value for name, corner, idc, value in self.expected_misses()}
        seen = set()
        for line in section(self.result.stdout, "worst over"):
            match = WORST_LINE.match(line)
            self.assertIsNotNone(match, f"cannot read the worst line '{line}'")
            name, value, unit, corner, idc, verdict = match.groups()
            key = (name, corner, round(float(idc)))
            self.assertEqual(unit, rows[name]["unit"], line)
            self.assertEqual(verdict, "MISS" if key in expected else "met", line)
            if key in expected:
                self.assertAlmostEqual(float(value) * SCALE[unit] / expected[key], 1.0, places=4, msg=line)
            seen.add(name)
        self.assertEqual(seen, set(rows))

    def test_miss_figures_in_the_row_units(self):
        rows = {row["name"]: row for row in self.spec["row"]}
        printed = self.printed_misses()
        for name, corner, idc, value in self.expected_misses():
            scale = SCALE[rows[name]["unit"]]
            self.assertAlmostEqual(printed[(name, corner, idc)] * scale / value, 1.0, places=4, msg=name)


class OwnTargets(unittest.TestCase):
    """Every limit is met but no point keeps the margin, so the sizer exits 4, not 3."""

    def test_only_our_own_targets_miss(self):
        folder = Path(tempfile.mkdtemp(prefix="ocaline-own-"))
        try:
            result = subprocess.run(
                [str(SIZER), "size", "tests/cases/size_own_targets.toml", "--tables", str(TABLES), "--out", str(folder),
                 "--jobs", "2"],
                cwd=ROOT,
                capture_output=True,
                text=True,
                timeout=600,
            )
            printed = result.stdout + result.stderr
            self.assertEqual(result.returncode, OWN_TARGETS, printed)
            self.assertNotIn("misses of the specification", result.stdout)
            own = section(result.stdout, "misses of our own targets")
            self.assertTrue(own, printed)
            for line in own:
                self.assertIsNotNone(MISS_LINE.match(line), line)
            self.assertIn(f"every limit of the specification is met, {len(own)} misses of our own targets, exit {OWN_TARGETS}",
                          result.stdout)
            verdicts = [WORST_LINE.match(line).group(6) for line in section(result.stdout, "worst over")]
            self.assertIn("own target missed", verdicts, printed)
            self.assertNotIn("MISS", verdicts, printed)
            self.assertTrue((folder / "cs_stage.toml").is_file())
        finally:
            shutil.rmtree(folder, ignore_errors=True)


class Predict(unittest.TestCase):
    """The model's figures and THD estimate of a committed design, and a design it cannot hold."""

    def run_predict(self, design):
        return subprocess.run(
            [str(SIZER), "predict", "specs/tia3.toml", design, "--tables", str(TABLES), "--json"],
            cwd=ROOT,
            capture_output=True,
            text=True,
            timeout=600,
        )

    def test_estimates_at_every_condition_of_the_thd_row(self):
        result = self.run_predict("designs/tia3.toml")
        self.assertEqual(result.returncode, 0, result.stderr)
        data = json.loads(result.stdout)
        with open(ROOT / "signoff" / "tia.limits.toml", "rb") as handle:
            limits = tomllib.load(handle)
        accepted = [corner["name"] for corner in limits["corner"]]
        estimated = {(p["corner"], round(p["idc"] * 1e6)) for p in data["predictions"] if p["thd_estimate"] is not None}
        self.assertEqual(estimated, {(corner, idc) for corner in accepted for idc in (0, 5)})
        for p in data["predictions"]:
            if p["thd_estimate"] is not None:
                self.assertGreater(p["thd_estimate"], 0.0, p)
        self.assertEqual(data["thd_error"], 0.25)
        for key in ("source_capacitance", "load_capacitance", "wiring_capacitance"):
            self.assertIn(key, data)

    def test_a_design_the_model_cannot_hold_is_refused(self):
        result = self.run_predict("tests/cases/predict_unequal_stages.toml")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("predict_unequal_stages.toml", result.stderr)
        self.assertIn("tia.stages", result.stderr)


class BrokenBench(unittest.TestCase):
    """A THD bench that cannot run stops the sizer, so it never reads as an unmet row."""

    def test_a_failed_run_is_an_error(self):
        folder = Path(tempfile.mkdtemp(prefix="ocaline-broken-"))
        try:
            benches = folder / "benches"
            shutil.copytree(ROOT / "benches", benches)
            (benches / "size" / "thd.sp").write_text(
                "a THD bench that always fails, a test input\n.control\necho \"Error: this bench cannot run\"\nquit 1\n.endc\n.end\n"
            )
            out = folder / "size"
            result = subprocess.run(
                [str(SIZER), "size", "tests/cases/size_broken_bench.toml", "--tables", str(TABLES), "--out", str(out),
                 "--benches", str(benches), "--jobs", "2"],
                cwd=ROOT,
                capture_output=True,
                text=True,
                timeout=600,
            )
            self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
            self.assertIn("thd_pct_tt_0na", result.stderr)
            self.assertFalse((out / "tia3.toml").exists())
            self.assertFalse((out / "tia3.json").exists())
        finally:
            shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()
