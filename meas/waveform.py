import math
import os
from pathlib import Path

import numpy as np

from meas import MeasureError


def load(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    sweep = columns.get(scale)
    if sweep is None:
        raise MeasureError(f"{path}: no {scale} column")
    if np.any(np.diff(sweep) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return columns


def run_path(name):
    """A file in the run folder, $SIGNOFF_DIR or else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def load_run(name):
    """A wrdata file from the run folder."""
    return load(run_path(name))


def load_run_sweep(name):
    """A wrdata file of a frequency sweep from the run folder."""
    return load(run_path(name), scale="frequency")


def crossings(t, v, level, edge):
    """Interpolated times at which v crosses level in the given direction."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal arrays of two samples or more")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
