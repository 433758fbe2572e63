#!/usr/bin/env python3
"""The resistor-feedback stage derived from its node equations, and ocaline-sizer model against it."""
import argparse
import functools
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import sympy as sp
from sympy.physics import units
from sympy.physics.units.definitions.dimension_definitions import (capacitance, conductance, current, frequency,
                                                                   impedance, time, voltage)
from sympy.physics.units.systems.si import SI, dimsys_SI

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_ac
from model_ac import CheckError

STAGE_LIMIT = 1e-9
CHAIN_DC_LIMIT = 1e-9
CHAIN_POLE_LIMIT = 1e-6
DIGITS = 30

STAGE_FIGURES = ("z0", "z_dc", "omega_n", "q", "damping", "r_in", "r_out", "voltage_gain")

g_m, R_D, R_F, C_D, C_L = sp.symbols("g_m R_D R_F C_D C_L", positive=True)
s = sp.Symbol("s")
V_in, V_out, I_in, I_X = sp.symbols("V_in V_out I_in I_X")
SYMBOLS = {"gm": g_m, "r_d": R_D, "r_f": R_F, "c_d": C_D, "c_l": C_L}

# the forms the stage must reduce to
ARCHITECTURE = {
    "z0": R_D * (g_m * R_F - 1) / (1 + g_m * R_D),
    "omega_n_squared": (1 + g_m * R_D) / (R_F * R_D * C_D * C_L),
    "inverse_q_omega_n": (R_D * C_L + (R_F + R_D) * C_D) / (1 + g_m * R_D),
    "r_in": (R_F + R_D) / (1 + g_m * R_D),
    "r_out": R_D / (1 + g_m * R_D),
    "voltage_gain": -R_D * (g_m * R_F - 1) / (R_F + R_D),
}

# the 5 GHz Optical Front End thesis, section 3.2.4, as printed
PRINTED_OUTPUT_NODE = sp.Eq(V_out / (R_D + s * C_L), I_in - V_in * s * C_D - g_m * V_in)
CORRECTED_OUTPUT_NODE = sp.Eq(V_out * (1 / R_D + s * C_L), I_in - V_in * s * C_D - g_m * V_in)
PRINTED_INVERSE_Q_OMEGA_N = (1 + g_m * R_D) / (R_D * C_L + (R_F + R_D) * C_D)

DIMENSIONS = {g_m: conductance, R_D: impedance, R_F: impedance, C_D: capacitance, C_L: capacitance,
              s: 1 / time, V_in: voltage, V_out: voltage, I_in: current, I_X: current}
DIMENSION_NAMES = ((impedance, "an impedance"), (conductance, "an admittance"), (time, "a time"),
                   (frequency, "a frequency"), (current, "a current"), (voltage, "a voltage"),
                   (units.Dimension(1), "dimensionless"))

Row = namedtuple("Row", "name value reference error limit problem")


def stand_in(symbol, dimension):
    quantity = units.Quantity(f"{symbol}_dimension")
    SI.set_quantity_dimension(quantity, dimension)
    return quantity


QUANTITIES = {symbol: stand_in(symbol, dimension) for symbol, dimension in DIMENSIONS.items()}


def kcl(capacitors=True, test_current=0):
    """KCL at in and out, the currents leaving each node on the left and the sources on the right."""
    c_d, c_l = (C_D, C_L) if capacitors else (0, 0)
    at_in = sp.Eq(V_in * s * c_d + (V_in - V_out) / R_F, I_in)
    at_out = sp.Eq((V_out - V_in) / R_F + V_out / R_D + V_out * s * c_l + g_m * V_in, test_current)
    return at_in, at_out


def same(first, second):
    return sp.simplify(first - second) == 0


