"""Reader of the benches' wrdata tables."""

from __future__ import annotations

import os
import re

import numpy as np

# columns after the time scale: the benches end with 'set wr_singlescale', 'set wr_vecnames' and
# 'wrdata BENCH.dat clk gp gn inp inn outp outn' (the droop bench adds hp hn)
REQUIRED = ("clk", "gp", "gn", "inp", "inn", "outp", "outn")


class MeasurementError(ValueError):
    """A record or a reading that can't be measured; the post exits non-zero on it."""


_VNAME = re.compile(r"^v\((.+)\)$")


def _column_name(token: str) -> str:
    """ngspice writes a node as 'node' or 'v(node)'; both name the same column."""
    name = token.strip().lower()
    m = _VNAME.match(name)
    return m.group(1) if m else name


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path: str | os.PathLike, required=REQUIRED) -> dict[str, np.ndarray]:
    """A wrdata table as {'time': t, name: values, ...} of float64 arrays, every name in
    `required` among them. Anything else raises MeasurementError, never a zero."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="strict") as f:
        try:
            text = f.read()
        except UnicodeDecodeError as e:
            raise MeasurementError(f"{path}: not a text table ({e})") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header of unique names, 'time' first
    header = lines[0].split()
    if not header:
        raise MeasurementError(f"{path}: first line is blank, expected a header of column names")
    if any(_is_number(tok) for tok in header):
        raise MeasurementError(f"{path}: first line is not a header of names "
                               "(run wrdata with 'set wr_vecnames')")
    names = [_column_name(tok) for tok in header]
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is '{header[0]}', expected the time scale 'time'")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names in header {header} "
                               "(run wrdata with 'set wr_singlescale')")
    missing = [n for n in required if n not in names]
    if missing:
        raise MeasurementError(f"{path}: missing columns {missing}; header has {header}")

    # rows of finite numbers, as wide as the header, at least two
    rows = [line.split() for line in lines[1:]]
    width = len(names)
    for i, row in enumerate(rows):
        if len(row) != width:
            raise MeasurementError(f"{path}: line {i + 2} has {len(row)} fields, header has {width} "
                                   "(truncated or garbled file)")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")
    try:
        data = np.array(rows, dtype=np.float64)
    except ValueError as e:
        raise MeasurementError(f"{path}: unparsable number ({e})") from None
    if not np.all(np.isfinite(data)):
        i = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasurementError(f"{path}: non-finite value on line {i + 2}")

    # time never backwards; a time point written twice (ngspice does at some breakpoints) is
    # dropped, the first kept
    t = data[:, 0]
    dt = np.diff(t)
    if np.any(dt < 0):
        i = int(np.nonzero(dt < 0)[0][0])
        raise MeasurementError(f"{path}: time goes backwards at line {i + 3} "
                               f"({t[i]:.9e} then {t[i + 1]:.9e})")
    keep = np.concatenate(([True], dt > 0))
    data = data[keep]
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than 2 distinct time points")
    return {name: np.ascontiguousarray(data[:, j]) for j, name in enumerate(names)}
