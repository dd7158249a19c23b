"""The measurement parts of benches/model_cmd.py, imported: the readers of ngspice's logs and
of the post script's figures, the threshold run's and the channel run's parameters (from
channel.dat as its deck writes it), the stepping tone's efficiency, and the figures read
from the design's sources (here made-up copies)."""
import math

import numpy as np
import pytest

from conftest import load_module, stops, write_cols

mc = load_module("benches/model_cmd.py", "model_cmd")


@pytest.mark.parametrize("text, value", [
    ("5u", 5e-6), ("10m", 10e-3), ("1e6", 1e6), ("0.1", 0.1), ("2meg", 2e6), ("1MEG", 1e6),
    ("20k", 20e3), (".5n", 0.5e-9), ("1.5e-3", 1.5e-3), ("3p", 3e-12), ("10mV", 10e-3),
    ("1mil", 25.4e-6), ("2t", 2e12), ("-4f", -4e-15)])
def test_spice_num(text, value):
    assert mc.spice_num(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "u5"])
def test_spice_num_garbled(capsys, text):
    stops(capsys, "not a number", mc.spice_num, text)


LOG = """\
Circuit: model block run
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tpr                 =  1.981234e-04
rise_p = 0.2634
fall_p = 0.2311
rise_n = 0.2588
fall_n = 0.2367
"""


def test_threshold_params():
    p = mc.threshold_params(LOG)
    assert p["vth_p"] == pytest.approx(0.2634)
    assert p["vth_n"] == pytest.approx(0.2588)
    assert p["hyst_p"] == pytest.approx(0.0323)
    assert p["hyst_n"] == pytest.approx(0.0221)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("fall_p = 0.2311", "fall_p = 0.2700"), "no hysteresis"),
    (LOG.replace("fall_n = 0.2367", "fall_n = 0.2588"), "no hysteresis"),
    (LOG.replace("rise_n = 0.2588\n", ""), "rise_n printed 0 times"),
    (LOG + "rise_p = 0.2634\n", "rise_p printed 2 times"),
    (LOG.replace("0.2311", "nan"), "fall_p is not finite"),
    (LOG.replace("0.2311", "0.23.1"), "not a number"),
    ("", "printed 0 times"),
])
def test_threshold_params_bad(capsys, text, message):
    stops(capsys, message, mc.threshold_params, text)


def test_figures():
    f = mc.figures("thd_pct = 0.51\n# a comment\nefficiency_pct = 62.3\nrail condition: ok\n", "x")
    assert f == {"thd_pct": 0.51, "efficiency_pct": 62.3}


def test_figures_unparsed(capsys):
    stops(capsys, "unparsed line", mc.figures, "thd_pct = 0.5x\n", "thd.py")


# ---- the stepping tone: efficiency from the echoed energies ------------------------------

def steps_log(e_out=0.40, e_vdd=0.30, e_vsup=0.25, e_dvdd=0.05, vs=None):
    vs = vs if vs is not None else [1.4 if k % 2 == 0 else 3.3 for k in range(12)]
    lines = [f"e_out = {e_out}", f"e_vdd = {e_vdd}", f"e_vsup = {e_vsup}", f"e_dvdd = {e_dvdd}"]
    lines += [f"vs{k} = {v}" for k, v in enumerate(vs)]
    return "\n".join(lines) + "\n"


def test_step_efficiency():
    e, e_in, eff = mc.step_energies(steps_log(), 12, 1.4, 3.3)
    assert e_in == pytest.approx(0.60)
    assert eff == pytest.approx(0.40 / 0.60 * 100)


@pytest.mark.parametrize("vs", [[3.3 if k % 2 == 0 else 1.4 for k in range(12)],
                                [1.4] * 12, [1.4, 3.3] * 5 + [1.4, 3.05]])
def test_step_rail_not_followed(capsys, vs):
    stops(capsys, "VSUP .* late in level", mc.step_energies, steps_log(vs=vs), 12, 1.4, 3.3)


@pytest.mark.parametrize("kw", [dict(e_out=-0.1), dict(e_vdd=-0.3, e_vsup=-0.25)])
def test_step_energy_not_positive(capsys, kw):
    stops(capsys, "non-positive energy", mc.step_energies, steps_log(**kw), 12, 1.4, 3.3)


def test_step_level_missing(capsys):
    stops(capsys, "vs11 printed 0 times", mc.step_energies,
          steps_log().replace("vs11 = 3.3\n", ""), 12, 1.4, 3.3)


# ---- the channel run: levels, gains, headroom and quiescent currents ---------------------

VLOW, VDD = 1.4, 3.3


