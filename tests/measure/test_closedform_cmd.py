"""The measurement parts of benches/closedform_cmd.py, imported: the closed forms, the same
arithmetic on a record's samples, and a case's efficiency from its run's log."""
import math

import numpy as np
import pytest
from scipy.integrate import quad

from conftest import fails, load_module, ok, run, stops

cf = load_module("benches/closedform_cmd.py", "closedform_cmd")


def integrated(sigma, vlow, vhigh, limit):
    """The efficiency by numerical integration over the Gaussian (outside the module)."""
    pdf = lambda x: math.exp(-x * x / (2 * sigma * sigma)) / (sigma * math.sqrt(2 * math.pi))
    pout = 2 * quad(lambda x: x * x * pdf(x), 0, 12 * sigma)[0]
    pin = 2 * (quad(lambda x: vlow * x * pdf(x), 0, limit)[0]
               + quad(lambda x: vhigh * x * pdf(x), limit, 12 * sigma)[0])
    return pout / pin


def test_class_b_closed_form():
    sigma = 3.3 / 10 ** (15 / 20)
    assert cf.closed_form(sigma, 3.3, 3.3, 3.3) == pytest.approx(
        sigma / (math.sqrt(2 / math.pi) * 3.3), rel=1e-12)
    assert cf.closed_form(sigma, 3.3, 3.3, 3.3) == pytest.approx(0.22287, rel=1e-4)


@pytest.mark.parametrize("vlow, limit", [(1.4, 1.4), (1.4, 0.7), (3.3, 3.3), (1.0, 2.0)])
def test_closed_form_integrated(vlow, limit):
    sigma = 3.3 / 10 ** (15 / 20)
    assert cf.closed_form(sigma, vlow, 3.3, limit) == pytest.approx(
        integrated(sigma, vlow, 3.3, limit), rel=1e-6)


def test_samples_known():
    # x = 2 (INP - INN) = 1, -2, 3; the last line only ends the last hold
    data = np.array([[0, 0.25, -0.25], [1, -0.5, 0.5], [2, 0.75, -0.75], [3, 9.0, -9.0]])
    # rails 1, 1, 4: mean x^2 14/3, mean rail |x| 15/3
    assert cf.samples_pct(data, 1.0, 4.0, 2.5) == pytest.approx(14 / 15 * 100, rel=1e-12)


def test_samples_match_closed_form():
    rng = np.random.default_rng(1)
    sigma = 3.3 / 10 ** (15 / 20)
    x = rng.normal(0.0, sigma, 400000)
    data = np.column_stack([np.arange(len(x) + 1), np.append(x / 4, 0), np.append(-x / 4, 0)])
    for vl, lim in ((3.3, 3.3), (1.4, 1.4)):
        assert cf.samples_pct(data, vl, 3.3, lim) == pytest.approx(
            cf.closed_form(sigma, vl, 3.3, lim) * 100, rel=3e-3)


def test_closed_params():
    p = cf.closed_params(1.4, 3.3)
    assert p["vlin_p"] == p["vlin_n"] == pytest.approx(0.7)
    assert p["vth_p"] == p["vth_n"] == pytest.approx(0.35)
    assert (p["glin_p"], p["gexp_p"]) == (2.0, 4.0)
    assert all(p[k] == 0.0 for k in ("headroom_hi", "headroom_lo", "iq_vdd_lo", "iq_vsup_hi",
                                      "hyst_p", "t_attack", "t_delay"))


LOG = """\
e_out = 0.123
e_vdd = 0.2
e_vsup = 0.3
e_dvdd = 0.01
vs_max = 3.3
vs_min = 1.4
npts = 200001
"""


def test_case_efficiency():
    eff, got = cf.case_efficiency(LOG, "class_g", 200000)
    assert eff == pytest.approx(0.123 / 0.51 * 100, rel=1e-12)
    assert got["vs_min"] == 1.4


@pytest.mark.parametrize("text, message", [
    (LOG.replace("e_out = 0.123", "e_out = -0.123"), "non-positive energy"),
    (LOG.replace("e_vdd = 0.2", "e_vdd = -0.6"), "non-positive energy"),
    (LOG.replace("npts = 200001", "npts = 1000"), "1000 time points for 200000 samples"),
    (LOG.replace("e_dvdd = 0.01\n", ""), "e_dvdd printed 0 times"),
    (LOG.replace("0.3", "inf"), "e_vsup is not finite"),
])
def test_case_efficiency_bad(capsys, text, message):
    stops(capsys, message, cf.case_efficiency, text, "class_g", 200000)


# ---- the record: tests/cases/gauss_audio.py, as the bench runs it -----------------------

def test_gauss_audio(tmp_path):
    out = tmp_path / "gauss_audio.txt"
    f = ok(run("tests/cases/gauss_audio.py", ["--seed", "1", "--samples", "20000", "--fs",
                                               "48000", "--full-scale", "1.65", "--crest-db",
                                               "15", "--out", str(out)]))
    data = np.loadtxt(out)
    assert data.shape == (20001, 3)
    assert np.array_equal(data[:, 1], -data[:, 2])
    assert data[1, 0] == pytest.approx(1 / 48000)
    x = data[:-1, 1] - data[:-1, 2]
    rms = 1.65 / 10 ** (15 / 20)
    # 20000 samples: the rms within 2 %, as the record's own figure says
    assert np.sqrt(np.mean(x * x)) == pytest.approx(rms, rel=0.02)
    assert f["record_rms_v"] == pytest.approx(np.sqrt(np.mean(x * x)), rel=1e-5)
    assert f["record_crest_db"] == pytest.approx(20 * np.log10(1.65 / f["record_rms_v"]), abs=1e-3)


def test_gauss_audio_bad_argument(tmp_path):
    fails(run("tests/cases/gauss_audio.py", ["--seed", "1", "--samples", "1", "--fs", "48000",
                                             "--full-scale", "1.65", "--crest-db", "15", "--out",
                                             str(tmp_path / "g.txt")]), "samples >= 2")
