"""benches/thd.py, as the tone benches call it (thd10, eff12: --rail low; thd80, thd300:
--modes --rail high), on tone.dat and raw.dat written as the decks write them."""
import math

import numpy as np
import pytest

from conftest import fails, ok, run, write_cols

THD = "benches/thd.py"
LOW = ["--f", "1000", "--cycles", "2", "--rail", "low"]
HIGH = ["--f", "1000", "--cycles", "2", "--modes", "--rail", "high"]
ENV = {"SIGNOFF_VLOW": "1.4"}
W = 2 * math.pi * 1000.0
# the decks' grid: 0.9 ms to 3 ms by 0.5 us (tran 0.5u 3m 0.9m, linearize)
T = 0.9e-3 + np.arange(4201) * 0.5e-6


def tone(u, outp, outn, t=T, **over):
    """The columns of tone.dat on the low rail, linear mode, with the supply currents."""
    n = len(t)
    c = {"time": t, "outp": outp, "outn": outn, "inp": 1.65 * 62.5 / 82.5 + u,
         "inn": 1.65 * 62.5 / 82.5 - u, "vsup": np.full(n, 1.4), "selp_exp": np.zeros(n),
         "seln_exp": np.zeros(n), "vddv": np.full(n, 3.3), "dvddv": np.full(n, 1.8),
         "ivdd": np.full(n, 5e-3), "idvdd": np.full(n, 10e-6), "ivsup": np.full(n, 10e-3),
         "reqhi": np.zeros(n)}
    c.update(over)
    return c


def linear(t=T, u1=0.1, u2=0.0, u3=0.0):
    u = u1 * np.sin(W * t) + u2 * np.sin(2 * W * t + 0.3) + u3 * np.sin(3 * W * t - 1.1)
    return u, 0.71 + 2.0 * u, 0.69 - 2.0 * u


def test_known_tone(tmp_path):
    # second and third harmonics of 2 % and 1 % of the fundamental in u and in each output
    u, op, on = linear(u1=0.1, u2=0.002, u3=0.001)
    write_cols(tmp_path / "tone.dat", tone(u, op, on))
    f = ok(run(THD, LOW, tmp_path, ENV))
    assert f["thd_pct"] == pytest.approx(math.hypot(2.0, 1.0), rel=1e-4)
    # the differential output is 4u: 0.4 V peak
    assert f["vpk_v"] == pytest.approx(0.4, rel=1e-5)
    pout = 16 * (0.1 ** 2 + 0.002 ** 2 + 0.001 ** 2) / 2 / 8
    assert f["pout_mw"] == pytest.approx(pout * 1e3, rel=1e-5)
    assert f["outp_dc_lin_v"] == pytest.approx(0.71, abs=1e-5)
    assert f["outn_dc_lin_v"] == pytest.approx(0.69, abs=1e-5)
    assert f["gain_p"] == pytest.approx(2.0, rel=1e-4)
    assert f["gain_n"] == pytest.approx(-2.0, rel=1e-4)
    pin = 3.3 * 5e-3 + 1.4 * 10e-3 + 1.8 * 10e-6
    assert f["pin_mw"] == pytest.approx(pin * 1e3, rel=1e-5)
    assert f["efficiency_pct"] == pytest.approx(pout / pin * 100, rel=1e-5)
    assert f["req_hi_max_v"] == 0
    assert f["vsup_min_v"] == pytest.approx(1.4)


