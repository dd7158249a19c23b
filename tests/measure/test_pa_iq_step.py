"""pa_iq_step.py (signoff/blocks.toml) on records written as its deck writes them (wrdata
with wr_singlescale and wr_vecnames), with known steps: first-order and underdamped
responses whose settling, 10-90 time and overshoot follow from their constants."""
import math

import numpy as np
import pytest

from conftest import fails, load_module, ok, run

SCRIPT = "benches/blocks/pa_iq_step.py"
# the columns the deck writes, as the script reads them
NAMES = load_module(SCRIPT, "pa_iq_step").COLS
TAU_UP, TAU_DN = 3e-6, 5e-6          # the quiescent current's steps (first order)
TAU_REF, ZETA = 20e-9, 0.5           # the reference's steps (second order, underdamped)
IQ_LO, IQ_HI, DIQ = 2.1e-3, 2.4e-3, 100e-6


def first(t, t0, tau):
    u = np.clip(t - t0, 0, None)
    return 1 - np.exp(-u / tau)


def second(t, t0, tau, zeta):
    """The unit step response of a second-order pole pair (natural frequency 1/tau)."""
    u = np.clip(t - t0, 0, None) / tau
    wd = math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * u) * (np.cos(wd * u) + zeta / wd * np.sin(wd * u))


def record(path, t, iq, iref, vsup, qe=1.0):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames: the names
    (longer than a column, each followed by a space), then one row a point."""
    n = len(t)
    cols = [t, iq, iref, iq / 400, iq / 400 * 1.1, np.full(n, 2e-6), np.full(n, 8e-6),
            np.full(n, qe), vsup]
    data = np.column_stack(cols)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{nm:<16}" for nm in NAMES) + " \n")
        for row in data:
            fh.write(" " + " ".join(f"{v: .8e}" for v in row) + " \n")


def write_all(folder, sign=1.0, over=False):
    """Records 1 to 5: SIGN +1 raises the quiescent current at the first QE edge, -1 lowers
    it; OVER gives the quiescent current's steps a 2nd-order response."""
    t = np.linspace(0, 320e-6, 6401)
    for k, vs, iq0 in ((1, 1.4, IQ_LO), (3, 3.3, IQ_HI)):
        if over:
            s = second(t, 20e-6, TAU_UP, ZETA) - second(t, 170e-6, TAU_UP, ZETA)
        else:
            s = first(t, 20e-6, TAU_UP) - np.where(t >= 170e-6, first(t, 170e-6, TAU_DN), 0)
        record(folder / f"pa_iq_step_{k}.txt", t, iq0 + sign * DIQ * s, np.full(len(t), 8.6e-6),
               np.full(len(t), vs))
    t = np.linspace(0, 2.2e-6, 4401)
    for k, vs, iq0 in ((2, 1.4, IQ_LO), (4, 3.3, IQ_HI)):
        s = second(t, 0.2e-6, TAU_REF, ZETA) - second(t, 1.2e-6, TAU_REF, ZETA)
        record(folder / f"pa_iq_step_{k}.txt", t, np.full(len(t), iq0), 8.6e-6 - 0.3e-6 * s,
               np.full(len(t), vs))
    t = np.linspace(0, 290e-6, 5801)
    vsup = np.interp(t, [0, 20e-6, 40e-6, 140e-6, 190e-6, 290e-6], [1.4, 1.4, 3.3, 3.3, 1.4, 1.4])
    # up: a 0.1 mA peak at the edge's end decaying to the high rail's level; down: a dip
    iq = np.where(t < 40e-6, IQ_LO + (IQ_HI + 100e-6 - IQ_LO) * np.clip((t - 20e-6) / 20e-6, 0, 1),
                  IQ_HI + 100e-6 * np.exp(-np.clip(t - 40e-6, 0, None) / 1e-6))
    dn = t >= 140e-6
    iq[dn] = np.where(t[dn] < 190e-6,
                      IQ_HI - (IQ_HI - IQ_LO + 80e-6) * (t[dn] - 140e-6) / 50e-6,
                      IQ_LO - 80e-6 * np.exp(-(t[dn] - 190e-6) / 2e-6))
    record(folder / "pa_iq_step_5.txt", t, iq, np.full(len(t), 8.6e-6), vsup)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_first_order_steps(tmp_path, sign):
    write_all(tmp_path, sign)
    f = ok(run(SCRIPT, [], tmp_path))
    for rail, iq0 in (("lo", IQ_LO), ("hi", IQ_HI)):
        assert f[f"{rail}_iq_ua"] == pytest.approx(iq0 * 1e6, rel=1e-3)
        assert f[f"{rail}_qe_up_diq_ua"] == pytest.approx(sign * DIQ * 1e6, rel=1e-3)
        # the sensed min(IN, IP) = IN = IQ / 400 took back DIQ / 400 of the 0.3 uA
        assert f[f"{rail}_qe_up_held_pct"] == pytest.approx(sign * DIQ / 400 / 0.3e-6 * 100, rel=1e-3)
        assert f[f"{rail}_ic_pct"] == pytest.approx(25.0)
        assert f[f"{rail}_ref_ua"] == pytest.approx(8.6, rel=1e-3)
        # within 2 % after tau ln 50, 10-90 in tau ln 9, no overshoot
        assert f[f"{rail}_qe_up_settle_us"] == pytest.approx(TAU_UP * math.log(50) * 1e6, abs=0.06)
        assert f[f"{rail}_qe_dn_settle_us"] == pytest.approx(TAU_DN * math.log(50) * 1e6, abs=0.06)
        assert f[f"{rail}_qe_up_t1090_us"] == pytest.approx(TAU_UP * math.log(9) * 1e6, rel=0.01)
        assert f[f"{rail}_qe_dn_t1090_us"] == pytest.approx(TAU_DN * math.log(9) * 1e6, rel=0.01)
        assert f[f"{rail}_qe_up_overshoot_pct"] == 0
        assert f[f"{rail}_qe_dn_overshoot_pct"] == 0
        # the reference: zeta 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %
        want = math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA ** 2)) * 100
        assert f[f"{rail}_ref_dn_overshoot_pct"] == pytest.approx(want, abs=0.1)
        assert f[f"{rail}_ref_up_overshoot_pct"] == pytest.approx(want, abs=0.1)
    assert f["rail_up_iq_peak_ua"] == pytest.approx((IQ_HI + 100e-6) * 1e6, rel=1e-4)
    assert f["rail_up_iq_end_ua"] == pytest.approx(IQ_HI * 1e6, rel=1e-4)
    assert f["rail_dn_iq_dip_ua"] == pytest.approx((IQ_LO - 80e-6) * 1e6, rel=1e-4)
    assert f["rail_dn_iq_end_ua"] == pytest.approx(IQ_LO * 1e6, rel=1e-4)
    # within 2 % of the level: 0.1 mA decaying with 1 us to 48 uA, 80 uA with 2 us to 42 uA
    assert f["rail_up_settle_us"] == pytest.approx(math.log(100 / (0.02 * IQ_HI * 1e6)), abs=0.06)
    assert f["rail_dn_settle_us"] == pytest.approx(2 * math.log(80 / (0.02 * IQ_LO * 1e6)), abs=0.06)


