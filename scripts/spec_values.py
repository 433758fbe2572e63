"""A signoff configuration's rows and a run's spec/values.csv, read for the reports under doc/."""
import csv
import math
import os
import re
import tempfile
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = ["row", "where", "value", "unit", "netlist"]


class SpecError(Exception):
    pass


def load_config(path):
    """The [[spec]] rows and [[corner]] tables of a configuration and the files it includes, in file order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SpecError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None
    rows, corners = [], []
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_rows, more_corners = load_config(other)
        rows += more_rows
        corners += more_corners
    rows += data.get("spec", [])
    corners += data.get("corner", [])
    return rows, corners


def to_number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise SpecError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise SpecError(f"{where}: {text!r} is not finite")
    return value


def value_lines(path, rows):
    """(where, row, place, value) for each line of values.csv that belongs to one of `rows`, in
    the file's order, with its unit and netlist checked."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpecError(f"{path}: {error.strerror or error}") from None
    if not lines or next(csv.reader(lines[:1])) != HEADER:
        raise SpecError(f"{path}: the first line is not {','.join(HEADER)}")
    wanted = {row["name"]: row for row in rows}

    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise SpecError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, place, value, unit, netlist = fields
        if name not in wanted:
            continue
        row = wanted[name]
        value = to_number(value, where)
        if unit != row.get("unit", ""):
            raise SpecError(f"{where}: unit {unit!r}, where row {name} is in {row.get('unit', '')!r}")
        if netlist != "layout":
            raise SpecError(f"{where}: netlist {netlist!r}, not the extracted block")
        yield where, row, place, value


def write(path, content):
    """Writes through a temporary file in the same folder, so a failed run leaves the old file whole."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(content if isinstance(content, bytes) else content.encode())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
