"""benches/noise.py (the noise bench's post script, run by benches/noise_cmd.py) on the files
benches/noise.sp writes: op.txt, noise2.txt (print all of the integrated noise, sqrnoise),
switches.txt (written by the deck's echo lines) and the transfer files z*.dat."""
import math

import numpy as np
import pytest

from conftest import fails, ok, run, write_pairs, write_terms

NOISE = "benches/noise.py"
ENV = {"SIGNOFF_TEMP": "27"}
KT4 = 4 * 1.380649e-23 * (27 + 273.15)
FREQ = 20.0 * 10 ** (np.arange(61) / 20)          # ac dec 20 20 20k
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"
PMOS = "msky130_fd_pr__pfet_g5v0d10v5"
# the on switches: name, gds, transfer file, |Z| (ohm, flat over the band)
SW = [(f"m.xch.xproc.xmuxp.xswl.xmn.{NMOS}", 2.0e-3, "zp.dat", 1.0e4),
      (f"m.xch.xproc.xmuxp.xswl.xmp.{PMOS}", 1.0e-3, "zp.dat", 1.0e4),
      (f"m.xch.xproc.xmuxn.xswl.xmn.{NMOS}", 3.0e-3, "zn.dat", 2.0e4),
      (f"m.xch.xproc.xmux2.xsa.xmp.{PMOS}", 0.5e-3, "zr.dat", 4.0e3)]
Z = {"zp.dat": 1.0e4, "zn.dat": 2.0e4, "zr.dat": 4.0e3}


def terms(extra=None, switch_id=(-2e-12, -3e-12, float("nan"), 1e-13)):
    t = {}
    for (name, _, _, _), vid in zip(SW, switch_id):
        t[f"onoise_total.{name}"] = 0.0
        t[f"onoise_total.{name}.id"] = vid
        t[f"onoise_total.{name}.1overf"] = 1e-13
    amp = f"onoise_total.m.xch.xa.xo.xm1.{PMOS}"
    t[amp] = 0.0
    t[amp + ".id"] = 3e-11
    t[amp + ".1overf"] = 1e-11
    t["onoise_total_rload"] = 0.0
    t["onoise_total_rload_thermal"] = 5e-11
    t["onoise_total_rload_1overf"] = 0.0
    # a decoder's fully-on device: negative, but under 1e-6 of the whole
    dec = f"onoise_total.m.xch.xproc.xmuxp.xmn1a.{NMOS}"
    t[dec] = 0.0
    t[dec + ".id"] = -1e-18
    if extra:
        t.update(extra)
    t["onoise_total"] = sum(v for k, v in t.items() if k != "onoise_total" and math.isfinite(v))
    return t


def write(folder, op="0.7012 0.6987", t=None, switches=None, z=None):
    (folder / "op.txt").write_text(op + "\n")
    write_terms(folder / "noise2.txt", terms() if t is None else t)
    lines = switches if switches is not None else [f"{n} {g:.6e} {f}" for n, g, f, _ in SW]
    (folder / "switches.txt").write_text("\n".join(lines) + "\n")
    for name, mag in (Z if z is None else z).items():
        write_pairs(folder / name, FREQ, np.full(len(FREQ), mag))


def test_known_densities(tmp_path):
    write(tmp_path)
    f = ok(run(NOISE, [], tmp_path, ENV))
    kept = 4 * 1e-13 + 3e-11 + 1e-11 + 5e-11
    sw = sum(KT4 * g * mag ** 2 * (20e3 - 20.0) for _, g, _, mag in SW)
    raw = kept - 2e-12 - 3e-12 + 1e-13
    assert f["switch_noise_uv"] == pytest.approx(math.sqrt(sw) * 1e6, rel=1e-4)
    assert f["noise_corr_uv"] == pytest.approx(math.sqrt(kept + sw) * 1e6, rel=1e-4)
    assert f["noise_raw_uv"] == pytest.approx(math.sqrt(raw) * 1e6, rel=1e-4)
    assert f["noise_ngspice_uv"] == pytest.approx(math.sqrt(terms()["onoise_total"]) * 1e6,
                                                  rel=1e-4)
    assert f["snr_db"] == pytest.approx(-10 * math.log10(kept + sw), abs=1e-3)
    assert f["neg_terms"] == 1
    assert f["neg_terms_uv"] == pytest.approx(1e-3, rel=1e-3)


