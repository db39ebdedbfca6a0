"""A signoff configuration and the values.csv of a run, read one way for doc/electrical.py and
scripts/plots.py.

- load_config(path): the corners (name to its table, in order) and the [[spec]] rows of a
  configuration, with the files it includes; every row has a name and a figure, names only
  corners that exist and appears once.
- read_values(path): the lines of a run's spec/values.csv (row, where, value, unit, netlist) as
  dictionaries, value a finite float.
- corner_of(where, corners): the corner that a values.csv 'where' names ("ss_cold",
  "tt, sigma of 50 samples", "ss_cold sample 13").
Each raises RunError on a missing or garbled input.
"""

import csv
import math
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    pass


def load_config(path):
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read the configuration {path}: {error}")
    corners, rows = {}, []
    included = config.get("include")
    for name in [included] if isinstance(included, str) else (included or []):
        inner = load_config(_included(path, name))
        corners.update(inner["corners"])
        rows += inner["rows"]
    for corner in config.get("corner", []):
        corners[corner["name"]] = corner
    rows += config.get("spec", [])
    if not corners:
        raise RunError(f"{path}: no [[corner]]")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise RunError(f"{path}: a [[spec]] row without name or figure")
        for corner in row.get("corners", []):
            if corner not in corners:
                raise RunError(f"{path}: row {row['name']} names corner {corner}, which is not a [[corner]]")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise RunError(f"{path}: a row name appears twice")
    return {"path": path, "corners": corners, "rows": rows}


def _included(config_path, name):
    """An included file: relative to the project root (where signoff runs), else to the config."""
    for base in (pathlib.Path.cwd(), ROOT, config_path.parent):
        if (base / name).exists():
            return base / name
    raise RunError(f"{config_path}: included file {name} not found")


def read_values(path):
    path = pathlib.Path(path)
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RunError(f"cannot read {path}: {error}")
    if not table or table[0] != HEADER:
        raise RunError(f"{path}: the first line is not {','.join(HEADER)}")
    lines = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(HEADER):
            raise RunError(f"{path}: garbled line {number}: {len(fields)} fields, not {len(HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise RunError(f"{path}: garbled line {number}: value {fields[2]!r}")
        if not math.isfinite(value):
            raise RunError(f"{path}: line {number}: value {fields[2]!r}")
        lines.append(dict(zip(HEADER, fields), value=value, line=number))
    return lines


def corner_of(where, corners):
    fields = where.split(",")[0].split()
    if not fields or fields[0] not in corners:
        raise RunError(f"values.csv: {where!r} names no corner of the configuration")
    return fields[0]
