"""Reading simulator output and printing figures, shared by the measurement scripts."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def load_waveform(path, minimum_points=100):
    """Time and value columns as ngspice's wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: not a time and a value: {line[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        times.append(time)
        values.append(value)
    if len(times) < minimum_points:
        raise MeasureError(f"{path}: {len(times)} points, fewer than {minimum_points}")
    t, v = np.array(times), np.array(values)
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # drop repeated breakpoint times
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], v[keep]


def read_figures(path, names):
    """The last 'name = number' of each name in a simulator log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log file {path}")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not hits:
            raise MeasureError(f"{path}: no line '{name} = number'")
        if not re.fullmatch(NUMBER, hits[-1]):
            raise MeasureError(f"{path}: {name} = {hits[-1]} is not a number")
        found[name] = float(hits[-1])
    return found


def report(measurement):
    """Print each figure as 'name = number', or one error line and a failing exit code."""
    try:
        result = measurement()
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