def test_harmonic_order_and_tenth(tmp_path):
    # a tenth harmonic counts, an eleventh does not
    u = 0.1 * np.sin(W * T) + 0.003 * np.sin(10 * W * T) + 0.05 * np.sin(11 * W * T)
    write_cols(tmp_path / "tone.dat", tone(u, 0.7 + 2 * u, 0.7 - 2 * u))
    f = ok(run(THD, LOW, tmp_path, ENV))
    assert f["thd_pct"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("ap, an, want", [
    (0.5, 0.7, 0.3),      # OUTP nearest GND
    (0.7, 0.5, 0.3),      # OUTN nearest GND
    (1.05, 0.7, 0.15),    # OUTP nearest VSUP
    (0.7, 1.05, 0.15),    # OUTN nearest VSUP
    (1.3, 0.7, -0.1),     # OUTP clipped into VSUP
])
def test_headroom_worst_of_four(tmp_path, ap, an, want):
    u = 0.1 * np.sin(W * T)
    write_cols(tmp_path / "tone.dat", tone(u, ap + 2 * u, an - 2 * u))
    f = ok(run(THD, LOW, tmp_path, ENV))
    assert f["headroom_v"] == pytest.approx(want, abs=1e-6)


def test_output_difference_sign(tmp_path):
    # OUTP and OUTN swapped: the gains change sign, the levels change places
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", tone(u, on, op))
    f = ok(run(THD, LOW, tmp_path, ENV))
    assert f["gain_p"] == pytest.approx(-2.0, rel=1e-4)
    assert f["gain_n"] == pytest.approx(2.0, rel=1e-4)
    assert f["outp_dc_lin_v"] == pytest.approx(0.69, abs=1e-5)


# ---- the rail condition stops the run ---------------------------------------------------

def broken(**over):
    u, op, on = linear()
    return tone(u, op, on, **over)


def pulse(level, base=0.0, at=slice(100, 110)):
    v = np.full(len(T), base)
    v[at] = level
    return v


@pytest.mark.parametrize("cols, message", [
    (dict(reqhi=pulse(1.8)), "REQ_HI rose"),
    (dict(selp_exp=pulse(1.8, at=slice(3000, 3010))), "expansion select rose"),
    (dict(seln_exp=pulse(1.8, at=slice(3000, 3010))), "expansion select rose"),
    (dict(vsup=pulse(1.55, 1.4, slice(2000, 2001))), "VSUP left the low rail"),
    (dict(vsup=pulse(1.25, 1.4, slice(4100, 4101))), "VSUP left the low rail"),
])
def test_low_rail_broken(tmp_path, cols, message):
    write_cols(tmp_path / "tone.dat", broken(**cols))
    fails(run(THD, LOW, tmp_path, ENV), message)


def test_low_rail_unknown(tmp_path):
    write_cols(tmp_path / "tone.dat", broken())
    fails(run(THD, LOW, tmp_path), "SIGNOFF_VLOW is not set")


@pytest.mark.parametrize("cols, message", [
    (dict(reqhi=pulse(0.0, 1.8), vsup=np.full(len(T), 3.3)), "REQ_HI fell"),
    (dict(reqhi=np.full(len(T), 1.8), vsup=pulse(3.1, 3.3, slice(4000, 4001))), "VSUP fell"),
])
def test_high_rail_broken(tmp_path, cols, message):
    write_cols(tmp_path / "tone.dat", broken(**cols))
    fails(run(THD, ["--f", "1000", "--cycles", "2", "--rail", "high"], tmp_path, ENV), message)


# ---- the expanded benches: each mode's fit and the departure at the mode changes --------

VLIN_P, VLIN_N, GLIN_P, GLIN_N = 0.72, 0.68, 2.0, -2.1
VEXP_P, GEXP_P, CLAMP_N = 0.22, 4.2, 0.21
VEXP_N, GEXP_N, CLAMP_P = 0.18, -3.9, 0.19


def expanded(t):
    """u of 0.35 V peak; expand+ above 0.25 V, expand- below -0.25 V, each output its own
    level and gain in each mode."""
    u = 0.35 * np.sin(W * t)
    selp = np.where(u > 0.25, 1.8, 0.0)
    seln = np.where(u < -0.25, 1.8, 0.0)
    op = np.where(selp > 0, VEXP_P + GEXP_P * u, np.where(seln > 0, CLAMP_P, VLIN_P + GLIN_P * u))
    on = np.where(seln > 0, VEXP_N + GEXP_N * u, np.where(selp > 0, CLAMP_N, VLIN_N + GLIN_N * u))
    return u, op, on, selp, seln


def write_expanded(folder, spikes=()):
    n = len(T)
    u, op, on, selp, seln = expanded(T)
    write_cols(folder / "tone.dat", tone(u, op, on, vsup=np.full(n, 3.3), selp_exp=selp,
                                         seln_exp=seln, reqhi=np.full(n, 1.8)))
    # the transient's own points: another grid, finer near nothing in particular
    tr = np.sort(np.concatenate([0.9e-3 + 0.13e-6 + np.arange(6000) * 0.35e-6, [s[0] for s in spikes]]))
    u, op, on, selp, seln = expanded(tr)
    for at, col, dv in spikes:
        i = int(np.flatnonzero(tr == at)[0])
        (op if col == "outp" else on)[i] += dv
    write_cols(folder / "raw.dat", {"time": tr, "outp": op, "outn": on, "inp": 0.95 + u,
                                    "inn": 0.95 - u, "selp_exp": selp, "seln_exp": seln})


def test_modes_fits(tmp_path):
    write_expanded(tmp_path)
    f = ok(run(THD, HIGH, tmp_path, ENV))
    assert f["outp_dc_lin_v"] == pytest.approx(VLIN_P, abs=1e-5)
    assert f["outn_dc_lin_v"] == pytest.approx(VLIN_N, abs=1e-5)
    assert f["outp_dc_exp_v"] == pytest.approx(VEXP_P, abs=1e-5)
    assert f["outn_dc_exp_v"] == pytest.approx(VEXP_N, abs=1e-5)
    assert f["outn_clamp_v"] == pytest.approx(CLAMP_N, abs=1e-5)
    assert f["outp_clamp_v"] == pytest.approx(CLAMP_P, abs=1e-5)
    assert f["gain_ratio_p"] == pytest.approx(GEXP_P / GLIN_P, rel=1e-4)
    assert f["gain_ratio_n"] == pytest.approx(GEXP_N / GLIN_N, rel=1e-4)
    assert f["mode_changes"] == 8
    assert f["mode_departure_mv"] == pytest.approx(0.0, abs=1e-3)
    assert f["req_hi_min_v"] == pytest.approx(1.8)


# the first expand+ of the window begins at 1.1266 ms, the first expand- ends at 1.8734 ms;
# u peaks at 1.25 ms, over 100 us from any change
@pytest.mark.parametrize("dp, dn", [(0.030, -0.050), (0.050, -0.030)])
def test_mode_departure_worst_of_both(tmp_path, dp, dn):
    write_expanded(tmp_path, [(1.1300e-3, "outp", dp), (1.8800e-3, "outn", dn),
                              (1.2500e-3, "outp", 0.2)])
    f = ok(run(THD, HIGH, tmp_path, ENV))
    assert f["departure_outp_mv"] == pytest.approx(abs(dp) * 1e3, rel=1e-4)
    assert f["departure_outn_mv"] == pytest.approx(abs(dn) * 1e3, rel=1e-4)
    assert f["mode_departure_mv"] == pytest.approx(50.0, rel=1e-4)


def test_modes_without_raw(tmp_path):
    write_expanded(tmp_path)
    (tmp_path / "raw.dat").unlink()
    fails(run(THD, HIGH, tmp_path, ENV), "raw.dat not found")


def test_modes_never_expanded(tmp_path):
    n = len(T)
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", tone(u, op, on, vsup=np.full(n, 3.3), reqhi=np.full(n, 1.8)))
    fails(run(THD, HIGH, tmp_path, ENV), "no expansion")


# ---- inputs that must stop the run ------------------------------------------------------

def test_missing_file(tmp_path):
    fails(run(THD, LOW, tmp_path, ENV), "tone.dat not found")


def test_empty_file(tmp_path):
    (tmp_path / "tone.dat").write_text("")
    fails(run(THD, LOW, tmp_path, ENV), "thd.py: error")


def test_header_only(tmp_path):
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", tone(u, op, on))
    head = (tmp_path / "tone.dat").read_text().splitlines()[0]
    (tmp_path / "tone.dat").write_text(head + "\n")
    fails(run(THD, LOW, tmp_path, ENV), "no data rows")


def test_garbled_value(tmp_path):
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", tone(u, op, on))
    lines = (tmp_path / "tone.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "x-0", 1)
    (tmp_path / "tone.dat").write_text("\n".join(lines) + "\n")
    fails(run(THD, LOW, tmp_path, ENV), "unparsed")


def test_truncated_row(tmp_path):
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", tone(u, op, on))
    text = (tmp_path / "tone.dat").read_text()
    (tmp_path / "tone.dat").write_text(text[:len(text) // 2])
    fails(run(THD, LOW, tmp_path, ENV), "thd.py: error")


def test_missing_column(tmp_path):
    u, op, on = linear()
    c = tone(u, op, on)
    del c["reqhi"]
    write_cols(tmp_path / "tone.dat", c)
    fails(run(THD, LOW, tmp_path, ENV), "column reqhi missing")


def test_non_finite(tmp_path):
    u, op, on = linear()
    op[3000] = np.nan
    write_cols(tmp_path / "tone.dat", tone(u, op, on))
    fails(run(THD, LOW, tmp_path, ENV), "non-finite")


def test_step_not_dividing_period(tmp_path):
    t = 0.9e-3 + np.arange(7000) * 0.3e-6
    u, op, on = linear(t)
    write_cols(tmp_path / "tone.dat", tone(u, op, on, t=t))
    fails(run(THD, LOW, tmp_path, ENV), "does not divide the period")


def test_step_within_tolerance(tmp_path):
    # a grid whose two cycles are off by 0.9 % of a step passes, and a pure tone on it
    # reads under 0.001 % THD
    t = 0.9e-3 + np.arange(4201) * 0.5e-6 * (1 + 0.009 / 4000)
    u, op, on = linear(t)
    write_cols(tmp_path / "tone.dat", tone(u, op, on, t=t))
    assert ok(run(THD, LOW, tmp_path, ENV))["thd_pct"] < 0.001


def test_too_short(tmp_path):
    u, op, on = linear()
    write_cols(tmp_path / "tone.dat", {k: v[:3000] for k, v in tone(u, op, on).items()})
    fails(run(THD, LOW, tmp_path, ENV), "only 3000 points")


def test_not_linearized(tmp_path):
    # the transient's own steps, not a uniform grid
    t = T.copy()
    t[2000:2200] += 0.2e-6 * np.sin(np.arange(200))
    u, op, on = linear(t)
    write_cols(tmp_path / "tone.dat", tone(u, op, on, t=t))
    fails(run(THD, LOW, tmp_path, ENV), "not uniform")