def test_overshoot_of_the_quiescent_current(tmp_path):
    write_all(tmp_path, over=True)
    f = ok(run(SCRIPT, [], tmp_path))
    want = math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA ** 2)) * 100
    for rail in ("lo", "hi"):
        assert f[f"{rail}_qe_up_overshoot_pct"] == pytest.approx(want, abs=0.1)
        assert f[f"{rail}_qe_dn_overshoot_pct"] == pytest.approx(want, abs=0.1)


def test_missing_record(tmp_path):
    write_all(tmp_path)
    (tmp_path / "pa_iq_step_4.txt").unlink()
    fails(run(SCRIPT, [], tmp_path), "pa_iq_step_4.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda t: "", "columns"),
    (lambda t: t.replace("v(vsup)", "v(vdd)"), "columns"),
    (lambda t: t[:len(t) // 2], "time runs|ragged"),
    (lambda t: t.replace("e-03", "e-0x", 1), "could not convert|pa_iq_step_1.txt"),
    (lambda t: t.replace(" 1.40000000e+00", " nan", 1), "non-finite"),
])
def test_garbled_record(tmp_path, edit, message):
    write_all(tmp_path)
    p = tmp_path / "pa_iq_step_1.txt"
    p.write_text(edit(p.read_text()))
    fails(run(SCRIPT, [], tmp_path), message)


def test_no_step(tmp_path):
    write_all(tmp_path, sign=0.0)
    fails(run(SCRIPT, [], tmp_path), "no step")


def test_rail_not_held(tmp_path):
    write_all(tmp_path)
    t = np.linspace(0, 320e-6, 6401)
    record(tmp_path / "pa_iq_step_3.txt", t, IQ_HI + DIQ * first(t, 20e-6, TAU_UP),
           np.full(len(t), 8.6e-6), np.linspace(3.3, 3.0, len(t)))
    fails(run(SCRIPT, [], tmp_path), "VSUP not held")


def test_no_settling(tmp_path):
    write_all(tmp_path)
    t = np.linspace(0, 320e-6, 6401)
    # a ramp that is still moving at the next edge
    iq = IQ_LO + DIQ * np.clip((t - 20e-6) / 150e-6, 0, 1)
    record(tmp_path / "pa_iq_step_1.txt", t, iq, np.full(len(t), 8.6e-6), np.full(len(t), 1.4))
    fails(run(SCRIPT, [], tmp_path), "not at rest|does not settle")
