"""benches/wrdata.py, the post scripts' shared readers, imported: the formats of ngspice's
wrdata (with and without wr_singlescale) and of `print all`."""
import numpy as np
import pytest

from conftest import load_module, stops, write_cols, write_pairs

wd = load_module("benches/wrdata.py", "wrdata_under_test")


def test_load_one_row(tmp_path):
    write_cols(tmp_path / "a.dat", {"time": [1e-3], "OUTP": [0.7]})
    c = wd.load("t", "a.dat", ("time", "outp"), str(tmp_path))
    assert c["outp"].shape == (1,) and c["outp"][0] == 0.7


def test_load_from_run_folder(tmp_path, monkeypatch):
    write_cols(tmp_path / "a.dat", {"time": [0.0, 1.0], "x": [2.0, 3.0]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert list(wd.load("t", "a.dat", ("x",))["x"]) == [2.0, 3.0]


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"), (" time x\n", "no data rows"),
    (" time x\n 0 1\n 1\n", "unparsed"), (" time x\n 0 1 2\n", "does not match header"),
    (" time x\n 0 inf\n", "non-finite"), (" time y\n 0 1\n", "column x missing")])
def test_load_bad(tmp_path, capsys, text, message):
    (tmp_path / "a.dat").write_text(text)
    stops(capsys, message, wd.load, "t", "a.dat", ("time", "x"), str(tmp_path))


def test_load_pairs(tmp_path):
    f = np.array([10.0, 20.0, 40.0])
    write_pairs(tmp_path / "p.txt", f, [1.0, 2.0, 3.0], [-1.0, -2.0, -3.0])
    scale, (a, b) = wd.load_pairs("t", "p.txt", 2, str(tmp_path))
    assert list(scale) == list(f) and list(a) == [1, 2, 3] and list(b) == [-1, -2, -3]


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"), (" 1 2 1\n", "3 columns, not 4"), (" 1 2 1.5 3\n", "scale of vector 2"),
    (" 1 2 1 x\n", "unparsed"), (" 1 nan 1 2\n", "non-finite")])
def test_load_pairs_bad(tmp_path, capsys, text, message):
    (tmp_path / "p.txt").write_text(text)
    stops(capsys, message, wd.load_pairs, "t", "p.txt", 2, str(tmp_path))


def test_load_terms(tmp_path):
    (tmp_path / "n.txt").write_text("\nonoise_total = 1.5e-12\nONOISE_R1 = nan\n\n")
    t = wd.load_terms("t", "n.txt", str(tmp_path))
    assert t["onoise_total"] == 1.5e-12 and np.isnan(t["onoise_r1"])


@pytest.mark.parametrize("text, message", [
    ("", "no terms"), ("onoise_total 1e-12\n", "unparsed line"),
    ("onoise total = 1e-12\n", "unparsed line"), ("x = 1e-12 V\n", "unparsed line"),
    (" = 1\n", "unparsed line")])
def test_load_terms_bad(tmp_path, capsys, text, message):
    (tmp_path / "n.txt").write_text(text)
    stops(capsys, message, wd.load_terms, "t", "n.txt", str(tmp_path))


def test_missing(tmp_path, capsys):
    for fn, args in ((wd.load, ("a.dat", ())), (wd.load_pairs, ("a.dat", 1)),
                     (wd.load_terms, ("a.dat",))):
        stops(capsys, "a.dat not found", fn, "t", *args, str(tmp_path))
