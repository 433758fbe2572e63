# Tests for checks/derive_tia.py

import importlib.util
import io
import json
import math
import sys
import tempfile
import tomllib
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np
import sympy as sp

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("derive_tia", ROOT / "checks" / "derive_tia.py")
derive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(derive)

ONE_STAGE = ROOT / "tests" / "cases" / "derive_one_stage.toml"
PARAMETERS = tomllib.loads(ONE_STAGE.read_text())
SECTIONS = derive.read_parameters(ONE_STAGE)


def stage_figures(gm, r_d, r_f, c_d, c_l):
    """The stage's JSON from the closed forms in floats, the poles from numpy."""
    z0 = r_d * (gm * r_f - 1) / (1 + gm * r_d)
    omega_n = math.sqrt((1 + gm * r_d) / (r_f * r_d * c_d * c_l))
    inverse_q_omega_n = (r_d * c_l + (r_f + r_d) * c_d) / (1 + gm * r_d)
    q = 1 / (omega_n * inverse_q_omega_n)
    poles = np.roots([1 / omega_n ** 2, inverse_q_omega_n, 1])
    return {"z0": z0, "z_dc": -z0, "omega_n": omega_n, "q": q, "damping": 1 / (2 * q),
            "r_in": (r_f + r_d) / (1 + gm * r_d), "r_out": r_d / (1 + gm * r_d),
            "voltage_gain": -r_d * (gm * r_f - 1) / (r_f + r_d),
            "poles": [[p.real, p.imag] for p in sorted(poles, key=abs)]}


def chain_figures(r_f, c_f, c_in, c_load, stage):
    """A chain of one stage: Z(0) by hand and the poles as the roots of det(G + sC)."""
    gm, gds, c_out, c_miller = stage["gm"], stage["gds"], stage["c_out"], stage["c_miller"]
    g_f = 1 / r_f
    across = c_f + c_miller
    at_in = c_in + across
    at_out = c_out + c_load + across
    determinant = [at_in * at_out - across ** 2,
                   at_in * (g_f + gds) + at_out * g_f + across * gm - 2 * across * g_f,
                   g_f * (gm + gds)]
    z_dc = -(gm * r_f - 1) / (gm + gds)
    poles = sorted(np.roots(determinant), key=abs)
    return {"z_dc": z_dc, "z0": abs(z_dc), "poles": [[p.real, p.imag] for p in poles]}


def figures(parameters=PARAMETERS):
    chain = parameters["chain"]
    return {"file": str(ONE_STAGE), "stage": stage_figures(**parameters["stage"]),
            "chain": chain_figures(chain["r_f"], chain["c_f"], chain["c_in"], chain["c_load"], chain["stage"][0])}


def failing(rows):
    return [row.name for row in rows if row.problem]


class DerivationTest(unittest.TestCase):
    def test_the_derived_expressions_are_the_architecture_forms(self):
        derived = derive.derive()
        for name, form in derive.ARCHITECTURE.items():
            self.assertEqual(sp.simplify(derived[name] - form), 0, name)

    def test_z_is_second_order_and_inverts(self):
        derived = derive.derive()
        g_m, R_D, R_F, C_D, C_L, s = derive.g_m, derive.R_D, derive.R_F, derive.C_D, derive.C_L, derive.s
        form = -derive.ARCHITECTURE["z0"] / (s ** 2 / derive.ARCHITECTURE["omega_n_squared"]
                                             + s * derive.ARCHITECTURE["inverse_q_omega_n"] + 1)
        self.assertEqual(sp.simplify(derived["z"] - form), 0)
        at = {g_m: sp.Rational(1, 100), R_D: 1000, R_F: 5000, C_D: sp.Rational(1, 10 ** 13),
              C_L: sp.Rational(1, 10 ** 13)}
        self.assertLess(derived["z"].subs(at).subs(s, 0), 0)

    def test_the_voltage_gain_is_r_t_over_r_in(self):
        derived = derive.derive()
        self.assertEqual(sp.simplify(derived["voltage_gain"] - derived["r_t"] / derived["r_in"]), 0)
        # the printed form of the gain drops the sign
        self.assertNotEqual(sp.simplify(derived["voltage_gain"] + derive.ARCHITECTURE["voltage_gain"]), 0)

    def test_the_poles_give_omega_n_and_q(self):
        derived = derive.derive()
        first, second = derived["poles"]
        self.assertEqual(sp.simplify(first * second - derived["omega_n_squared"]), 0)
        self.assertEqual(sp.simplify(-(first + second) - derived["omega_n_squared"] * derived["inverse_q_omega_n"]), 0)

    def test_the_derivation_passes(self):
        with redirect_stdout(io.StringIO()) as out:
            self.assertEqual(derive.show_derivation(), [])
        self.assertIn("R_T/R_in with R_T = Z(0): holds", out.getvalue())


