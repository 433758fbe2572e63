# The sizer on a specification that no point meets, on the tables that `make tables` builds

import json
import os
import re
import shutil
import subprocess
import sys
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


def run_sizer(*arguments):
    return subprocess.run([str(SIZER), *arguments], cwd=ROOT, capture_output=True, text=True, timeout=600)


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
        cls.result = run_sizer("size", CASE, "--tables", str(TABLES), "--out", str(cls.out), "--jobs", "2")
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
        result = run_sizer("netlist", str(design), "--out", str(netlists))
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


# reports held to what the sizer printed before the search was bounded, and how to write them again
HELD = ("tests/cases/size_impossible.toml", "tests/cases/size_unreachable_corners.toml")
HELD_JOBS = "2"


def held_text(printed, out):
    """What the sizer printed, with its times and output folder masked."""
    text = printed.replace(str(out), "OUT")
    return re.sub(r" in [0-9]+\.[0-9] s\b", " in T s", text)


def held_path(case):
    return ROOT / Path(case).with_suffix(".report")


def held_run(sizer, case):
    """The exit status and masked stdout of sizing one held case."""
    folder = Path(tempfile.mkdtemp(prefix="ocaline-held-"))
    try:
        out = folder / "size"
        result = subprocess.run([sizer, "size", case, "--tables", str(TABLES), "--out", str(out), "--jobs", HELD_JOBS],
                                cwd=ROOT, capture_output=True, text=True, timeout=3600)
        return result.returncode, held_text(result.stdout, out), result.stderr
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def write_held(sizer, label):
    for case in HELD:
        status, text, _ = held_run(sizer, case)
        header = (f"# written by tests/sized.py --write-held with {label}: the stdout of\n"
                  f"# `size {case} --jobs {HELD_JOBS}`, exit {status}, times as T and the folder as OUT\n")
        held_path(case).write_text(header + text)


class HeldReports(unittest.TestCase):
    """Specifications that the model cannot meet still give the point of least largest miss, as printed before."""

    def check(self, case):
        held = held_path(case)
        self.assertTrue(held.is_file(), f"{held} is missing")
        expected = "".join(line for line in held.read_text().splitlines(keepends=True) if not line.startswith("# "))
        status, text, errors = held_run(str(SIZER), case)
        self.assertEqual(status, UNMET, text + errors)
        self.assertEqual(text, expected)

    def test_one_corner(self):
        self.check(HELD[0])

    def test_three_corners_and_three_photocurrents(self):
        self.check(HELD[1])


class OwnTargets(unittest.TestCase):
    """Every limit is met but no point keeps the margin, so the sizer exits 4, not 3."""

    def test_only_our_own_targets_miss(self):
        folder = Path(tempfile.mkdtemp(prefix="ocaline-own-"))
        try:
            result = run_sizer("size", "tests/cases/size_own_targets.toml", "--tables", str(TABLES), "--out", str(folder),
                               "--jobs", "2")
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


