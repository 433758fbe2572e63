# Tests of benches/rf_temperature.spice in ngspice

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZER = ROOT / "target" / "release" / "ocaline-sizer"
CORRECTION = ROOT / "benches" / "rf_temperature.spice"
CORNERS = "signoff/tia_crossings.toml"
PRINTED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)

K_TOLERANCE = 1e-4
STRING_TOLERANCE = 0.01
CURRENT = 10e-6
SEGMENT_LENGTH = 0.5


def library():
    if "PDK_ROOT" not in os.environ:
        raise AssertionError("PDK_ROOT is not set, so the kit's parameter files cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def run_deck(text, names):
    """One ngspice run on one thread in its own folder, and the value of each name it printed."""
    folder = Path(tempfile.mkdtemp(prefix="ocaline-rf-temperature-"))
    try:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise AssertionError(f"ngspice failed:\n{output[-3000:]}")
    found = dict(PRINTED.findall(result.stdout))
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"ngspice printed no {', '.join(missing)}:\n{output[-3000:]}")
    return {name: float(found[name]) for name in names}


# k(T) of the body

# temperature, resistor corner, tc1 = -1.47e-3 - 5e-7 rs, and k = 1 + tc1 (T - 25) + 2.7e-6 (T - 25)^2
K_CASES = (
    # rs 2300: tc1 = -2.62e-3, k = 1 + 0.1703 + 0.0114075 = 1.1817075
    (-40, "high", -2.62e-3, 1.1817075),
    # rs 1700: tc1 = -2.32e-3, k = 1 + 0.1508 + 0.0114075 = 1.1622075
    (-40, "low", -2.32e-3, 1.1622075),
    # rs 2300: tc1 = -2.62e-3, k = 1 - 0.1572 + 0.00972 = 0.85252
    (85, "high", -2.62e-3, 0.85252),
    # rs 1700: tc1 = -2.32e-3, k = 1 - 0.1392 + 0.00972 = 0.87052
    (85, "low", -2.32e-3, 0.87052),
)


def k_deck(temperature, spread):
    parameters = library() / "continuous" / f"parameters_res_{spread}.spice"
    return "\n".join([
        f"k of the xhigh_po body at {temperature} C, {spread} resistors",
        ".param corner_factor=1 process_mc_factor=1 MC_PR_SWITCH=0",
        f".include {parameters}",
        f".include {CORRECTION}",
        f".temp {temperature}",
        "bk k 0 v = rf_body_factor(temper)",
        ".control",
        "op",
        "let body_factor = v(k)",
        "print body_factor",
        ".endc",
        ".end",
        "",
    ])