@functools.cache
def derive():
    """Every stage expression, solved from the node equations."""
    solved = sp.solve(kcl(), [V_in, V_out], dict=True)[0]
    numerator, denominator = sp.fraction(sp.factor(sp.simplify(solved[V_out] / I_in)))
    denominator = sp.collect(sp.expand(denominator), s, sp.factor)
    z = numerator / denominator
    z0 = sp.factor(-z.subs(s, 0))
    if s in numerator.free_symbols:
        raise CheckError(f"Z(s) has a zero: {z}")

    # normalized denominator
    a0, a1, a2 = (sp.Poly(denominator, s).coeff_monomial(s ** k) for k in range(3))
    omega_n_squared = sp.factor(a0 / a2)
    inverse_q_omega_n = sp.factor(a1 / a0)
    if not same(z, -z0 / (s ** 2 / omega_n_squared + s * inverse_q_omega_n + 1)):
        raise CheckError(f"Z(s) is not second order over a constant: {z}")
    omega_n = sp.sqrt(omega_n_squared)
    q = 1 / (omega_n * inverse_q_omega_n)
    discriminant = sp.sqrt(a1 ** 2 - 4 * a2 * a0)
    poles = ((-a1 - discriminant) / (2 * a2), (-a1 + discriminant) / (2 * a2))

    # test voltage at in, no capacitors
    at_in, at_out = kcl(capacitors=False)
    solved = sp.solve([at_in, at_out], [I_in, V_out], dict=True)[0]
    r_in = sp.factor(V_in / solved[I_in])

    # input open, test current into out
    at_in, at_out = (equation.subs(I_in, 0) for equation in kcl(capacitors=False, test_current=I_X))
    solved = sp.solve([at_in, at_out], [V_in, V_out], dict=True)[0]
    r_out = sp.factor(solved[V_out] / I_X)

    # in driven by a voltage source, which supplies whatever in draws
    voltage_gain = sp.factor(sp.solve(kcl(capacitors=False)[1], V_out)[0] / V_in)

    return {"z": z, "z0": z0, "z_dc": -z0, "omega_n_squared": omega_n_squared, "inverse_q_omega_n": inverse_q_omega_n,
            "omega_n": omega_n, "q": q, "damping": 1 / (2 * q), "r_in": r_in, "r_out": r_out,
            "voltage_gain": voltage_gain, "r_t": -z0, "poles": poles}


def dimension(expression):
    """The SI dimension of an expression in the stage symbols, or None when it adds unlike terms."""
    # The private SI._collect_factor_and_dimension is used because it is the only sympy call
    # that rejects a sum of unlike dimensions rather than dropping a term.
    try:
        _, found = SI._collect_factor_and_dimension(sp.sympify(expression).subs(QUANTITIES))
    except ValueError:
        return None
    return found


def alike(first, second):
    return first is not None and second is not None and dimsys_SI.equivalent_dims(first, second)


def dimension_name(found):
    if found is None:
        return "inconsistent"
    for known, name in DIMENSION_NAMES:
        if alike(found, known):
            return name
    return str(dimsys_SI.get_dimensional_dependencies(found))


def unlike_terms(expression):
    """The first sum whose terms differ in dimension, with those terms, or None."""
    for part in sp.preorder_traversal(sp.sympify(expression)):
        if not isinstance(part, sp.Add):
            continue
        found = [dimension(term) for term in part.args]
        if None in found:
            continue
        if not all(alike(found[0], other) for other in found[1:]):
            return part, list(zip(part.args, found))
    return None


def balanced(equation):
    return alike(dimension(equation.lhs), dimension(equation.rhs))


