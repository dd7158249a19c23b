"""benches/modes.py (benches modes and vcm_modes) on modes.dat as benches/modes.sp writes it:
linear mode to 1.5 ms, expand+ to 3 ms, expand- to 4.5 ms."""
import math

import numpy as np
import pytest

from conftest import fails, ok, run, write_cols

MODES = "benches/modes.py"
W = 2 * math.pi * 1000.0
T = np.arange(9001) * 0.5e-6

VLIN_P, VLIN_N, GLIN_P, GLIN_N = 0.72, 0.68, 2.0, -2.1
VEXP_P, GEXP_P, CLAMP_N = 0.22, 4.2, 0.21
VEXP_N, GEXP_N, CLAMP_P = 0.18, -3.9, 0.19


def record(t=T, amp=0.3):
    u = amp * np.sin(W * t)
    lin, expp = t < 1.75e-3, (t >= 1.75e-3) & (t < 3.25e-3)
    op = np.where(lin, VLIN_P + GLIN_P * u, np.where(expp, VEXP_P + GEXP_P * u, CLAMP_P))
    on = np.where(lin, VLIN_N + GLIN_N * u, np.where(expp, CLAMP_N, VEXP_N + GEXP_N * u))
    return {"time": t, "outp": op, "outn": on, "inp": 0.95 + u, "inn": 0.95 - u}


def test_known_levels_and_gains(tmp_path):
    write_cols(tmp_path / "modes.dat", record())
    f = ok(run(MODES, [], tmp_path))
    assert f["outp_dc_lin_v"] == pytest.approx(VLIN_P, abs=1e-5)
    assert f["outn_dc_lin_v"] == pytest.approx(VLIN_N, abs=1e-5)
    assert f["outp_dc_exp_v"] == pytest.approx(VEXP_P, abs=1e-5)
    assert f["outn_clamp_v"] == pytest.approx(CLAMP_N, abs=1e-5)
    assert f["outn_dc_exp_v"] == pytest.approx(VEXP_N, abs=1e-5)
    assert f["outp_clamp_v"] == pytest.approx(CLAMP_P, abs=1e-5)
    assert f["gain_lin_p"] == pytest.approx(GLIN_P, rel=1e-4)
    assert f["gain_lin_n"] == pytest.approx(GLIN_N, rel=1e-4)
    assert f["gain_ratio_p"] == pytest.approx(GEXP_P / GLIN_P, rel=1e-4)
    assert f["gain_ratio_n"] == pytest.approx(GEXP_N / GLIN_N, rel=1e-4)


def test_inputs_swapped(tmp_path):
    # INP and INN swapped: u changes sign, so does every gain; the levels stay
    c = record()
    c["inp"], c["inn"] = c["inn"], c["inp"]
    write_cols(tmp_path / "modes.dat", c)
    f = ok(run(MODES, [], tmp_path))
    assert f["gain_lin_p"] == pytest.approx(-GLIN_P, rel=1e-4)
    assert f["gain_lin_n"] == pytest.approx(-GLIN_N, rel=1e-4)
    assert f["outp_dc_lin_v"] == pytest.approx(VLIN_P, abs=1e-5)


def test_missing_file(tmp_path):
    fails(run(MODES, [], tmp_path), "modes.dat not found")


def test_garbled(tmp_path):
    (tmp_path / "modes.dat").write_text(" time outp outn inp inn\n 0 0.7 0.7 nan? 0.9\n")
    fails(run(MODES, [], tmp_path), "modes.py: error")


def test_missing_column(tmp_path):
    c = record()
    del c["inn"]
    write_cols(tmp_path / "modes.dat", c)
    fails(run(MODES, [], tmp_path), "column inn missing")


def test_too_few_points(tmp_path):
    write_cols(tmp_path / "modes.dat", record(t=np.arange(2251) * 2e-6))
    fails(run(MODES, [], tmp_path), "too few points in mode lin")


def test_no_tone(tmp_path):
    write_cols(tmp_path / "modes.dat", record(amp=0.005))
    fails(run(MODES, [], tmp_path), "no tone in mode")
