"""The curve benches' scripts (signoff/curves.toml): benches/curves/psrr.py on op.txt and
psrr_SUP.dat as benches/curves/psrr.sp writes them, and benches/curves/thd_point.py with
the point's parameter in the environment, as signoff's --at sets it."""
import math

import numpy as np
import pytest

from conftest import fails, ok, run, write_cols
from test_thd import T, W, linear, tone, write_expanded

PSRR = "benches/curves/psrr.py"
POINT = "benches/curves/thd_point.py"
FREQ = np.array([217.0, 608.5, 1000.0])        # ac lin 3 217 1000
# V(OUTP) and V(OUTN) for 1 V of ripple, each supply and frequency, unequal (psrr.py prints
# 4 digits: 0.05 dB)
RIPPLE = {"vdd": {217.0: (1e-3 + 0.2e-3j, 0.6e-3 + 0.1e-3j), 1000.0: (2e-3j, 1.5e-3j)},
          "vsup": {217.0: (-1e-4, 3e-4), 1000.0: (1e-5 - 1e-5j, 2e-5 + 1e-5j)}}


def write_psrr(folder, ripple=RIPPLE, op="0.7012 0.6987"):
    (folder / "op.txt").write_text(op + "\n")
    for sup, pts in ripple.items():
        vp = np.array([pts.get(f, (5e-4, 5e-4))[0] for f in FREQ], dtype=complex)
        vn = np.array([pts.get(f, (5e-4, 5e-4))[1] for f in FREQ], dtype=complex)
        write_cols(folder / f"psrr_{sup}.dat", {"frequency": FREQ, "op_re": vp.real,
                                                "op_im": vp.imag, "on_re": vn.real,
                                                "on_im": vn.imag})


def db(v):
    return -20 * math.log10(abs(v))


def test_psrr_known(tmp_path):
    write_psrr(tmp_path)
    f = ok(run(PSRR, [], tmp_path))
    assert f["op_outp_v"] == pytest.approx(0.7012)
    assert f["op_outn_v"] == pytest.approx(0.6987)
    for sup, pts in RIPPLE.items():
        for tag, fr in (("217", 217.0), ("1k", 1000.0)):
            vp, vn = pts[fr]
            assert f[f"psrr_{sup}_{tag}_db"] == pytest.approx(db(vp - vn), abs=0.05)
            assert f[f"psrr_{sup}_outp_{tag}_db"] == pytest.approx(db(vp), abs=0.05)
            assert f[f"psrr_{sup}_outn_{tag}_db"] == pytest.approx(db(vn), abs=0.05)
            assert f[f"psrr_{sup}_cm_{tag}_db"] == pytest.approx(db((vp + vn) / 2), abs=0.05)


def test_psrr_outputs_swapped(tmp_path):
    # OUTP and OUTN swapped: the difference's magnitude stays, each output's moves with it
    swapped = {s: {fr: (vn, vp) for fr, (vp, vn) in pts.items()} for s, pts in RIPPLE.items()}
    write_psrr(tmp_path, swapped)
    f = ok(run(PSRR, [], tmp_path))
    vp, vn = RIPPLE["vdd"][217.0]
    assert f["psrr_vdd_outp_217_db"] == pytest.approx(db(vn), abs=0.05)
    assert f["psrr_vdd_217_db"] == pytest.approx(db(vp - vn), abs=0.05)


def test_psrr_not_linear(tmp_path):
    write_psrr(tmp_path, op="0.2 1.2")
    fails(run(PSRR, [], tmp_path), "not the linear one")


def test_psrr_missing_second_file(tmp_path):
    write_psrr(tmp_path)
    (tmp_path / "psrr_vsup.dat").unlink()
    fails(run(PSRR, [], tmp_path), "psrr_vsup.dat not found")


def test_psrr_frequency_missing(tmp_path):
    write_psrr(tmp_path)
    c = {"frequency": [217.0, 608.5, 999.0], "op_re": [1e-3] * 3, "op_im": [0] * 3,
         "on_re": [2e-3] * 3, "on_im": [0] * 3}
    write_cols(tmp_path / "psrr_vdd.dat", c)
    fails(run(PSRR, [], tmp_path), "hold no 1000 Hz")


