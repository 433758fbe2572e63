# Tiler output shared by the Python tests

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TILER = Path(os.environ.get("OCALINE_SIZER", ROOT / "target" / "release" / "ocaline-sizer"))


def run_script(script, *arguments):
    result = subprocess.run(
        [sys.executable, str(script), *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )
    return result.returncode, result.stdout + result.stderr


def tile(out, design="designs/fingers.toml"):
    if not TILER.exists() and "OCALINE_SIZER" not in os.environ:
        subprocess.run(["cargo", "build", "--release"], cwd=ROOT, check=True, capture_output=True, timeout=600)
    if not TILER.exists():
        raise RuntimeError(f"tiler not found at {TILER}")
    subprocess.run(
        [str(TILER), "layout", design, "--out", str(out)],
        cwd=ROOT,
        check=True,
        capture_output=True,
        timeout=120,
    )


class TiledCase(unittest.TestCase):
    """Every array of designs/fingers.toml, tiled once into a temporary folder."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-tests-"))
        cls.cells = cls.folder / "cells"
        tile(cls.cells)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)


def rows(output):
    """The verdict of each printed row, by its first word."""
    return {line.split()[0]: line.split()[-1] for line in output.splitlines() if line.endswith(("pass", "FAIL"))}


class NetlistedCase(unittest.TestCase):
    """The netlister's output for DESIGN, written once into a temporary folder."""

    DESIGN = None

    @classmethod
    def setUpClass(cls):
        if not TILER.is_file():
            raise AssertionError(f"{TILER} is missing, so run `cargo build --release --locked` first")
        cls.folder = Path(tempfile.mkdtemp(prefix="ocaline-netlist-"))
        cls.netlist = cls.folder / "netlist"
        result = subprocess.run([str(TILER), "netlist", cls.DESIGN, "--out", str(cls.netlist)],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(result.stdout + result.stderr)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)
