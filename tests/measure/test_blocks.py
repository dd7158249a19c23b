"""The block benches' post scripts (signoff/blocks.toml) on the files their decks write:
wrdata without wr_singlescale (each vector beside its own scale) and `print all` of noise
plots."""
import math

import numpy as np
import pytest

from conftest import fails, ok, run, write_pairs, write_terms

# ---- pa_lg.py: gain margin at every -180 degree crossing below 100 MHz, the shelf -------

FLG = 10.0 * 10 ** (np.arange(321) / 40)       # ac dec 40 10 1g


def loop(gains):
    """|T| (dB) and phase of a loop whose phase passes -180 deg near 14, 28 and 49 MHz (below
    100 MHz) and near 140 and 260 MHz (above it); GAINS are |T| in the bands 1-20, 20-40 and
    40-100 MHz, with a 3 dB peak at 70 MHz, and +10 dB above 100 MHz."""
    lf = np.log10(FLG)
    ph = np.interp(lf, np.log10([10, 10e6, 20e6, 40e6, 60e6, 100e6, 200e6, 1e9]),
                   [-90, -170, -190, -170, -190, -190, -170, -200])
    g = np.select([FLG < 1e6, FLG < 20e6, FLG < 40e6, FLG <= 100e6], [20.0, *gains], 10.0)
    g[np.argmin(np.abs(FLG - 70e6))] = gains[2] + 3.0
    return g, ph


@pytest.mark.parametrize("g1, g2", [((-12.0, -20.0, -8.0), (-8.0, -20.0, -12.0))])
def test_pa_lg_worst_crossing(tmp_path, g1, g2):
    # rail 1: the worst crossing is the last below 100 MHz; rail 2: the first
    for r, gains in ((1, g1), (2, g2)):
        g, ph = loop(gains)
        write_pairs(tmp_path / f"pa_lg_{r}.txt", FLG, g, ph)
    f = ok(run("benches/blocks/pa_lg.py", [], tmp_path))
    assert f["r1_gm_db"] == pytest.approx(8.0)
    assert 45 < f["r1_gm_mhz"] < 50
    assert f["r2_gm_db"] == pytest.approx(8.0)
    assert 13 < f["r2_gm_mhz"] < 15
    assert f["r1_shelf_db"] == pytest.approx(-5.0)
    # rail 2's 1-20 MHz band (-8 dB) stands above its 70 MHz peak (-9 dB)
    assert f["r2_shelf_db"] == pytest.approx(-8.0)
    assert 4 < f["r2_shelf_mhz"] < 4.5
    assert f["r1_shelf_mhz"] == pytest.approx(70.0, rel=0.03)


def test_pa_lg_no_crossing(tmp_path):
    for r in (1, 2):
        write_pairs(tmp_path / f"pa_lg_{r}.txt", FLG, np.full(len(FLG), -10.0),
                    np.full(len(FLG), -120.0))
    fails(run("benches/blocks/pa_lg.py", [], tmp_path), "never passes -180")


def test_pa_lg_second_rail_missing(tmp_path):
    g, ph = loop((-12.0, -20.0, -8.0))
    write_pairs(tmp_path / "pa_lg_1.txt", FLG, g, ph)
    fails(run("benches/blocks/pa_lg.py", [], tmp_path), "pa_lg_2.txt not found")


@pytest.mark.parametrize("text", ["", " 1.0e+01 2.0e+01 1.0e+01\n", " 1.0e+01 abc 1.0e+01 -90\n"])
def test_pa_lg_garbled(tmp_path, text):
    g, ph = loop((-12.0, -20.0, -8.0))
    write_pairs(tmp_path / "pa_lg_1.txt", FLG, g, ph)
    (tmp_path / "pa_lg_2.txt").write_text(text)
    fails(run("benches/blocks/pa_lg.py", [], tmp_path), "pa_lg.py: error")


# ---- pa_noise.py: the parts of the integrated noise, the output density -----------------

PMOS = "msky130_fd_pr__pfet_g5v0d10v5"
FNS = 20.0 * 10 ** (np.arange(61) / 20)         # noise dec 20 20 20k