class SourceCapacitance(unittest.TestCase):
    """A 400 fF source and a 150 fF load reach the THD confirmation, held against a deck of the test's own."""

    CASE = "tests/cases/size_source_400f.toml"
    # the capacitances that the benches typed before they took the specification's
    TYPED = {"source": 200e-15, "load": 100e-15, "wiring": 0.0}
    # the THD row's corner and photocurrent in the case
    CORNER = "tt"
    IDC = 0.0
    # 10 uA peak to peak at 10 MHz, from the THD row of the locked limits
    AMPLITUDE = 5e-6
    FREQUENCY = 10e6

    @classmethod
    def setUpClass(cls):
        if not SIZER.is_file():
            raise AssertionError(f"{SIZER} is missing, so run `cargo build --release` first")
        with open(ROOT / cls.CASE, "rb") as handle:
            cls.spec = tomllib.load(handle)
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-source-"))
        out = cls.folder / "size"
        cls.result = run_sizer("size", cls.CASE, "--tables", str(TABLES), "--out", str(out), "--jobs", "1")
        cls.printed = cls.result.stdout + cls.result.stderr
        if cls.result.returncode != 0:
            return
        with open(out / "tia3.json") as handle:
            cls.data = json.load(handle)
        with open(out / "tia3.toml", "rb") as handle:
            cls.design = tomllib.load(handle)
        netlist = run_sizer("netlist", str(out / "tia3.toml"), "--out", str(cls.folder / "netlist"))
        if netlist.returncode != 0:
            raise AssertionError(netlist.stdout + netlist.stderr)
        models = run_sizer("models", cls.CORNER, "--corners", cls.spec["corners"])
        if models.returncode != 0:
            raise AssertionError(models.stdout + models.stderr)
        cls.models = models.stdout
        own = {"source": cls.spec["source_capacitance"], "load": cls.spec["load_capacitance"],
               "wiring": cls.spec["wiring_capacitance"]}
        cls.own = cls.thd(cls.folder / "own", own)
        cls.typed = cls.thd(cls.folder / "typed", cls.TYPED)
        confirmed = [c["value"] for c in cls.data["confirmed"] if c["row"] == "thd"]
        print(f"\nsized: THD at {cls.CORNER} and {cls.IDC * 1e6:g} uA of {cls.CASE}: sizer {confirmed} %, "
              f"own deck {cls.own} %, deck at 200 fF and 100 fF without wiring {cls.typed} %", file=sys.stderr)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    @classmethod
    def deck(cls, capacitances):
        """A .tran of the sized chain, wired here from the netlister's subcircuits, read by ngspice's fourier."""
        tia = cls.design["tia"][0]
        stages = len(tia["stages"])
        nodes = ["in"] + [f"n{i}" for i in range(1, stages)] + ["out"]
        lines = [f"THD of the sized tia3 at a {capacitances['source'] * 1e15:g} fF source, written by tests/sized.py",
                 cls.models,
                 f".include {ROOT / 'benches' / 'rf_temperature.spice'}",
                 f".include {cls.folder / 'netlist' / 'tia3.spice'}",
                 f".param source={capacitances['source']!r} load={capacitances['load']!r} wiring={capacitances['wiring']!r}",
                 f".param idc={cls.IDC!r} amplitude={cls.AMPLITUDE!r} frequency={cls.FREQUENCY!r}",
                 "vdd vdd 0 {vdd}"]
        for i, stage in enumerate(tia["stages"]):
            lines.append(f"xstage{i + 1} {nodes[i]} {nodes[i + 1]} vdd 0 {stage}")
        lines.append("xrf in out 0 tia3_rf")
        if "cf" in tia:
            lines.append("xcf in out tia3_cf")
        lines.append(f"xk in out rf_correction segments={tia['rf']['segments']} l={tia['rf']['l']}")
        lines += [f"cw_{node} {node} 0 {{wiring}}" for node in nodes]
        lines += ["cs in 0 {source}", "cl out 0 {load}", "ip 0 in dc {idc} sin({idc} {amplitude} {frequency} 0 0 0)",
                  ".control", "set nfreqs=11", "set fourgridsize=1000",
                  "tran 0.2n 2u 1u 0.2n", "fourier 10meg v(out)", ".endc", ".end", ""]
        return "\n".join(lines)

    @classmethod
    def thd(cls, folder, capacitances):
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "thd.sp").write_text(cls.deck(capacitances))
        result = subprocess.run(["ngspice", "-b", "thd.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
        output = result.stdout + result.stderr
        found = re.findall(r"THD: ([-+0-9.eE]+) %", output)
        if result.returncode != 0 or len(found) != 1:
            raise AssertionError(f"{folder / 'thd.sp'}: no single THD in what ngspice printed:\n{output[-2000:]}")
        return float(found[0])

    def test_sizes_and_confirms(self):
        self.assertEqual(self.result.returncode, 0, self.printed)

    def test_the_prediction_file_holds_the_specifications_capacitances(self):
        for key in ("source_capacitance", "load_capacitance", "wiring_capacitance"):
            self.assertEqual(self.data[key], self.spec[key], key)

    def confirmed(self):
        rows = [c for c in self.data["confirmed"]
                if c["row"] == "thd" and c["corner"] == self.CORNER and c["idc"] == self.IDC]
        self.assertEqual(len(rows), 1, self.data["confirmed"])
        return rows[0]["value"]

    def test_confirmed_thd_is_that_of_the_specifications_capacitances(self):
        self.assertLess(abs(self.confirmed() / self.own - 1), 0.01, f"sizer {self.confirmed()} %, own deck {self.own} %")

    def test_the_typed_capacitances_give_another_thd(self):
        # the deck at 200 fF and 100 fF without wiring reads otherwise, so the test above can tell them apart
        self.assertGreater(abs(self.typed / self.own - 1), 0.01, f"200 fF deck {self.typed} %, own deck {self.own} %")


class Predict(unittest.TestCase):
    """The model's figures and THD estimate of a committed design, and a design it cannot hold."""

    def run_predict(self, design):
        return run_sizer("predict", "specs/tia3.toml", design, "--tables", str(TABLES), "--json")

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
            result = run_sizer("size", "tests/cases/size_broken_bench.toml", "--tables", str(TABLES), "--out", str(out),
                               "--benches", str(benches), "--jobs", "2")
            self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
            self.assertIn("thd_pct_tt_0na", result.stderr)
            self.assertFalse((out / "tia3.toml").exists())
            self.assertFalse((out / "tia3.json").exists())
        finally:
            shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--write-held"]:
        # an earlier binary and a label for the header may follow
        sizer = sys.argv[2] if len(sys.argv) > 2 else str(SIZER)
        write_held(sizer, sys.argv[3] if len(sys.argv) > 3 else sizer)
    else:
        unittest.main()
