"""benches/onset.py (benches onset and onset1k) on burst.dat as benches/onset.sp writes it:
a 20 kHz burst whose peaks expand, outputs 4 g u(t - d) apart."""
import math

import numpy as np
import pytest

from conftest import fails, ok, run, write_cols

ONSET = "benches/onset.py"
T = np.arange(5001) * 0.1e-6          # tran 0.1u 500u, linearize
F = 20e3
G, D = 0.98, 0.5e-6


def u_of(t, amp=0.3):
    on = (t >= 100e-6) & (t < 400e-6)
    return np.where(on, amp * np.sin(2 * math.pi * F * (t - 100e-6)), 0.0)


def burst(amp=0.3, err=None, cm=1.0):
    u = u_of(T, amp)
    vd = 4 * G * u_of(T - D, amp)
    if err is not None:
        vd = vd + err
    selp = np.where(u > 0.25, 1.8, 0.0)
    seln = np.where(u < -0.25, 1.8, 0.0)
    return {"time": T, "outp": cm + vd / 2, "outn": cm - vd / 2, "inp": 0.95 + u,
            "inn": 0.95 - u, "vsup": np.full(len(T), 3.3), "selp_exp": selp, "seln_exp": seln}


def first_expansion():
    return T[np.flatnonzero(np.abs(u_of(T)) > 0.25)[0]]


def test_fit_and_recovery(tmp_path):
    # 0.2 V of error on the difference until 150 us: recovered at the last point before it
    err = np.where(T < 150e-6 - 1e-12, 0.2, 0.0)
    write_cols(tmp_path / "burst.dat", burst(err=err))
    f = ok(run(ONSET, [], tmp_path))
    assert f["fit_delay_us"] == pytest.approx(D * 1e6, abs=1e-6)
    assert f["fit_gain"] == pytest.approx(G, rel=1e-4)
    assert f["recovery_us"] == pytest.approx((149.9e-6 - first_expansion()) * 1e6, abs=1e-3)
    assert f["max_error_v"] == pytest.approx(0.2, abs=1e-3)


def test_no_error_no_recovery(tmp_path):
    write_cols(tmp_path / "burst.dat", burst())
    f = ok(run(ONSET, [], tmp_path))
    assert f["recovery_us"] == 0
    # the least headroom: 1 V less half of 4 g 0.3 V at the peak samples
    peak = 0.5 * 4 * G * np.max(np.abs(u_of(T - D)))
    assert f["headroom_v"] == pytest.approx(1.0 - peak, abs=1e-6)
    assert f["late_headroom_v"] == pytest.approx(1.0 - peak, abs=1e-6)


def dip(col, at, level):
    c = burst()
    i = int(round(at / 0.1e-6))
    c[col][i] = level
    return c


@pytest.mark.parametrize("col, at, level, head, late", [
    ("outn", 120e-6, 0.05, 0.05, None),       # early: OUTN near GND
    ("outp", 120e-6, 0.05, 0.05, None),       # early: OUTP near GND
    ("outp", 380e-6, 3.28, 0.02, 0.02),       # late: OUTP near VSUP
    ("outn", 380e-6, 3.28, 0.02, 0.02),       # late: OUTN near VSUP
    ("outn", 380e-6, 3.35, -0.05, -0.05),     # late: OUTN into VSUP
    ("outp", 50e-6, 0.01, None, None),        # before the first expansion: not counted
])
def test_headroom_worst_of_four(tmp_path, col, at, level, head, late):
    base = 1.0 - 0.5 * 4 * G * np.max(np.abs(u_of(T - D)))
    write_cols(tmp_path / "burst.dat", dip(col, at, level))
    f = ok(run(ONSET, [], tmp_path))
    assert f["headroom_v"] == pytest.approx(base if head is None else head, abs=1e-6)
    assert f["late_headroom_v"] == pytest.approx(base if late is None else late, abs=1e-6)


def test_never_expanded(tmp_path):
    write_cols(tmp_path / "burst.dat", burst(amp=0.2))
    fails(run(ONSET, [], tmp_path), "never expanded")


def test_no_tone_at_the_pins(tmp_path):
    c = burst()
    c["inp"] = c["inn"] = np.full(len(T), 0.95)
    write_cols(tmp_path / "burst.dat", c)
    fails(run(ONSET, [], tmp_path), "no tone at the pins")


def test_missing_file(tmp_path):
    fails(run(ONSET, [], tmp_path), "burst.dat not found")


def test_missing_column(tmp_path):
    c = burst()
    del c["vsup"]
    write_cols(tmp_path / "burst.dat", c)
    fails(run(ONSET, [], tmp_path), "column vsup missing")


def test_garbled(tmp_path):
    write_cols(tmp_path / "burst.dat", burst())
    text = (tmp_path / "burst.dat").read_text()
    (tmp_path / "burst.dat").write_text(text.replace("e-0", "e-", 7).replace(" 1.0", " 1,0", 3))
    fails(run(ONSET, [], tmp_path), "onset.py: error")
