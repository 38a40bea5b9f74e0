# ==============================================================================
# records.py : reading ngspice wrdata records
# ==============================================================================

import pathlib
import re

import numpy as np


class RecordError(RuntimeError):
    """A record that is missing, empty, garbled or lacks what a figure needs."""


def run_folder(environ):
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    path = pathlib.Path(folder)
    if not path.is_dir():
        raise RecordError(f"run folder {path} does not exist")
    return path


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of columns keyed by bare vector name, with
    any v( ) around a node name removed.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path} holds no data")
    names = lines[0].split()
    if len(names) < 2:
        raise RecordError(f"{path}: header names no vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: not a number in the record")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise RecordError(f"{path}: scale does not increase")
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        bare = re.sub(r"^v\((.*)\)$", r"\1", name).lower()
        if bare in columns:
            raise RecordError(f"{path}: vector {bare} stands twice (a complex vector?)")
        columns[bare] = data[:, index]
    return scale, columns


def crossings(t, x, level, direction):
    """Times where x crosses level, rising (+1) or falling (-1), interpolated."""
    above = x > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[index], x[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)