def test_transfer_integrated_over_frequency(tmp_path):
    # |Z|^2 rising as f: the integral is half of f^2 over the band, not a mean
    write(tmp_path, z={"zp.dat": 0.0, "zn.dat": 0.0, "zr.dat": 0.0})
    write_pairs(tmp_path / "zr.dat", FREQ, 30.0 * np.sqrt(FREQ))
    f = ok(run(NOISE, [], tmp_path, ENV))
    # trapezoids on the 20-a-decade grid overestimate a line by nothing
    want = KT4 * 0.5e-3 * 900.0 * (20e3 ** 2 - 20.0 ** 2) / 2
    assert f["switch_noise_uv"] == pytest.approx(math.sqrt(want) * 1e6, rel=1e-4)


def test_operating_point_not_linear(tmp_path):
    write(tmp_path, op="0.2011 1.1980")
    fails(run(NOISE, [], tmp_path, ENV), "not the linear one")


@pytest.mark.parametrize("op", ["", "0.7", "0.70 x", "0.7 0.7 0.7"])
def test_operating_point_garbled(tmp_path, op):
    write(tmp_path, op=op)
    fails(run(NOISE, [], tmp_path, ENV), "noise.py: error")


def test_large_negative_term(tmp_path):
    write(tmp_path, t=terms({f"onoise_total.m.xch.xa.xo.xm1.{PMOS}.id": -3e-11}))
    fails(run(NOISE, [], tmp_path, ENV), "negative noise term")


def test_nan_term(tmp_path):
    write(tmp_path, t=terms({"onoise_total_rload_thermal": float("nan")}))
    fails(run(NOISE, [], tmp_path, ENV), "NaN noise term")


def test_switch_term_missing(tmp_path):
    t = terms()
    del t[f"onoise_total.{SW[2][0]}.id"]
    write(tmp_path, t=t)
    fails(run(NOISE, [], tmp_path, ENV), "on-switch terms not found")


def test_total_missing(tmp_path):
    t = terms()
    del t["onoise_total"]
    write(tmp_path, t=t)
    fails(run(NOISE, [], tmp_path, ENV), "onoise_total missing")


def test_unparsed_term(tmp_path):
    write(tmp_path)
    with open(tmp_path / "noise2.txt", "a") as fh:
        fh.write("onoise_total_rx = 1.0e-1x\n")
    fails(run(NOISE, [], tmp_path, ENV), "unparsed value")


@pytest.mark.parametrize("name", ["op.txt", "noise2.txt", "switches.txt", "zn.dat"])
def test_missing_file(tmp_path, name):
    write(tmp_path)
    (tmp_path / name).unlink()
    fails(run(NOISE, [], tmp_path, ENV), f"{name} not found")


@pytest.mark.parametrize("lines", [[], ["m.x1 1e-3"], [f"{SW[0][0]} nan? zp.dat"]])
def test_switches_garbled(tmp_path, lines):
    write(tmp_path, switches=lines)
    fails(run(NOISE, [], tmp_path, ENV), "switches.txt")


def test_switch_gds_not_positive(tmp_path):
    write(tmp_path, switches=[f"{n} {-g:.6e} {f}" for n, g, f, _ in SW])
    fails(run(NOISE, [], tmp_path, ENV), "gds of")


def test_transfer_short_band(tmp_path):
    write(tmp_path)
    write_pairs(tmp_path / "zn.dat", FREQ[:41], np.full(41, 2e4))
    fails(run(NOISE, [], tmp_path, ENV), "do not span")


def test_transfer_garbled(tmp_path):
    write(tmp_path)
    (tmp_path / "zp.dat").write_text(" 2.0e+01 1.0e+04\n 2.2e+01\n")
    fails(run(NOISE, [], tmp_path, ENV), "zp.dat")


def test_temperature_unset(tmp_path):
    write(tmp_path)
    fails(run(NOISE, [], tmp_path), "SIGNOFF_TEMP")