class DimensionTest(unittest.TestCase):
    def test_an_impedance_plus_an_admittance_is_flagged(self):
        sum_ = derive.R_D + derive.s * derive.C_L
        self.assertIsNone(derive.dimension(sum_))
        self.assertIsNone(derive.dimension(derive.V_out / sum_))
        part, terms = derive.unlike_terms(derive.V_out / sum_)
        self.assertEqual(part, sum_)
        self.assertEqual(sorted(derive.dimension_name(found) for _, found in terms), ["an admittance", "an impedance"])

    def test_a_conductance_plus_an_admittance_passes(self):
        sum_ = 1 / derive.R_D + derive.s * derive.C_L
        self.assertTrue(derive.alike(derive.dimension(sum_), derive.conductance))
        self.assertIsNone(derive.unlike_terms(sum_))
        self.assertTrue(derive.balanced(derive.CORRECTED_OUTPUT_NODE))
        self.assertFalse(derive.balanced(derive.PRINTED_OUTPUT_NODE))

    def test_the_printed_damping_term_is_a_frequency(self):
        printed = derive.dimension(derive.PRINTED_INVERSE_Q_OMEGA_N)
        self.assertTrue(derive.alike(printed, derive.frequency))
        self.assertFalse(derive.alike(printed, derive.time))
        self.assertTrue(derive.alike(derive.dimension(derive.derive()["inverse_q_omega_n"]), derive.time))

    def test_the_check_passes_and_fails_when_a_printed_form_is_consistent(self):
        with redirect_stdout(io.StringIO()):
            self.assertEqual(derive.show_dimensions(), [])
            with mock.patch.object(derive, "PRINTED_OUTPUT_NODE", derive.CORRECTED_OUTPUT_NODE):
                self.assertEqual(len(derive.show_dimensions()), 1)
            with mock.patch.object(derive, "PRINTED_INVERSE_Q_OMEGA_N", derive.ARCHITECTURE["inverse_q_omega_n"]):
                self.assertEqual(len(derive.show_dimensions()), 1)