def test_psrr_zero_difference(tmp_path):
    write_psrr(tmp_path, {"vdd": {217.0: (1e-3, 1e-3)}, "vsup": {}})
    fails(run(PSRR, [], tmp_path), r"\|V\| = 0")


@pytest.mark.parametrize("name, text", [("op.txt", "0.70 0,69\n"), ("op.txt", ""),
                                        ("psrr_vdd.dat", "frequency op_re\n217 1e-3\n"),
                                        ("psrr_vdd.dat", "")])
def test_psrr_garbled(tmp_path, name, text):
    write_psrr(tmp_path)
    (tmp_path / name).write_text(text)
    fails(run(PSRR, [], tmp_path), "psrr.py: error")


# ---- thd_point.py: the parameter's figures, then thd.py's with the row's arguments --------

ENV = {"SIGNOFF_VLOW": "1.4"}


def test_point_power_low(tmp_path):
    u, op, on = linear(u1=0.1, u2=0.002)
    write_cols(tmp_path / "tone.dat", tone(u, op, on))
    f = ok(run(POINT, ["power"], tmp_path, dict(ENV, SIGNOFF_UPK="0.1")))
    assert f["upk_v"] == pytest.approx(0.1)
    # 4 upk peak into 8 ohm
    assert f["pout_set_mw"] == pytest.approx((4 * 0.1) ** 2 / 2 / 8 * 1e3)
    assert f["thd_pct"] == pytest.approx(2.0, rel=1e-4)
    assert "req_hi_max_v" in f


def test_point_power_high(tmp_path):
    write_expanded(tmp_path)
    f = ok(run(POINT, ["power"], tmp_path, dict(ENV, SIGNOFF_UPK="0.282843")))
    assert f["pout_set_mw"] == pytest.approx(80.0, rel=1e-5)
    assert "mode_departure_mv" in f and "req_hi_min_v" in f


def test_point_power_low_needs_low_rail(tmp_path):
    # a low-level point judged on the low rail's condition: REQ_HI high stops it, no figure
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", tone(u, op, on, reqhi=np.full(len(T), 1.8)))
    fails(run(POINT, ["power"], tmp_path, dict(ENV, SIGNOFF_UPK="0.1")), "REQ_HI rose")


def test_point_frequency(tmp_path):
    t = 0.9e-3 + np.arange(4201) * 0.25e-6
    u = 0.1 * np.sin(2 * W * t) + 0.001 * np.sin(6 * W * t)
    write_cols(tmp_path / "tone.dat", tone(u, 0.7 + 2 * u, 0.7 - 2 * u, t=t))
    f = ok(run(POINT, ["frequency"], tmp_path, dict(ENV, SIGNOFF_F="2000")))
    assert f["f_hz"] == 2000
    assert f["thd_pct"] == pytest.approx(1.0, rel=1e-4)
    assert f["vpk_v"] == pytest.approx(0.4, rel=1e-5)


@pytest.mark.parametrize("args, env, message", [
    (["power"], {}, "SIGNOFF_UPK is not set"),
    (["power"], {"SIGNOFF_UPK": "0.25"}, "within 10 mV"),
    (["power"], {"SIGNOFF_UPK": "abc"}, "not a number"),
    (["power"], {"SIGNOFF_UPK": "1.5"}, "outside 0 to 1 V"),
    (["frequency"], {"SIGNOFF_F": "5"}, "outside 10 Hz"),
    (["level"], {"SIGNOFF_UPK": "0.1"}, "usage"),
])
def test_point_bad_parameter(tmp_path, args, env, message):
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", tone(u, op, on))
    fails(run(POINT, args, tmp_path, dict(ENV, **env)), message)


def test_point_missing_record(tmp_path):
    fails(run(POINT, ["power"], tmp_path, dict(ENV, SIGNOFF_UPK="0.1")), "tone.dat not found")
