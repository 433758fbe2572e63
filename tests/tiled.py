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