class BodyFactor(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.simulated = {(t, s): run_deck(k_deck(t, s), ["body_factor"])["body_factor"] for t, s, _, _ in K_CASES}
        for temperature, spread, _, hand in K_CASES:
            simulated = cls.simulated[(temperature, spread)]
            print(f"\nrf_temperature: k at {temperature} C, {spread}: ngspice {simulated:.6f}, by hand {hand:.7f}",
                  file=sys.stderr, end="")

    def test_k_follows_temper(self):
        for temperature, spread, _, hand in K_CASES:
            with self.subTest(temperature=temperature, spread=spread):
                self.assertAlmostEqual(self.simulated[(temperature, spread)], hand, delta=K_TOLERANCE)

    def test_wrong_tc1_sign_or_missing_tc2_is_caught(self):
        for temperature, spread, tc1, hand in K_CASES:
            rise = temperature - 25
            flipped = 1 - tc1 * rise + 2.7e-6 * rise ** 2
            linear = 1 + tc1 * rise
            self.assertAlmostEqual(1 + tc1 * rise + 2.7e-6 * rise ** 2, hand, delta=1e-12)
            for what, wrong in (("tc1 of the wrong sign", flipped), ("tc2 dropped", linear)):
                with self.subTest(temperature=temperature, spread=spread, wrong=what):
                    self.assertGreater(abs(self.simulated[(temperature, spread)] - wrong), K_TOLERANCE)


# the corrected string

# the hand figures of src/passives.rs at w = 0.35 um:
# body = rs (l - 0.0592) / (0.294 + 2 polycd - 0.0672 (0.69 - 0.35))
# heads = 2 x 188.2 / (that width + 1.41) x head scale x (1 - 4.3e-4 (T - 25) - 1.3e-5 (T - 25)^2)
STRING_CORNERS = {
    "ss": {"temperature": 85, "spread": "high", "rs": 2300.0, "head_scale": 1.125, "polycd": 5.5e-9},
    "ff": {"temperature": -40, "spread": "low", "rs": 1700.0, "head_scale": 0.875, "polycd": -5.5e-9},
}


def hand_string(corner, segments, length):
    """R_body, R_heads and k of a string of `segments` segments of `length` um."""
    rise = corner["temperature"] - 25
    width = 0.35 - 0.056 + 2 * corner["polycd"] - 0.0672 * (0.69 - 0.35)
    body = segments * corner["rs"] * (length - 0.0592) / width
    heads = segments * 2 * 188.2 / (width + 1.41) * corner["head_scale"] * (1 - 4.3e-4 * rise - 1.3e-5 * rise ** 2)
    k = 1 + (-1.47e-3 - 5e-7 * corner["rs"]) * rise + 2.7e-6 * rise ** 2
    return body, heads, k


def reversed_correction(text):
    """The correction with its current turned round."""
    swapped = text.replace("bcorrection a b i =", "bcorrection b a i =")
    assert swapped != text, "rf_temperature.spice has no bcorrection a b line to swap"
    return swapped


def inverse_correction(text):
    """The correction with 1/k in place of k."""
    inverted = text.replace("rf_body_factor(temper)*body", "body/rf_body_factor(temper)")
    assert inverted != text, "rf_temperature.spice has no rf_body_factor(temper)*body term"
    return inverted


def string_lines(name, segments, length):
    nodes = [name] + [f"{name}_{i}" for i in range(1, segments)] + ["0"]
    return [f"x{name}_{i + 1} {nodes[i]} {nodes[i + 1]} 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}"
            for i in range(segments)]


def string_deck(header, correction, corner_name):
    """One DC run of a one-segment and a seven-segment string, each corrected and fed 10 uA."""
    lines = [f"xhigh_po strings with rf_correction at {corner_name}", header, correction]
    for name, segments in (("one", 1), ("seven", 7)):
        lines += string_lines(name, segments, SEGMENT_LENGTH)
        lines.append(f"xk_{name} {name} 0 rf_correction segments={segments} l={SEGMENT_LENGTH}")
        lines.append(f"i_{name} 0 {name} dc {CURRENT!r}")
    lines += [".control", "op",
              f"let r_one = v(one) / {CURRENT!r}", f"let r_seven = v(seven) / {CURRENT!r}",
              "print r_one r_seven", ".endc", ".end", ""]
    return "\n".join(lines)


class CorrectedString(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not SIZER.is_file():
            raise AssertionError(f"{SIZER} is missing, so run `cargo build --release --locked` first")
        cls.headers = {}
        for name, corner in STRING_CORNERS.items():
            result = subprocess.run([str(SIZER), "models", name, "--corners", CORNERS], cwd=ROOT,
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise AssertionError(f"ocaline-sizer models {name}:\n{result.stderr}")
            header = result.stdout
            if f".temp {corner['temperature']}\n" not in header or f"parameters_res_{corner['spread']}" not in header:
                raise AssertionError(f"the {name} header is not at {corner['temperature']} C with "
                                     f"{corner['spread']} resistors:\n{header}")
            cls.headers[name] = header
        text = CORRECTION.read_text()
        cls.variants = {"right": text, "reversed": reversed_correction(text), "1/k": inverse_correction(text)}
        cls.read = {}
        for name in STRING_CORNERS:
            for variant, correction in cls.variants.items():
                deck = string_deck(cls.headers[name], correction, name)
                cls.read[(name, variant)] = run_deck(deck, ["r_one", "r_seven"])
        for name, corner in STRING_CORNERS.items():
            for key, segments in (("r_one", 1), ("r_seven", 7)):
                body, heads, k = hand_string(corner, segments, SEGMENT_LENGTH)
                read = ", ".join(f"{variant} {cls.read[(name, variant)][key]:.1f} Ohm "
                                 f"({100 * (cls.read[(name, variant)][key] / (k * body + heads) - 1):+.3f} %)"
                                 for variant in cls.variants)
                print(f"\nrf_temperature: {segments} x {SEGMENT_LENGTH} um at {name}: k R_body + R_heads "
                      f"{k * body + heads:.1f} Ohm by hand, {read}", file=sys.stderr, end="")

    def errors(self, variant):
        """Each corner and string's error of v/I against k R_body + R_heads by hand."""
        found = {}
        for name, corner in STRING_CORNERS.items():
            for key, segments in (("r_one", 1), ("r_seven", 7)):
                body, heads, k = hand_string(corner, segments, SEGMENT_LENGTH)
                found[(name, segments)] = self.read[(name, variant)][key] / (k * body + heads) - 1
        return found

    def test_hand_figures_match_the_architecture(self):
        # a 0.5 um segment reads 3,475 Ohm at tt, its heads 223 Ohm of it
        tt = {"temperature": 27, "rs": 2000.0, "head_scale": 1.0, "polycd": 0.0}
        body, heads, _ = hand_string(tt, 1, 0.5)
        self.assertAlmostEqual(body + heads, 3475.0, delta=1.0)
        self.assertAlmostEqual(heads, 223.7, delta=0.1)

    def test_corrected_string_reads_k_body_plus_heads(self):
        for (name, segments), error in self.errors("right").items():
            with self.subTest(corner=name, segments=segments):
                self.assertLess(abs(error), STRING_TOLERANCE, f"{100 * error:+.3f} %")

    def test_reversed_or_inverted_correction_misses(self):
        for variant in ("reversed", "1/k"):
            for (name, segments), error in self.errors(variant).items():
                with self.subTest(variant=variant, corner=name, segments=segments):
                    self.assertGreater(abs(error), STRING_TOLERANCE, f"{100 * error:+.3f} %")


if __name__ == "__main__":
    unittest.main()
