from pathlib import Path

import numpy as np

from .measure import MeasureError

UNITS = 18


def activity(ons):
    """Fraction of periods each unit is on, from one ON set a period (periods x 18)."""
    ons = np.asarray(ons)
    if ons.ndim != 2 or ons.shape[1] != UNITS:
        raise MeasureError(f"expected periods x {UNITS} ON sets, got shape {ons.shape}")
    if len(ons) == 0:
        raise MeasureError("no periods")
    if not np.all((ons == 0) | (ons == 1)):
        raise MeasureError("an ON value is neither 0 nor 1")
    return ons.astype(float).mean(axis=0)


def balance_pct(factors):
    """max over units of |f_i - mean f| / mean f * 100."""
    factors = np.asarray(factors, dtype=float)
    if factors.shape != (UNITS,) or not np.all(np.isfinite(factors)):
        raise MeasureError(f"expected {UNITS} finite activity factors")
    mean = factors.mean()
    if mean <= 0:
        raise MeasureError("no unit was ever on")
    return np.max(np.abs(factors - mean)) / mean * 100


def read_trace(path):
    """ON sets from a text trace, one period a line of 18 characters 0 or 1, unit 17 first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no trace at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if len(text) != UNITS or set(text) - {"0", "1"}:
            raise MeasureError(f"{path.name} line {number}: expected {UNITS} characters of 0 and 1, got {line!r}")
        rows.append([int(bit) for bit in reversed(text)])
    if not rows:
        raise MeasureError(f"{path} is empty")
    return np.array(rows, dtype=int)


def write_trace(path, ons):
    """The inverse of read_trace."""
    ons = np.asarray(ons, dtype=int)
    activity(ons)
    Path(path).write_text("".join("".join(str(bit) for bit in row[::-1]) + "\n" for row in ons))