class CompareTest(unittest.TestCase):
    def test_the_closed_forms_pass(self):
        rows = derive.compare(figures(), SECTIONS, "case")
        self.assertEqual(failing(rows), [])
        self.assertEqual(len(rows), 10 + 2 + 2)
        self.assertLess(max(abs(row.error) for row in rows), 1e-12)

    def test_just_past_the_stage_limit_fails_and_just_inside_passes(self):
        for key in ("omega_n", "z_dc", "voltage_gain"):
            for factor, expected in ((1 + 1.1e-9, [f"stage.{key}"]), (1 - 1.1e-9, [f"stage.{key}"]),
                                     (1 + 0.9e-9, []), (1 - 0.9e-9, [])):
                made = figures()
                made["stage"][key] *= factor
                self.assertEqual(failing(derive.compare(made, SECTIONS, "case")), expected, (key, factor))

    def test_just_past_each_pole_limit_fails_and_just_inside_passes(self):
        for section, limit in (("stage", 1e-9), ("chain", 1e-6)):
            for factor, fails in ((1 + 1.1 * limit, True), (1 + 0.9 * limit, False)):
                made = figures()
                made[section]["poles"][0] = [x * factor for x in made[section]["poles"][0]]
                names = failing(derive.compare(made, SECTIONS, "case"))
                self.assertEqual(len(names), 1 if fails else 0, (section, factor))
                self.assertTrue(all(name.startswith(f"{section}.pole") for name in names), names)

    def test_poles_match_in_any_order(self):
        made = figures()
        made["stage"]["poles"].reverse()
        made["chain"]["poles"].reverse()
        self.assertEqual(failing(derive.compare(made, SECTIONS, "case")), [])

    def test_a_missing_figure_fails(self):
        for section, key in (("stage", "omega_n"), ("chain", "z_dc"), ("stage", "poles"), ("chain", "poles")):
            made = figures()
            del made[section][key]
            rows = [row for row in derive.compare(made, SECTIONS, "case") if row.problem]
            self.assertEqual(len(rows), 1, key)
            self.assertIn(key, rows[0].name)
            self.assertEqual(rows[0].problem, "missing from the JSON")

    def test_a_missing_section_fails_each_figure(self):
        made = figures()
        del made["chain"]
        self.assertEqual(failing(derive.compare(made, SECTIONS, "case")), ["chain.z_dc", "chain.z0", "chain.poles"])

    def test_a_value_that_is_not_a_finite_number_fails(self):
        for value in (math.nan, math.inf, "1.0", None, True):
            made = figures()
            made["stage"]["q"] = value
            self.assertEqual(failing(derive.compare(made, SECTIONS, "case")), ["stage.q"], value)
        for poles in ([[1.0, math.nan], [1.0, 0.0]], [[1.0, 0.0]], [1.0, 2.0], "poles"):
            made = figures()
            made["stage"]["poles"] = poles
            self.assertEqual(failing(derive.compare(made, SECTIONS, "case")), ["stage.poles"], poles)

    def test_a_missing_or_bad_parameter_names_the_file_and_key(self):
        cases = (("r_d = 1.5e3\n", "", r"\[stage\] has no r_d"),
                 ("c_in = 300e-15\n", "", r"\[chain\] has no c_in"),
                 ("gds = 1e-3\n", "", r"\[\[chain.stage\]\] 1 has no gds"),
                 ("c_l = 80e-15", "c_l = 0.0", r"\[stage\] c_l = 0 is not above 0"),
                 ("gm = 10e-3", "gm = -10e-3", r"\[stage\] gm = -0.01 is not above 0"),
                 ("c_d = 150e-15", "c_d = 0.0", r"\[stage\] c_d = 0 is not above 0"),
                 ("c_f = 20e-15", "c_f = -20e-15", r"\[chain\] c_f = -2e-14 is below 0"),
                 ("c_load = 50e-15", "c_load = -50e-15", r"\[chain\] c_load = -5e-14 is below 0"),
                 ("c_out = 80e-15", "c_out = 0.0", r"\[\[chain.stage\]\] 1 c_out = 0 is not above 0"),
                 ("c_miller = 4e-15", "c_miller = -4e-15", r"\[\[chain.stage\]\] 1 c_miller = -4e-15 is below 0"))
        text = ONE_STAGE.read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.toml"
            for old, new, message in cases:
                self.assertIn(old, text)
                path.write_text(text.replace(old, new, 1))
                with self.assertRaisesRegex(derive.CheckError, f"^{path}: {message}$"):
                    derive.read_parameters(path)

    def test_the_chain_reference_holds_for_three_stages(self):
        # three equal stages without capacitors between nodes: Z(0) by hand
        stage = {"gm": 4e-3, "gds": 2e-3, "c_out": 250e-15}
        values = {"r_f": 20e3, "c_f": 0.0, "c_in": 350e-15, "c_load": 0.0,
                  "stages": [dict(stage, c_miller=0.0) for _ in range(3)]}
        gm, gds, g_f = stage["gm"], stage["gds"], 1 / values["r_f"]
        pulled = gm * (gm / gds) ** 2
        expected = (g_f - pulled) / (g_f * (gds + pulled))
        reference = derive.chain_reference(values, "case")
        self.assertAlmostEqual(reference["z_dc"] / expected, 1, delta=1e-12)
        self.assertEqual(len(reference["poles"]), 4)
        self.assertTrue(all(pole.real < 0 for pole in reference["poles"]))


