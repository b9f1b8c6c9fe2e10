"""Reader of ngspice binary raw files."""

from __future__ import annotations

import os

import numpy as np

from .waveform import MeasurementError


def read_raw(path: str | os.PathLike) -> dict[str, np.ndarray]:
    """{vector name (lower case, without v()): values} of a binary raw file of one real plot, as
    the benches write it with `write NAME.raw`. Anything else raises MeasurementError."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    blob = open(path, "rb").read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasurementError(f"{path}: not a binary ngspice raw file (no 'Binary:' line)")

    # text header
    head = blob[:mark].decode("ascii", errors="replace").splitlines()
    fields, names = {}, []
    in_vars = False
    for line in head:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
            continue
        key, sep, value = line.partition(":")
        if sep:
            fields[key.strip().lower()] = value.strip()
    try:
        nvar = int(fields["no. variables"])
        npts = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header lacks 'No. Variables' or 'No. Points'") from None
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"{path}: complex data; only real plots are read")
    if len(names) != nvar:
        raise MeasurementError(f"{path}: {len(names)} variables listed, header says {nvar}")

    # float64 rows
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size != nvar * npts:
        raise MeasurementError(f"{path}: {data.size} values, expected {nvar} x {npts} "
                               "(truncated file)")
    data = data.reshape(npts, nvar)
    if npts < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: fewer than 2 points or non-finite values")

    # v(node) named node
    out = {}
    for j, n in enumerate(names):
        if n.startswith("v(") and n.endswith(")"):
            n = n[2:-1]
        out[n] = np.ascontiguousarray(data[:, j])
    return out