def channel(**over):
    """channel.dat on the schedule of model_cmd.CH: each window holds known values."""
    t = np.arange(1921) * 0.5e-6
    n = len(t)
    uu = np.interp(t, [0, 455e-6, 455.01e-6, 545e-6, 555e-6, 575e-6, 645e-6, 650e-6, 655e-6,
                       670e-6, 680e-6, 700e-6, 770e-6, 775e-6, 780e-6, 790e-6, 800e-6, 860e-6,
                       900e-6, 910e-6, 950e-6, 960e-6],
                   [0, 0, -0.2, 0.2, 0.25, 0.25, 0.45, 0.45, 0.25, 0.25, -0.25, -0.25, -0.45,
                    -0.45, -0.25, -0.25, 0, 0, 0.45, 0.45, -0.45, -0.45])
    vs = np.interp(t, [0, 10e-6, 300e-6, 320e-6, 800e-6, 850e-6], [0, VLOW, VLOW, VDD, VDD, VLOW])
    outp = np.full(n, 0.70)
    outn = np.full(n, 0.70)
    ivdd = np.where(t < 320e-6, 2.0e-3, 2.1e-3)
    ivsup = np.where(t < 320e-6, 1.0e-3, 1.5e-3)
    idvdd = np.full(n, 5e-6)
    lin = (t > 455e-6) & (t < 550e-6)
    outp[lin], outn[lin] = 0.71 + 1.98 * uu[lin], 0.69 - 2.02 * uu[lin]
    ep = (t > 555e-6) & (t < 675e-6)
    outp[ep], outn[ep] = 0.21 + 3.96 * uu[ep], 0.19
    en = (t > 675e-6) & (t < 795e-6)
    outp[en], outn[en] = 0.22, 0.18 - 4.04 * uu[en]
    cp = (t > 880e-6) & (t < 930e-6)
    outp[cp], outn[cp] = VLOW - 0.15, 0.12
    cn = t > 930e-6
    outp[cn], outn[cn] = 0.10, VLOW - 0.17
    c = {"time": t, "uu": uu, "outp": outp, "outn": outn, "vsupv": vs, "ivdd": ivdd,
         "ivsup": ivsup, "idvdd": idvdd}
    c.update(over)
    return c