def show_derivation():
    """Print the derived expressions; gives the failures."""
    derived = derive()
    failed = []
    print("Resistor-feedback stage, from KCL at in and out")
    print(f"  Z(s) = V_out/I_in = {derived['z']}")
    print(f"  Z0 = -Z(0) = {derived['z0']}")
    print(f"  omega_n^2 = {derived['omega_n_squared']}")
    print(f"  1/(Q omega_n) = {derived['inverse_q_omega_n']}")
    print(f"  R_in = {derived['r_in']}")
    print(f"  R_out = {derived['r_out']}")
    print(f"  V_out/V_in = {derived['voltage_gain']}")
    print(f"  poles = {derived['poles'][0]}, {derived['poles'][1]}")
    for name, form in ARCHITECTURE.items():
        if not same(derived[name], form):
            failed.append(f"derivation: {name} = {derived[name]} is not {form}")
    if same(derived["voltage_gain"], derived["r_t"] / derived["r_in"]):
        print("  V_out/V_in = R_T/R_in with R_T = Z(0): holds")
    else:
        failed.append("derivation: V_out/V_in is not R_T/R_in")
    print()
    return failed


def show_dimensions():
    """Print the dimensional faults of the printed forms and check the corrected ones; gives the failures."""
    derived = derive()
    failed = []
    print("Dimensions in SI")
    print("  the 5 GHz Optical Front End thesis, section 3.2.4, equation 3.58, output node")
    fault = unlike_terms(PRINTED_OUTPUT_NODE.lhs)
    if balanced(PRINTED_OUTPUT_NODE) or fault is None:
        failed.append(f"dimensions: the printed output node equation {PRINTED_OUTPUT_NODE} is found consistent")
    else:
        terms = " to ".join(f"{term} ({dimension_name(found)})" for term, found in fault[1])
        print(f"  printed: {PRINTED_OUTPUT_NODE.lhs} = {PRINTED_OUTPUT_NODE.rhs}")
        print(f"    fault: {fault[0]} adds {terms}")
    if balanced(CORRECTED_OUTPUT_NODE):
        print(f"  correct: {CORRECTED_OUTPUT_NODE.lhs} = {CORRECTED_OUTPUT_NODE.rhs}, "
              f"{dimension_name(dimension(CORRECTED_OUTPUT_NODE.lhs))} on each side")
    else:
        failed.append(f"dimensions: the corrected output node equation {CORRECTED_OUTPUT_NODE} is inconsistent")

    printed = dimension(PRINTED_INVERSE_Q_OMEGA_N)
    if alike(printed, time):
        failed.append(f"dimensions: the printed (Q_n omega_n)^-1 = {PRINTED_INVERSE_Q_OMEGA_N} is found a time")
    else:
        print("  the same section, the damping term printed after equation 3.61")
        print(f"  printed: (Q_n omega_n)^-1 = {PRINTED_INVERSE_Q_OMEGA_N}")
        print(f"    fault: it is {dimension_name(printed)}, but s/(Q omega_n) must be dimensionless, so "
              "1/(Q omega_n) must be a time")
    if alike(dimension(derived["inverse_q_omega_n"]), time):
        print(f"  correct: 1/(Q omega_n) = {derived['inverse_q_omega_n']}, a time")
    else:
        failed.append(f"dimensions: the derived 1/(Q omega_n) = {derived['inverse_q_omega_n']} is not a time")

    # the rest of the derivation
    expected = {"z": impedance, "z0": impedance, "omega_n_squared": frequency ** 2, "r_in": impedance,
                "r_out": impedance, "voltage_gain": units.Dimension(1)}
    for name, wanted in expected.items():
        if not alike(dimension(derived[name]), wanted):
            failed.append(f"dimensions: the derived {name} = {derived[name]} is not {wanted}")
    print()
    return failed


def read_parameters(path):
    """The sections of one parameter file as model_ac reads them. The closed forms also need
    every element of the stage above 0 and no negative capacitance in the chain."""
    sections = model_ac.read_parameters(path)
    if "stage" in sections:
        for key in model_ac.STAGE_KEYS:
            model_ac.positive(sections["stage"], key, path, "[stage]")
    if "chain" in sections:
        chain = sections["chain"]
        for key in ("c_f", "c_in", "c_load"):
            model_ac.nonnegative(chain, key, path, "[chain]")
        for index, stage in enumerate(chain["stages"], start=1):
            where = f"[[chain.stage]] {index}"
            model_ac.positive(stage, "c_out", path, where)
            model_ac.nonnegative(stage, "c_miller", path, where)
    return sections