class JudgeTest(unittest.TestCase):
    def test_the_worst_is_the_largest_magnitude_in_either_order(self):
        self.assertEqual(derive.worst([2e-10, -5e-10]), 1)
        self.assertEqual(derive.worst([-5e-10, 2e-10]), 0)
        self.assertEqual(derive.worst([1e-12, 3e-7, -2e-9]), 1)
        self.assertEqual(derive.worst([-2e-9, 3e-7, 1e-12]), 1)

    def test_the_error_is_taken_against_the_magnitude(self):
        self.assertAlmostEqual(derive.relative_error(-0.9, -1.0), 0.1)
        self.assertAlmostEqual(derive.relative_error(complex(3, 4.5), complex(3, 4)), 0.1)
        self.assertEqual(derive.relative_error(0.0, 0.0), 0.0)
        self.assertTrue(derive.beyond(derive.relative_error(1e-30, 0.0), 1e-9))
        self.assertTrue(derive.beyond(math.nan, 1e-9))


# a stand-in sizer that prints the JSON file next to it
FAKE_SIZER = """
import sys
if sys.argv[1:2] != ["model"] or sys.argv[3:] != ["--json"]:
    sys.exit("ocaline-sizer: error: usage")
print(open({json!r}).read())
"""


class MainTest(unittest.TestCase):
    def run_main(self, text, files=(str(ONE_STAGE),)):
        with tempfile.TemporaryDirectory() as folder:
            json_path = Path(folder) / "model.json"
            json_path.write_text(text)
            sizer = Path(folder) / "sizer"
            sizer.write_text(f"#!{sys.executable}\n" + FAKE_SIZER.format(json=str(json_path)))
            sizer.chmod(0o755)
            with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()) as err:
                status = derive.main(["--sizer", str(sizer), *files])
        return status, out.getvalue(), err.getvalue()

    def test_a_matching_sizer_passes(self):
        status, out, err = self.run_main(json.dumps(figures()))
        self.assertEqual(status, 0, out + err)
        self.assertIn("stage.pole2", out)
        self.assertIn("worst relative error", out)

    def test_a_figure_past_its_limit_fails_naming_the_file_and_key(self):
        made = figures()
        made["stage"]["r_out"] *= 1 + 2e-9
        status, out, err = self.run_main(json.dumps(made))
        self.assertEqual(status, 1, out + err)
        self.assertIn(f"{ONE_STAGE} stage.r_out: beyond 1e-09", err)

    def test_the_worst_is_named_with_unequal_errors_in_both_orders(self):
        for first, second, named in ((2e-10, -5e-10, "stage.r_in"), (-5e-10, 2e-10, "stage.z0")):
            made = figures()
            made["stage"]["z0"] *= 1 + first
            made["stage"]["r_in"] *= 1 + second
            status, out, err = self.run_main(json.dumps(made))
            self.assertEqual(status, 0, out + err)
            self.assertIn(f"worst relative error 5.00e-10: {named} of {ONE_STAGE}", out)

    def test_a_missing_key_fails_naming_the_file_and_key(self):
        made = figures()
        del made["stage"]["damping"]
        status, out, err = self.run_main(json.dumps(made))
        self.assertEqual(status, 1, out + err)
        self.assertIn(f"{ONE_STAGE} stage.damping: missing from the JSON", err)

    def test_a_garbled_json_fails_naming_the_file(self):
        for text in ('{"stage": {"z0": 1.0', "", "[1, 2]"):
            status, out, err = self.run_main(text)
            self.assertEqual(status, 2, text)
            self.assertIn(f"ocaline-sizer model {ONE_STAGE}", err)
            self.assertIn("JSON", err)

    def test_a_missing_parameter_file_fails_naming_it(self):
        missing = str(ROOT / "tests" / "cases" / "derive_none.toml")
        status, out, err = self.run_main(json.dumps(figures()), files=(missing,))
        self.assertEqual(status, 2)
        self.assertIn(f"{missing}: No such file", err)

    def test_a_garbled_parameter_file_fails_naming_it(self):
        garbled = str(ROOT / "tests" / "cases" / "garbled.toml")
        status, out, err = self.run_main(json.dumps(figures()), files=(garbled,))
        self.assertEqual(status, 2)
        self.assertIn(garbled, err)

    def test_a_failing_sizer_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()) as err:
                status = derive.main(["--sizer", str(Path(folder) / "none"), str(ONE_STAGE)])
        self.assertEqual(status, 2)
        self.assertIn(str(ONE_STAGE), err.getvalue())


if __name__ == "__main__":
    unittest.main()