def test_channel_params(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cols(tmp_path / "channel.dat", channel())
    p = mc.channel_params(str(tmp_path), VLOW, VDD)
    assert p["iq_vdd_lo"] == pytest.approx(2.0e-3, rel=1e-6)
    assert p["iq_vdd_hi"] == pytest.approx(2.1e-3, rel=1e-6)
    assert p["iq_vsup_lo"] == pytest.approx(1.0e-3, rel=1e-6)
    assert p["iq_vsup_hi"] == pytest.approx(1.5e-3, rel=1e-6)
    assert p["iq_dvdd"] == pytest.approx(5e-6, rel=1e-6)
    assert p["vlin_p"] == pytest.approx(0.71, abs=1e-6)
    assert p["vlin_n"] == pytest.approx(0.69, abs=1e-6)
    # gains as magnitudes: OUTN's slope is negative
    assert p["glin_p"] == pytest.approx(1.98, rel=1e-6)
    assert p["glin_n"] == pytest.approx(2.02, rel=1e-6)
    assert p["vexp_p"] == pytest.approx(0.21, abs=1e-6)
    assert p["gexp_p"] == pytest.approx(3.96, rel=1e-6)
    assert p["vclamp_n"] == pytest.approx(0.19, abs=1e-6)
    assert p["vexp_n"] == pytest.approx(0.18, abs=1e-6)
    assert p["gexp_n"] == pytest.approx(4.04, rel=1e-6)
    assert p["vclamp_p"] == pytest.approx(0.22, abs=1e-6)
    assert p["headroom_hi"] == pytest.approx((0.15 + 0.17) / 2, abs=1e-6)
    assert p["headroom_lo"] == pytest.approx((0.12 + 0.10) / 2, abs=1e-6)
    assert p["clip_current"] == pytest.approx((VLOW - 0.16 - 0.11) / 8, rel=1e-6)


def test_channel_dvdd_current_not_negative(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cols(tmp_path / "channel.dat", channel(idvdd=np.full(1921, -1e-9)))
    assert mc.channel_params(str(tmp_path), VLOW, VDD)["iq_dvdd"] == 0.0


def broken_channel(what):
    c = channel()
    t = c["time"]
    if what == "rail":
        c["vsupv"] = np.where((t > 380e-6) & (t < 460e-6), VDD - 0.01, c["vsupv"])
    elif what == "idle":
        c["outp"] = np.where(t < 300e-6, 0.2, c["outp"])
    elif what == "mode":
        ep = (t > 555e-6) & (t < 675e-6)
        c["outp"] = np.where(ep, 0.71 + 1.98 * c["uu"], c["outp"])
    elif what == "clip":
        cp = (t > 880e-6) & (t < 930e-6)
        c["outn"] = np.where(cp, 0.69 - 2.02 * 0.45, c["outn"])
    elif what == "short":
        c = {k: v[:1500] for k, v in c.items()}
    return c


@pytest.mark.parametrize("what, message", [
    ("rail", "VSUP .* in window iq_hi"), ("idle", r"outp at 0\.2\d* V at idle"),
    ("mode", "gexp_p = 1.98, not near 4"), ("clip", "did not clip"),
    ("short", "too few points in window clip_p")])
def test_channel_broken(tmp_path, monkeypatch, capsys, what, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_cols(tmp_path / "channel.dat", broken_channel(what))
    stops(capsys, message, mc.channel_params, str(tmp_path), VLOW, VDD)


def test_channel_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stops(capsys, "channel.dat not found", mc.channel_params, str(tmp_path), VLOW, VDD)


# ---- figures of the design's sources: made-up copies under a stand-in root ---------------

RTL = """\
    always_comb
        case (attack)
            2'd1:    attack_n = 10'd50;     // 50 us
            2'd2:    attack_n = 10'd200;    // 200 us
            default: attack_n = 10'd0;
        endcase
    always_comb
        case (decay)
            2'd0:    decay_n = 16'd5000;
            2'd2:    decay_n = 16'd20000;
            default: decay_n = 16'd40000;
        endcase
"""
CLOCK = ".model ctl_clk d_osc cntl_array=[-1 1] freq_array=[2e6 2e6]\n"
RAIL = """\
.model rail_dly d_buffer(rise_delay=5u fall_delay=5u)
.model rail_dac dac_bridge(out_low=0 out_high=1 t_rise=20u t_fall=50u)
Rrail src VSUP 0.1
Crail VSUP cesr 10u
Resr cesr GND 10m
"""
DRIVE = ".param fcin = {1/(2*3.14159265358979*20e3*0.5e-6)}\n"


@pytest.fixture
def root(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches" / "lib").mkdir(parents=True)
    (tmp_path / "rtl" / "controller.sv").write_text(RTL)
    (tmp_path / "benches" / "lib" / "controller.sp").write_text(CLOCK)
    (tmp_path / "benches" / "lib" / "rail.sp").write_text(RAIL)
    (tmp_path / "benches" / "lib" / "drive.sp").write_text(DRIVE)
    monkeypatch.setattr(mc, "ROOT", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("deck, attack, decay", [
    ("Xctl a b ctl_cosim attack=2 decay=0", 200 / 2e6, 5000 / 2e6),
    ("Xctl a b ctl_cosim attack=0 decay=2", 0.0, 20000 / 2e6),
    ("Xctl a b ctl_cosim attack=1 decay=3", 50 / 2e6, 40000 / 2e6)])
def test_controller_times(root, deck, attack, decay):
    ta, td, ca, cd = mc.controller_times(deck)
    assert (ta, td) == (pytest.approx(attack), pytest.approx(decay))


def test_controller_times_no_code(root, capsys):
    stops(capsys, "decay code in the deck not found", mc.controller_times, "Xctl attack=1")


def test_controller_times_no_table(root, capsys):
    (root / "rtl" / "controller.sv").write_text(RTL.replace("default: decay_n", "// decay_n"))
    stops(capsys, "decay_n for code 3 not found", mc.controller_times, "attack=1 decay=3")


def test_rail_source(root):
    r = mc.rail_source()
    assert r == pytest.approx({"t_delay": 5e-6, "t_rise": 20e-6, "t_fall": 50e-6, "r_rail": 0.1,
                               "c_rail": 10e-6, "r_esr": 10e-3})


def test_rail_source_unequal_delays(root, capsys):
    (root / "benches" / "lib" / "rail.sp").write_text(RAIL.replace("fall_delay=5u", "fall_delay=7u"))
    stops(capsys, "delays differ", mc.rail_source)


def test_tone_80(root):
    upin, f = mc.tone_80("Xdrv inp inn drive upk=0.28284 f=1k vpin={vcm*62.5/82.5}\n")
    fc = 1 / (2 * math.pi * 20e3 * 0.5e-6)
    assert f == 1000.0
    assert upin == pytest.approx(0.28284 / math.sqrt(1 + (fc / 1000) ** 2), rel=1e-9)


def test_tone_80_network_changed(root, capsys):
    (root / "benches" / "lib" / "drive.sp").write_text(DRIVE.replace("20e3", "10e3"))
    stops(capsys, "no longer 20 kohm", mc.tone_80, "Xdrv inp inn drive upk=0.28284 f=1k\n")