def pa_terms(**over):
    t = {f"onoise_total.m.xa.x2.xm1a.{PMOS}": 4e-12,
         f"onoise_total.m.xa.x2.xm1a.{PMOS}.id": 3e-12,
         f"onoise_total.m.xa.x2.xm1a.{PMOS}.1overf": 1e-12,
         "onoise_total_r.xa.x1.xr1": 1e-12,
         "onoise_total_r.xa.x1.xr1_thermal": 1e-12,
         "onoise_total_r.xa.x1.xr1_1overf": 0.0,
         "onoise_total_rs": 2.25e-12,
         "onoise_total_rs_thermal": 2.25e-12,
         f"onoise_total.m.xb.xm1.{PMOS}": 0.75e-12,
         f"onoise_total.m.xb.xm1.{PMOS}.id": 0.75e-12,
         "inoise_total": 3e-13}
    t.update(over)
    t["onoise_total"] = 8e-12
    return t


def write_pa_noise(folder, terms=None):
    write_terms(folder / "noise2.txt", pa_terms() if terms is None else terms)
    write_pairs(folder / "pa_noise_spec.txt", FNS, 1e-16 + 1e-20 * FNS)


def test_pa_noise_known(tmp_path):
    write_pa_noise(tmp_path)
    f = ok(run("benches/blocks/pa_noise.py", [], tmp_path))
    assert f["noise_total_uv"] == pytest.approx(math.sqrt(8e-12) * 1e6, rel=1e-3)
    assert f["noise_ota_uv"] == pytest.approx(2.0, rel=1e-3)
    assert f["noise_fb_uv"] == pytest.approx(1.0, rel=1e-3)
    assert f["noise_rs_uv"] == pytest.approx(1.5, rel=1e-3)
    assert f["ota_in_avg_nv"] == pytest.approx(math.sqrt(4e-12 / 19980) / 5 * 1e9, rel=1e-3)
    for fx in (100, 1000, 10000):
        assert f[f"out_nv_{fx}"] == pytest.approx(math.sqrt(1e-16 + 1e-20 * fx) * 1e9, rel=1e-3)


@pytest.mark.parametrize("over, message", [
    ({"onoise_total_rs_thermal": float("nan")}, "bad term"),
    ({f"onoise_total.m.xa.x2.xm1a.{PMOS}.id": -1e-13}, "bad term"),
])
def test_pa_noise_bad_term(tmp_path, over, message):
    write_pa_noise(tmp_path, pa_terms(**over))
    fails(run("benches/blocks/pa_noise.py", [], tmp_path), message)


def test_pa_noise_part_missing(tmp_path):
    t = {k: v for k, v in pa_terms().items() if ".xa.x2." not in k}
    write_pa_noise(tmp_path, t)
    fails(run("benches/blocks/pa_noise.py", [], tmp_path), r"no positive noise term of pa_ota")


def test_pa_noise_unparsed(tmp_path):
    write_pa_noise(tmp_path)
    with open(tmp_path / "noise2.txt", "a") as fh:
        fh.write("onoise_total_rx = 1.0e-12 V^2\n")
    fails(run("benches/blocks/pa_noise.py", [], tmp_path), "unparsed line")


@pytest.mark.parametrize("name", ["noise2.txt", "pa_noise_spec.txt"])
def test_pa_noise_missing(tmp_path, name):
    write_pa_noise(tmp_path)
    (tmp_path / name).unlink()
    fails(run("benches/blocks/pa_noise.py", [], tmp_path), f"{name} not found")


def test_pa_noise_empty(tmp_path):
    write_pa_noise(tmp_path)
    (tmp_path / "noise2.txt").write_text("")
    fails(run("benches/blocks/pa_noise.py", [], tmp_path), "no terms")


# ---- pa_step.py: glitch on the rail's ramps, recovery and overshoot after clipping -------

TST = np.arange(12001) * 10e-9                  # tran 10n 120u, linearize


