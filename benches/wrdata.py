"""Shared reader of the post scripts: the columns that a deck wrote with ngspice's
`wrdata` (with `set wr_singlescale` and `set wr_vecnames`) in the run folder.
"""
import os
import sys

import numpy as np


def die(prog, msg):
    """Print an error as the run's output and stop the post script (exit 1)."""
    print(f"{prog}: error: {msg}")
    sys.exit(1)


def load(prog, name, need, folder=None):
    """Columns of NAME in FOLDER (default $SIGNOFF_DIR, else the working directory), by
    lower-case header name; a file of one data row is read as one row. A missing file, a
    missing column in NEED, a header that does not match the data, or a non-finite value
    stops the script."""
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        die(prog, f"{path} not found")
    with open(path) as fh:
        head = [h.lower() for h in fh.readline().split()]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.ndim != 2 or data.shape[1] != len(head):
        die(prog, f"{path}: {data.shape} does not match header {head}")
    if not np.all(np.isfinite(data)):
        die(prog, f"{path}: non-finite values")
    cols = {h: data[:, i] for i, h in enumerate(head)}
    for col in need:
        if col not in cols:
            die(prog, f"column {col} missing (have {sorted(cols)})")
    return cols