def exact(value):
    return sp.Rational(value)


def evaluate(expression, values):
    """An expression at the given parameters, exactly and then to f64."""
    result = sp.N(expression.subs({SYMBOLS[key]: exact(value) for key, value in values.items()}), DIGITS)
    real, imaginary = result.as_real_imag()
    if imaginary == 0:
        return float(real)
    return complex(float(real), float(imaginary))


def stage_reference(values):
    derived = derive()
    reference = {key: evaluate(derived[key], values) for key in STAGE_FIGURES}
    reference["poles"] = [complex(evaluate(pole, values)) for pole in derived["poles"]]
    return reference


def couple(matrix, a, b, value):
    matrix[a, a] += value
    matrix[b, b] += value
    matrix[a, b] -= value
    matrix[b, a] -= value


def chain_matrices(values):
    """G and C of the chain with exact entries, nodes in, 1..N, currents leaving each node."""
    stages = values["stages"]
    out = len(stages)
    conductance_matrix = sp.zeros(out + 1, out + 1)
    capacitance_matrix = sp.zeros(out + 1, out + 1)
    couple(conductance_matrix, 0, out, 1 / exact(values["r_f"]))
    couple(capacitance_matrix, 0, out, exact(values["c_f"]))
    capacitance_matrix[0, 0] += exact(values["c_in"])
    capacitance_matrix[out, out] += exact(values["c_load"])
    for k, stage in enumerate(stages, start=1):
        conductance_matrix[k, k - 1] += exact(stage["gm"])
        conductance_matrix[k, k] += exact(stage["gds"])
        capacitance_matrix[k, k] += exact(stage["c_out"])
        couple(capacitance_matrix, k - 1, k, exact(stage["c_miller"]))
    return conductance_matrix, capacitance_matrix


def chain_reference(values, source):
    conductance_matrix, capacitance_matrix = chain_matrices(values)
    if conductance_matrix.det() == 0:
        raise CheckError(f"{source}: [chain] has no DC solution")
    if capacitance_matrix.det() == 0:
        raise CheckError(f"{source}: [chain] C is singular, so the poles are not its eigenvalues")
    drive = sp.zeros(conductance_matrix.rows, 1)
    drive[0] = 1
    z_dc = float(conductance_matrix.LUsolve(drive)[-1])
    system = -np.linalg.solve(np.array(capacitance_matrix, dtype=float), np.array(conductance_matrix, dtype=float))
    return {"z_dc": z_dc, "z0": abs(z_dc), "poles": list(np.linalg.eigvals(system))}


def relative_error(value, reference):
    """Signed for real figures and a magnitude for poles."""
    if reference == 0:
        return 0.0 if value == 0 else math.inf
    if isinstance(value, complex) or isinstance(reference, complex):
        return abs(value - reference) / abs(reference)
    return (value - reference) / abs(reference)


def beyond(error, limit):
    return not abs(error) <= limit


def worst(errors):
    """Index of the error of largest magnitude, the first of equals."""
    return max(range(len(errors)), key=lambda k: (abs(errors[k]), -k))


