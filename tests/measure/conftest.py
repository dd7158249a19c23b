"""Helpers of the measurement scripts' tests: run a script as signoff runs it (from the
project's root, its run folder in $SIGNOFF_DIR), write inputs in the formats the decks
write, read the figures back."""
import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class Result:
    def __init__(self, proc):
        self.rc = proc.returncode
        self.out = proc.stdout
        self.err = proc.stderr
        self.figs = {}
        for m in FIGURE.finditer(proc.stdout):
            assert m.group(1) not in self.figs, f"{m.group(1)} printed twice:\n{proc.stdout}"
            self.figs[m.group(1)] = float(m.group(2))

    def __str__(self):
        return f"exit {self.rc}\n--- stdout\n{self.out}--- stderr\n{self.err}"


def run(script, args=(), folder=None, env=None):
    """SCRIPT (a path from the project's root) with ARGS, from the project's root, with
    SIGNOFF_DIR = FOLDER and ENV on top of an environment without any other SIGNOFF_."""
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e["OPENBLAS_NUM_THREADS"] = "1"
    e["OMP_NUM_THREADS"] = "1"
    if folder is not None:
        e["SIGNOFF_DIR"] = str(folder)
    e.update(env or {})
    proc = subprocess.run([sys.executable, os.path.join(ROOT, script)] + list(args), cwd=ROOT,
                          env=e, capture_output=True, text=True, timeout=120)
    return Result(proc)


def ok(r):
    """A run that passed; its figures."""
    assert r.rc == 0, str(r)
    assert "Traceback" not in r.err, str(r)
    assert r.figs, str(r)
    return r.figs


def fails(r, message):
    """A run that stopped as it must: non-zero exit, no figure, no traceback, and a message
    that matches MESSAGE (a regular expression) on one line."""
    assert r.rc != 0, str(r)
    assert not r.figs, str(r)
    text = r.out + r.err
    assert "Traceback" not in text, str(r)
    assert re.search(message, text), str(r)
    hits = [line for line in text.splitlines() if re.search(message, line)]
    assert hits, f"the message is not on one line\n{r}"


def write_cols(path, cols):
    """A wrdata file with wr_singlescale and wr_vecnames: a header of names, then one row a
    point (ngspice's own number format)."""
    names = list(cols)
    data = np.column_stack([np.asarray(cols[n], dtype=float) for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<16}" for n in names) + "\n")
        for row in data:
            fh.write(" " + " ".join(f"{v: .8e}" for v in row) + " \n")


def write_pairs(path, scale, *vecs):
    """A wrdata file without wr_singlescale: each vector beside its own copy of the scale,
    no header."""
    cols = []
    for v in vecs:
        cols += [scale, v]
    data = np.column_stack([np.asarray(c, dtype=float) for c in cols])
    with open(path, "w") as fh:
        for row in data:
            fh.write(" " + " ".join(f"{v: .8e}" for v in row) + " \n")


def write_terms(path, terms):
    """ngspice's `print all > FILE` of a plot of scalars: `name = value` a line."""
    with open(path, "w") as fh:
        for k, v in terms.items():
            fh.write(f"{k} = {v:e}\n")


def load_module(relpath, name):
    """A script of the project imported by path (its own folder first on sys.path, as when
    it runs)."""
    path = os.path.join(ROOT, relpath)
    folder = os.path.dirname(path)
    if folder not in sys.path:
        sys.path.insert(0, folder)
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def stops(capsys, message, fn, *args, **kw):
    """FN(*ARGS) stops the script (exit non-zero) with MESSAGE and prints no figure."""
    with pytest.raises(SystemExit) as e:
        fn(*args, **kw)
    assert e.value.code not in (0, None)
    out = capsys.readouterr().out
    assert re.search(message, out), out
    assert not FIGURE.search(out), out


# a run in which no test passed fails (one that collected none already does: pytest's exit 5)
_passed = [0]


def pytest_runtest_logreport(report):
    if report.when == "call" and report.passed:
        _passed[0] += 1


def pytest_sessionfinish(session, exitstatus):
    if exitstatus == 0 and _passed[0] == 0:
        session.exitstatus = 5
