"""Shared reader of the post scripts: the columns that a deck wrote with ngspice's
`wrdata` (with `set wr_singlescale` and `set wr_vecnames`) in the run folder.
"""
import os
import sys
import warnings

import numpy as np


def die(prog, msg):
    """Print an error as the run's output and stop the post script (exit 1)."""
    print(f"{prog}: error: {msg}")
    sys.exit(1)


def load(prog, name, need, folder=None):
    """Columns of NAME in FOLDER (default $SIGNOFF_DIR, else the working directory), by
    lower-case header name; a file of one data row is read as one row. A missing file, a
    file without data rows, an unparsed value, a missing column in NEED, a header that does
    not match the data, or a non-finite value stops the script."""
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        die(prog, f"{path} not found")
    with open(path) as fh:
        head = [h.lower() for h in fh.readline().split()]
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as e:
            die(prog, f"{path}: unparsed: {str(e).splitlines()[0]}")
    if data.shape[0] == 0:
        die(prog, f"{path}: no data rows")
    if data.ndim != 2 or data.shape[1] != len(head):
        die(prog, f"{path}: {data.shape} does not match header {head}")
    if not np.all(np.isfinite(data)):
        die(prog, f"{path}: non-finite values")
    cols = {h: data[:, i] for i, h in enumerate(head)}
    for col in need:
        if col not in cols:
            die(prog, f"column {col} missing (have {sorted(cols)})")
    return cols


def load_pairs(prog, name, nvec, folder=None):
    """The scale and NVEC vectors of NAME, written by `wrdata` without wr_singlescale (each
    vector beside its own copy of the scale, no header). A missing or empty file, an
    unparsed value, a column count other than 2 NVEC, scales that differ, or a non-finite
    value stops the script."""
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        die(prog, f"{path} not found")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as e:
            die(prog, f"{path}: unparsed: {str(e).splitlines()[0]}")
    if data.shape[0] == 0:
        die(prog, f"{path}: no data rows")
    if data.shape[1] != 2 * nvec:
        die(prog, f"{path}: {data.shape[1]} columns, not {2 * nvec} ({nvec} vectors)")
    if not np.all(np.isfinite(data)):
        die(prog, f"{path}: non-finite values")
    scale = data[:, 0]
    for k in range(1, nvec):
        if not np.array_equal(data[:, 2 * k], scale):
            die(prog, f"{path}: the scale of vector {k + 1} differs from the first's")
    return scale, [data[:, 2 * k + 1] for k in range(nvec)]


def load_terms(prog, name, folder=None):
    """The `name = number` lines that ngspice's `print all > NAME` wrote, by lower-case
    name. A missing file, no term, or any other non-blank line stops the script; a NaN
    value is kept (the caller judges it)."""
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        die(prog, f"{path} not found")
    terms = {}
    with open(path) as fh:
        for line in fh:
            if not line.strip():
                continue
            key, eq, val = line.partition("=")
            try:
                if not eq or not key.strip() or len(key.split()) != 1:
                    raise ValueError
                terms[key.strip().lower()] = float(val)
            except ValueError:
                die(prog, f"unparsed line in {path}: {line.rstrip()}")
    if not terms:
        die(prog, f"{path}: no terms")
    return terms