def reported(figures, section, key):
    """A figure of the JSON, or None with the reason it cannot be used."""
    part = figures.get(section)
    if not isinstance(part, dict) or key not in part:
        return None, "missing from the JSON"
    value = part[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None, f"{value!r} is not a number"
    if not math.isfinite(value):
        return None, f"{value} is not finite"
    return float(value), None


def reported_poles(figures, section):
    part = figures.get(section)
    if not isinstance(part, dict) or "poles" not in part:
        return None, "missing from the JSON"
    poles = part["poles"]
    if not isinstance(poles, list) or not all(isinstance(pole, list) and len(pole) == 2 for pole in poles):
        return None, "is not a list of [re, im] pairs"
    if not all(not isinstance(x, bool) and isinstance(x, (int, float)) for pole in poles for x in pole):
        return None, "holds a value that is not a number"
    if not all(math.isfinite(x) for pole in poles for x in pole):
        return None, "holds a value that is not finite"
    return [complex(re, im) for re, im in poles], None


def judge(name, value, problem, reference, limit):
    if problem:
        return Row(name, value, reference, None, limit, problem)
    error = relative_error(value, reference)
    return Row(name, value, reference, error, limit, f"beyond {limit:g}" if beyond(error, limit) else None)


def pole_rows(figures, section, references, limit):
    """Each reference pole against the nearest JSON pole not yet taken."""
    poles, problem = reported_poles(figures, section)
    if not problem and len(poles) != len(references):
        problem = f"{len(poles)} poles where {len(references)} are expected"
    if problem:
        return [Row(f"{section}.poles", None, None, None, limit, problem)]
    rows = []
    remaining = list(poles)
    for k, reference in enumerate(sorted(references, key=lambda p: (abs(p), p.imag)), start=1):
        nearest = min(remaining, key=lambda pole: abs(pole - reference))
        remaining.remove(nearest)
        rows.append(judge(f"{section}.pole{k}", nearest, None, complex(reference), limit))
    return rows


def compare(figures, parameters, source):
    """Rows of every compared figure of one parameter file, from the sections of read_parameters."""
    rows = []
    if "stage" in parameters:
        reference = stage_reference(parameters["stage"])
        for key in STAGE_FIGURES:
            rows.append(judge(f"stage.{key}", *reported(figures, "stage", key), reference[key], STAGE_LIMIT))
        rows += pole_rows(figures, "stage", reference["poles"], STAGE_LIMIT)
    if "chain" in parameters:
        reference = chain_reference(parameters["chain"], source)
        for key in ("z_dc", "z0"):
            rows.append(judge(f"chain.{key}", *reported(figures, "chain", key), reference[key], CHAIN_DC_LIMIT))
        rows += pole_rows(figures, "chain", reference["poles"], CHAIN_POLE_LIMIT)
    return rows


def shown(value):
    if value is None:
        return "-"
    if isinstance(value, complex):
        return f"{value.real:.12g}{value.imag:+.12g}j"
    return f"{value:.12g}"


def print_table(source, rows):
    print(source)
    print(f"  {'figure':18s} {'ocaline-sizer':>32s} {'sympy or numpy':>32s} {'error':>10s} {'limit':>6s}")
    for row in rows:
        error = "-" if row.error is None else f"{row.error:.2e}"
        verdict = f"FAIL {row.problem}" if row.problem else "pass"
        print(f"  {row.name:18s} {shown(row.value):>32s} {shown(row.reference):>32s} {error:>10s} "
              f"{row.limit:6.0e} {verdict}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="FILE", help="a model parameter file with [stage], [chain] or both")
    parser.add_argument("--sizer", default="target/release/ocaline-sizer")
    args = parser.parse_args(argv)
    failed = []
    compared = []
    try:
        failed += show_derivation()
        failed += show_dimensions()
        for path in args.files:
            parameters = read_parameters(path)
            rows = compare(model_ac.run_model(args.sizer, path), parameters, path)
            print_table(path, rows)
            failed += [f"{path} {row.name}: {row.problem}" for row in rows if row.problem]
            compared += [(path, row) for row in rows if row.error is not None]
    except CheckError as error:
        print(f"derive_tia: {error}", file=sys.stderr)
        return 2

    if compared:
        path, row = compared[worst([row.error for _, row in compared])]
        print(f"worst relative error {abs(row.error):.2e}: {row.name} of {path}, limit {row.limit:g}")
    if failed:
        print(f"derive_tia: {len(failed)} failures:", file=sys.stderr)
        for line in failed:
            print(f"  {line}", file=sys.stderr)
        return 1
    files = "1 file" if len(args.files) == 1 else f"{len(args.files)} files"
    print(f"derive_tia: the derivation holds and every figure of {files} is inside its limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