def step_runs(folder, skip=()):
    t = TST
    vs = np.full(len(t), 3.3)
    vi = np.zeros(len(t))
    runs = {}
    # ramps: a +12 mV glitch at 30 us and a final shift of +3 mV; then -15 mV and -2 mV
    for k, gl, sh in ((1, 0.012, 0.003), (2, -0.015, -0.002)):
        vo = np.where(t > 60e-6, 0.7 + sh, 0.7)
        vo[(t > 30e-6) & (t < 31e-6)] += gl
        runs[k] = vo
    # clipping at the top (1.2 V) until 50.05 us, 20 mV under the final level until 53 us;
    # at the bottom (0.2 V), 30 mV over it until 55 us
    final = 0.75
    vo = np.where(t < 50.05e-6, 1.2, np.where(t < 53e-6, final - 0.020, final + 0.005))
    runs[3] = np.where(t > 60e-6, final, vo)
    vo = np.where(t < 50.05e-6, 0.2, np.where(t < 55e-6, final + 0.030, final - 0.004))
    runs[4] = np.where(t > 60e-6, final, vo)
    for k, vo in runs.items():
        if k not in skip:
            write_pairs(folder / f"pa_step_{k}.txt", t, vo, vs, vi)


def test_pa_step_known(tmp_path):
    step_runs(tmp_path)
    f = ok(run("benches/blocks/pa_step.py", [], tmp_path))
    assert f["ramp1_vout_v"] == pytest.approx(0.7)
    assert f["ramp1_glitch_mv"] == pytest.approx(12.0, rel=1e-3)
    assert f["ramp1_final_shift_mv"] == pytest.approx(3.0, rel=1e-3)
    assert f["ramp2_glitch_mv"] == pytest.approx(15.0, rel=1e-3)
    assert f["ramp2_final_shift_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert f["clip_top_vout_v"] == pytest.approx(1.2)
    assert f["clip_bot_vout_v"] == pytest.approx(0.2)
    # the last point off by more than 10 mV: one 10 ns step before the edge
    assert f["recover_top_us"] == pytest.approx(53 - 50.05 - 0.01, abs=0.011)
    assert f["recover_bot_us"] == pytest.approx(55 - 50.05 - 0.01, abs=0.011)
    assert f["overshoot_top_mv"] == pytest.approx(20.0, rel=1e-3)
    assert f["overshoot_bot_mv"] == pytest.approx(30.0, rel=1e-3)


def test_pa_step_run_missing(tmp_path):
    step_runs(tmp_path, skip=(4,))
    fails(run("benches/blocks/pa_step.py", [], tmp_path), "pa_step_4.txt not found")


def test_pa_step_short(tmp_path):
    t = TST[:5000]
    for k in (1, 2, 3, 4):
        write_pairs(tmp_path / f"pa_step_{k}.txt", t, np.full(len(t), 0.7), np.full(len(t), 3.3),
                    np.zeros(len(t)))
    fails(run("benches/blocks/pa_step.py", [], tmp_path), "no point in the window")


def test_pa_step_columns(tmp_path):
    step_runs(tmp_path)
    write_pairs(tmp_path / "pa_step_2.txt", TST, np.full(len(TST), 0.7), np.full(len(TST), 3.3))
    fails(run("benches/blocks/pa_step.py", [], tmp_path), "4 columns, not 6")


# ---- pa_thd.py: harmonics 2 to 10 over the last two cycles ------------------------------

TTH = np.arange(16001) * 0.25e-6                # tran 0.25u 4m, linearize
W = 2 * math.pi * 1e3


def test_pa_thd_known(tmp_path):
    v = 0.7 + 0.5 * np.sin(W * TTH) + 5e-3 * np.sin(2 * W * TTH + 1) + 2e-3 * np.cos(3 * W * TTH)
    write_pairs(tmp_path / "pa_thd_out.txt", TTH, v)
    f = ok(run("benches/blocks/pa_thd.py", [], tmp_path))
    assert f["vout_peak_v"] == pytest.approx(0.5, rel=1e-5)
    assert f["thd_pct"] == pytest.approx(math.hypot(1.0, 0.4), rel=1e-4)
    assert f["h2_db"] == pytest.approx(-40.0, abs=0.01)
    assert f["h3_db"] == pytest.approx(20 * math.log10(0.004), abs=0.01)


def test_pa_thd_short(tmp_path):
    write_pairs(tmp_path / "pa_thd_out.txt", TTH[:5000], np.sin(W * TTH[:5000]))
    fails(run("benches/blocks/pa_thd.py", [], tmp_path), "record too short")


def test_pa_thd_step_not_dividing(tmp_path):
    t = np.arange(16001) * 0.3e-6
    write_pairs(tmp_path / "pa_thd_out.txt", t, np.sin(W * t))
    fails(run("benches/blocks/pa_thd.py", [], tmp_path), "does not divide")


@pytest.mark.parametrize("text", ["", "0.0 0.7 0.1\n", " 0.0 0.7\n 2.5e-07 inf\n"])
def test_pa_thd_garbled(tmp_path, text):
    (tmp_path / "pa_thd_out.txt").write_text(text)
    fails(run("benches/blocks/pa_thd.py", [], tmp_path), "pa_thd.py: error")


def test_pa_thd_missing(tmp_path):
    fails(run("benches/blocks/pa_thd.py", [], tmp_path), "pa_thd_out.txt not found")


# ---- pre_noise.py: the preamp's MOS spot noise, white part and 1/f corner ---------------

NMOS = "msky130_fd_pr__nfet_g5v0d10v5"
NG = 1.0 + 20.0 / (20.0 * 62.5 / 82.5)


def spot(tot1, tot2, fl1, fl2, inoise=None):
    """A spot-noise print (V/rtHz, no sqrnoise): two preamp devices, a resistor and the
    analysis' own lines."""
    t = {"frequency": 1e3, "onoise_spectrum": 9e-9, "onoise_r1": 2e-9, "onoise_r1_thermal": 2e-9}
    if inoise is not None:
        t["inoise_spectrum"] = inoise
    for name, tot, fl in (("xm1", tot1, fl1), ("xm2", tot2, fl2)):
        dev = f"onoise.m.xdut.{name}.{NMOS}"
        t[dev] = tot
        t[dev + ".id"] = math.sqrt(max(tot * tot - fl * fl, 0.0))
        t[dev + ".1overf"] = fl
    return t


def test_pre_noise_known(tmp_path):
    write_terms(tmp_path / "spot_1k.txt", spot(3e-9, 4e-9, 1e-9, 2e-9, inoise=6e-9))
    write_terms(tmp_path / "spot_100.txt", spot(6e-9, 8e-9, 3e-9, 6e-9))
    f = ok(run("benches/blocks/pre_noise.py", [], tmp_path))
    assert f["opamp_noise_1k_nv"] == pytest.approx(5.0 / NG, abs=1e-3)
    assert f["opamp_noise_100_nv"] == pytest.approx(10.0 / NG, abs=1e-3)
    assert f["opamp_white_nv"] == pytest.approx(math.sqrt(20.0) / NG, abs=1e-3)
    # flicker 5, white 20 (nV^2/Hz) at 1 kHz: equal at 250 Hz
    assert f["opamp_flicker_corner_hz"] == pytest.approx(250.0, abs=0.1)
    assert f["in_noise_1k_nv"] == pytest.approx(6.0, abs=1e-3)


def test_pre_noise_negative_total(tmp_path):
    write_terms(tmp_path / "spot_1k.txt", spot(3e-9, -4e-9, 1e-9, 2e-9))
    write_terms(tmp_path / "spot_100.txt", spot(6e-9, 8e-9, 3e-9, 6e-9))
    fails(run("benches/blocks/pre_noise.py", [], tmp_path), "negative device totals")


def test_pre_noise_no_device(tmp_path):
    write_terms(tmp_path / "spot_1k.txt", spot(3e-9, 4e-9, 1e-9, 2e-9))
    write_terms(tmp_path / "spot_100.txt", {"frequency": 100.0, "onoise_spectrum": 1e-8})
    fails(run("benches/blocks/pre_noise.py", [], tmp_path), "spot_100.txt: no noise term")


def test_pre_noise_all_flicker(tmp_path):
    write_terms(tmp_path / "spot_1k.txt", spot(3e-9, 4e-9, 3e-9, 4e-9))
    write_terms(tmp_path / "spot_100.txt", spot(6e-9, 8e-9, 3e-9, 6e-9))
    fails(run("benches/blocks/pre_noise.py", [], tmp_path), "is all of the total")


def test_pre_noise_missing(tmp_path):
    write_terms(tmp_path / "spot_1k.txt", spot(3e-9, 4e-9, 1e-9, 2e-9))
    fails(run("benches/blocks/pre_noise.py", [], tmp_path), "spot_100.txt not found")


def test_pre_noise_garbled(tmp_path):
    write_terms(tmp_path / "spot_1k.txt", spot(3e-9, 4e-9, 1e-9, 2e-9))
    (tmp_path / "spot_100.txt").write_text("Error: no such vector\n")
    fails(run("benches/blocks/pre_noise.py", [], tmp_path), "unparsed line")


# ---- pre_thd.py: THD, gain and common mode of the preamp's two runs ---------------------

def pre_record(folder, name, gain, h2, h3, cm_pp, seed):
    """tran 2u 8m 4m: the transient's own steps (0.5 to 1 us, the first after 4 ms, the last
    at 8 ms), the last 4 cycles analysed;
    the source difference 0.2 V peak, V1P-V1N GAIN times it with harmonics H2, H3 and a
    drift, the common mode 0.9 V with CM_PP at 2 kHz."""
    rng = np.random.default_rng(seed)
    t = 4e-3 + 0.3e-6 + np.concatenate([[0.0], np.cumsum(rng.uniform(0.5e-6, 1e-6, 6000))])
    t = np.append(t[t < 8e-3 - 0.1e-6], 8e-3)
    vs = 0.2 * np.sin(W * t)
    vd = gain * vs + h2 * np.sin(2 * W * t) + h3 * np.sin(3 * W * t + 0.5) + 0.01 + 2.0 * (t - 4e-3)
    cm = 0.9 + cm_pp / 2 * np.sin(2 * W * t)
    write_pairs(folder / name, t, cm + vd / 2, cm - vd / 2, vs / 2, -vs / 2)


def test_pre_thd_known(tmp_path):
    pre_record(tmp_path, "thd_a.txt", 0.9, 2e-3, 1e-3, 0.02, 1)
    pre_record(tmp_path, "thd_b.txt", 1.1, 1e-3, 4e-3, 0.01, 2)
    f = ok(run("benches/blocks/pre_thd.py", [], tmp_path))
    assert f["thd_u01_pct"] == pytest.approx(math.hypot(2e-3, 1e-3) / 0.18 * 100, rel=1e-3)
    assert f["thd_uswing_pct"] == pytest.approx(math.hypot(1e-3, 4e-3) / 0.22 * 100, rel=1e-3)
    assert f["gain_u01_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    assert f["gain_uswing_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-3)
    assert f["u_u01_v"] == pytest.approx(0.09, abs=1e-4)
    assert f["vocm_u01_v"] == pytest.approx(0.9, abs=1e-4)
    assert f["cm_pp_u01_mv"] == pytest.approx(20.0, abs=0.01)
    assert f["cm_pp_uswing_mv"] == pytest.approx(10.0, abs=0.01)


def test_pre_thd_second_run_missing(tmp_path):
    pre_record(tmp_path, "thd_a.txt", 0.9, 2e-3, 1e-3, 0.02, 1)
    fails(run("benches/blocks/pre_thd.py", [], tmp_path), "thd_b.txt not found")


def test_pre_thd_short(tmp_path):
    pre_record(tmp_path, "thd_a.txt", 0.9, 2e-3, 1e-3, 0.02, 1)
    t = 4e-3 + np.arange(1500) * 2e-6
    write_pairs(tmp_path / "thd_b.txt", t, t, t, t, t)
    fails(run("benches/blocks/pre_thd.py", [], tmp_path), "less than 4 cycles")


def test_pre_thd_garbled(tmp_path):
    pre_record(tmp_path, "thd_a.txt", 0.9, 2e-3, 1e-3, 0.02, 1)
    (tmp_path / "thd_b.txt").write_text(" 4.0e-03 0.9 4.0e-03\n")
    fails(run("benches/blocks/pre_thd.py", [], tmp_path), "pre_thd.py: error")
