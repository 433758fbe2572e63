# Tests of checks/symbol_check.py on the committed symbol and testbench, broken copies and missing inputs

import contextlib
import importlib.util
import io
import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from tiled import rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
PRINTED = CASES / "symbol_check_ac_tt.txt"
spec = importlib.util.spec_from_file_location("symbol_check", ROOT / "checks" / "symbol_check.py")
symbol_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(symbol_check)

# zt_1mhz and bw_3db of the printout
BENCH = {"zt_1mhz": 21.703, "bw_3db": 166.4}

# a stand-in schematic of tia3, which xschem must not netlist
SCHEMATIC = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 50 0 0 {name=p2 lab=out}
C {iopin.sym} 0 100 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 150 0 0 {name=p4 lab=vss}
C {res.sym} 200 30 0 0 {name=R1 value=25k}
C {lab_pin.sym} 200 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 200 60 0 0 {name=l2 lab=out}
C {res.sym} 300 30 0 0 {name=R2 value=1meg}
C {lab_pin.sym} 300 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 60 0 0 {name=l4 lab=vss}
"""


def errors(output):
    return {line.split()[0]: float(line.split()[-3]) for line in output.splitlines()
            if line.endswith(("pass", "FAIL")) and not line.startswith("pins")}


def run(command, cwd=ROOT):
    result = subprocess.run([str(word) for word in command], cwd=cwd, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise AssertionError(f"{' '.join(map(str, command))}:\n{result.stdout}{result.stderr}")


class SymbolCheck(unittest.TestCase):
    """tia3 netlisted, tiled and extracted once into a folder laid out as the project is, so
    that the testbench's include of ../build/netlist/tia3_params.spice finds its parameters."""

    @classmethod
    def setUpClass(cls):
        if not SIZER.is_file():
            raise AssertionError(f"{SIZER} is missing, so run `cargo build --release --locked` first")
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-symbol-check-"))
        cls.netlist = cls.folder / "build" / "netlist"
        cells = cls.folder / "cells"
        cls.extracted = cls.folder / "extracted" / "tia3.spice"
        shutil.copytree(ROOT / "xschem", cls.folder / "xschem")

        run([SIZER, "netlist", "designs/tia3.toml", "--out", cls.netlist])
        run([SIZER, "params", "specs/tia3.toml", "--out", cls.netlist / "tia3_params.spice"])
        run([SIZER, "layout", "designs/tia3.toml", "--out", cells])

        # signoff/tia.toml reads the project's build/, so the extraction gets a configuration of its own
        config = cls.folder / "tia.toml"
        config.write_text(f'include = "signoff/tia.limits.toml"\n\n[library]\ncells = ["tia3"]\nlayout = ""\n'
                          f'schematic = "{cls.netlist}/{{cell}}.spice"\nparasitics = "rc"\n\n'
                          f'[[cell]]\nname = "tia3"\nlayout = "{cells}/{{cell}}.gds"\nlef = "build/lef/{{cell}}.lef"\n'
                          f'ports = "in out vdd vss"\n')
        run(["signoff", "extract", config, "tia3", "--to", cls.extracted.parent, "--out", cls.folder / "signoff",
             "-j", "2"])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def name(self):
        return self.id().rsplit(".", 1)[-1]

    def copy(self, patch=None):
        """A copy of the testbench's folder beside the shared build/, patched if asked."""
        place = self.folder / "copies" / self.name()
        shutil.copytree(self.folder / "xschem", place / "xschem")
        (place / "build").symlink_to(self.folder / "build")
        if patch:
            run(["patch", "-p1", "-d", place, "-i", patch])
        return place / "xschem" / "tia3_tb.sch"

    def edited(self, old, new):
        testbench = self.copy()
        text = testbench.read_text()
        self.assertIn(old, text)
        testbench.write_text(text.replace(old, new, 1))
        return testbench

    def check(self, testbench=None, module=None, **given):
        inputs = {"testbench": testbench or self.folder / "xschem" / "tia3_tb.sch",
                  "netlist": self.netlist / "tia3.spice", "extracted": self.extracted,
                  "values": self.netlist / "tia3_values.spice", "params": self.netlist / "tia3_params.spice",
                  "printed": PRINTED, "sizer": SIZER, "out": self.folder / "out" / self.name()}
        inputs.update(given)
        arguments = [word for key, value in inputs.items() if value is not None for word in (f"--{key}", str(value))]
        output = io.StringIO()
        with contextlib.chdir(ROOT), contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = (module or symbol_check).main(arguments)
        return status, output.getvalue()

    def fails_on(self, status, output, *words):
        self.assertEqual(status, 2, output)
        for word in words:
            self.assertIn(str(word), output)

    # the committed symbol and its swapped copies

    def test_the_committed_symbol_passes(self):
        status, output = self.check()
        self.assertEqual(status, 0, output)
        self.assertEqual(rows(output), {"pins": "pass", "zt_1mhz": "pass", "bw_3db": "pass"}, output)
        self.assertIn("x1 in out vdd vss tia3", output)
        # the printout's rounding alone
        for name, error in errors(output).items():
            self.assertLess(abs(error), 0.05, name)
        print(f"\n{output}", end="")

    def test_in_and_out_swapped_fail(self):
        status, output = self.check(self.copy(FAULTS / "symbol_in_out_swapped.patch"))
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output), {"pins": "FAIL", "zt_1mhz": "FAIL", "bw_3db": "FAIL"}, output)
        self.assertIn("x1 out in vdd vss tia3", output)

    def test_vdd_and_vss_swapped_fail(self):
        status, output = self.check(self.copy(FAULTS / "symbol_vdd_vss_swapped.patch"))
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output), {"pins": "FAIL", "zt_1mhz": "FAIL", "bw_3db": "FAIL"}, output)
        self.assertIn("x1 in out vss vdd tia3", output)

    def test_a_deck_without_the_r_f_correction_fails(self):
        copy = self.folder / "copies" / self.name()
        shutil.copytree(ROOT / "checks", copy / "checks")
        # the copy reads the project's files from its own root
        for entry in ("benches", "signoff", "tech", "designs", "specs"):
            (copy / entry).symlink_to(ROOT / entry)
        run(["patch", "-p1", "-d", copy, "-i", FAULTS / "symbol_check_no_correction.patch"])
        found = importlib.util.spec_from_file_location("symbol_check_bugged", copy / "checks" / "symbol_check.py")
        bugged = importlib.util.module_from_spec(found)
        found.loader.exec_module(bugged)
        status, output = self.check(module=bugged)
        self.assertEqual(status, 1, output)
        self.assertEqual(rows(output), {"pins": "pass", "zt_1mhz": "FAIL", "bw_3db": "FAIL"}, output)

    def test_a_schematic_beside_the_symbol_is_left_alone(self):
        testbench = self.copy()
        (testbench.parent / "tia3.sch").write_text(SCHEMATIC)
        status, output = self.check(testbench)
        self.assertEqual(status, 0, output)
        netlist = (self.folder / "out" / self.name() / "xschem" / "tia3_tb.spice").read_text()
        self.assertNotIn("\n.subckt tia3", netlist)
        self.assertIn("x1 in out vdd vss tia3", netlist)

    def test_a_symbol_that_descends_into_its_schematic_fails(self):
        testbench = self.copy()
        (testbench.parent / "tia3.sch").write_text(SCHEMATIC)
        symbol = testbench.parent / "tia3.sym"
        symbol.write_text(symbol.read_text().replace("type=primitive", "type=subcircuit", 1))
        status, output = self.check(testbench)
        self.fails_on(status, output, "xschem netlisted a schematic under the symbol (.subckt tia3 in out vdd vss)")

    # the limits, on numbers

    def test_just_past_each_limit_fails_and_just_inside_passes(self):
        for name, limit in (("zt_1mhz", symbol_check.Z_LIMIT), ("bw_3db", symbol_check.BANDWIDTH_LIMIT)):
            for sign in (1, -1):
                for margin, verdict in ((1.02, "FAIL"), (0.98, "pass")):
                    read = dict(BENCH, **{name: BENCH[name] * (1 + sign * margin * limit)})
                    with self.subTest(name=name, sign=sign, margin=margin):
                        found = {row["name"]: row["verdict"] for row in symbol_check.compare(read, BENCH)}
                        other = "bw_3db" if name == "zt_1mhz" else "zt_1mhz"
                        self.assertEqual(found, {name: verdict, other: "pass"})

    def test_a_figure_that_is_not_positive_fails(self):
        for value in (0.0, -BENCH["zt_1mhz"], math.nan, math.inf):
            for read, bench in ((dict(BENCH, zt_1mhz=value), BENCH), (BENCH, dict(BENCH, zt_1mhz=value))):
                with self.subTest(value=value, read=read is not BENCH):
                    found = symbol_check.compare(read, bench)
                    self.assertEqual(found[0]["verdict"], "FAIL")
                    self.assertEqual(found[1]["verdict"], "pass")

    def test_the_pins_must_follow_the_schematic(self):
        ports = ["in", "out", "vdd", "vss"]
        self.assertEqual(symbol_check.pins_row(list(ports), ports)["verdict"], "pass")
        for nodes in (["out", "in", "vdd", "vss"], ["in", "out", "vss", "vdd"], ["in", "out", "vdd"]):
            with self.subTest(nodes=nodes):
                self.assertEqual(symbol_check.pins_row(nodes, ports)["verdict"], "FAIL")

    # testbenches that are not one instance of tia3 with its values as parameters

    def test_no_instance_fails(self):
        status, output = self.check(self.edited("C {tia3.sym} 400 0 0 0 {name=x1}\n", ""))
        self.fails_on(status, output, "0 instances of tia3, not one")

    def test_two_instances_fail(self):
        # a second block on the same nets by labels, since xschem itself stops on an overlapped
        # instance or an unconnected pin
        line = "C {tia3.sym} 400 0 0 0 {name=x1}\n"
        second = ("C {tia3.sym} 400 300 0 0 {name=x2}\n"
                  "C {lab_pin.sym} 340 300 0 0 {name=p7 lab=in}\n"
                  "C {lab_pin.sym} 460 300 2 0 {name=p8 lab=out}\n"
                  "C {lab_pin.sym} 400 240 0 0 {name=p9 lab=vdd}\n"
                  "C {lab_pin.sym} 400 360 0 0 {name=p10 lab=vss}\n")
        status, output = self.check(self.edited(line, line + second))
        self.fails_on(status, output, "2 instances of tia3 (x1, x2), not one")

    def test_a_typed_in_load_fails(self):
        status, output = self.check(self.edited("value=\\{cload\\}", "value=100f"))
        self.fails_on(status, output, "cload is 100f, not {cload}")

    def test_z_is_out_over_the_input_current(self):
        status, output = self.check(self.edited('ac 1"', 'ac 2"'))
        self.assertEqual(status, 0, output)
        self.assertLess(abs(errors(output)["zt_1mhz"]), 0.05, output)

    def test_a_current_source_without_ac_fails(self):
        status, output = self.check(self.edited(' ac 1"', '"'))
        self.fails_on(status, output, "iphoto has no AC magnitude")

    def test_another_parameters_file_fails(self):
        other = self.folder / "other" / "tia3_params.spice"
        other.parent.mkdir(exist_ok=True)
        shutil.copy(self.netlist / "tia3_params.spice", other)
        status, output = self.check(params=other)
        self.fails_on(status, output, f"not {other}")

    def test_an_unconnected_instance_fails(self):
        line = "C {tia3.sym} 400 0 0 0 {name=x1}\n"
        status, output = self.check(self.edited(line, line + "C {tia3.sym} 400 300 0 0 {name=x2}\n"))
        self.fails_on(status, output, "exited with 10")

    def test_an_overlapped_instance_fails(self):
        line = "C {tia3.sym} 400 0 0 0 {name=x1}\n"
        status, output = self.check(self.edited(line, line + line.replace("x1", "x2")))
        self.fails_on(status, output, "exited with 10", "overlapped instance")

    def test_a_garbled_testbench_fails(self):
        testbench = self.copy()
        testbench.write_text("garbage {{{\nC {\n")
        status, output = self.check(testbench)
        self.fails_on(status, output, "0 instances of tia3")

    # missing tools and inputs

    def test_a_missing_testbench_fails(self):
        status, output = self.check(self.folder / "xschem" / "none_tb.sch")
        self.fails_on(status, output, "none_tb.sch: no such testbench")

    def test_a_missing_xschem_fails(self):
        status, output = self.check(xschem="nokit-xschem")
        self.fails_on(status, output, "nokit-xschem: not found")

    def test_a_missing_signoff_fails(self):
        status, output = self.check(printed=None, signoff="nokit-signoff")
        self.fails_on(status, output, "nokit-signoff: not found")

    def test_xschem_that_fails_or_writes_nothing_fails(self):
        for command, words in (("false", "exited with 1"), ("true", "wrote no tia3_tb.spice")):
            with self.subTest(command=command):
                status, output = self.check(xschem=command)
                self.fails_on(status, output, words)

    def test_a_missing_symbol_fails(self):
        testbench = self.copy()
        (testbench.parent / "tia3.sym").unlink()
        status, output = self.check(testbench)
        self.fails_on(status, output, "xschem found no symbol for x1")

    def test_missing_inputs_fail_with_the_file_named(self):
        missing = self.folder / "none"
        for key, name in (("extracted", "tia3.spice"), ("netlist", "tia3.spice"), ("values", "tia3_values.spice"),
                          ("params", "tia3_params.spice"), ("printed", "ac.txt")):
            with self.subTest(key=key):
                status, output = self.check(**{key: missing / name})
                self.fails_on(status, output, missing / name)

    def test_an_extracted_block_with_other_ports_fails(self):
        block = self.folder / "copies" / self.name() / "tia3.spice"
        block.parent.mkdir(parents=True)
        block.write_text(self.extracted.read_text().replace(".subckt tia3 in out vdd vss", ".subckt tia3 out in vdd vss", 1))
        status, output = self.check(extracted=block)
        self.fails_on(status, output, block, "has ports out in vdd vss")

    def test_a_garbled_printout_fails(self):
        printed = self.folder / "copies" / self.name() / "ac.txt"
        printed.parent.mkdir(parents=True)
        printed.write_text(PRINTED.read_text().replace("bw_3db=166.4", "bw_3db=fast"))
        status, output = self.check(printed=printed)
        self.fails_on(status, output, "bw_3db=fast is not a number")
        printed.write_text("".join(line for line in PRINTED.read_text().splitlines(keepends=True)
                                   if not line.startswith("ac tt")))
        status, output = self.check(printed=printed)
        self.fails_on(status, output, "printed no run of ac at tt")


if __name__ == "__main__":
    unittest.main()
