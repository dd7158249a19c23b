"""pre_thd post script: THD of V1P-V1N from the two transient runs of pre_thd.sp
(u = 0.1 V, then the swing amplitude). Resamples the last 4 whole cycles of 1 kHz on a
uniform grid, fits harmonics 1..10 (with a quadratic drift term), prints THD over 2..10, the gain per half
(fundamental of V1P-V1N over that of the source difference) and the output CM. A missing or
garbled file, or a record shorter than 4 cycles, stops the script (exit 1) with no figure."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wrdata import die as _die, load_pairs  # noqa: E402

F0 = 1e3
NCYC = 4
NPTS = 4096


def die(msg):
    _die("pre_thd.py", msg)


def thd(name):
    t, (v1p, v1n, sp, sn) = load_pairs("pre_thd.py", name, 4)
    t0 = t[-1] - NCYC / F0
    # the transient's first saved point may fall a step after its start
    if t[0] - t0 > 5e-3 / F0 or np.count_nonzero(t >= t0) < 4 * 10 * NCYC:
        die(f"{name}: the record holds less than {NCYC} cycles of {F0:g} Hz")
    tu = t0 + np.arange(NPTS) * (NCYC / F0) / NPTS
    vd = np.interp(tu, t, v1p - v1n)
    vs = np.interp(tu, t, sp - sn)
    cm = np.interp(tu, t, 0.5 * (v1p + v1n))
    # least-squares fit of harmonics 1..10 plus a quadratic drift: the 0.5 uF / 20 k input
    # coupling (10 ms) still settles, and a plain FFT would leak that drift into the bins
    x = (tu - tu[0]) / (NCYC / F0)
    cols = [np.ones_like(x), x, x * x]
    for k in range(1, 11):
        w = 2 * np.pi * F0 * k * (tu - tu[0])
        cols += [np.cos(w), np.sin(w)]
    a = np.array(cols).T
    cd = np.linalg.lstsq(a, vd, rcond=None)[0]
    cs = np.linalg.lstsq(a, vs, rcond=None)[0]
    h = np.hypot(cd[3::2], cd[4::2])
    thd_pct = 100 * np.sqrt(np.sum(h[1:] ** 2)) / h[0]
    gain_db = 20 * np.log10(h[0] / np.hypot(cs[3], cs[4]))
    return thd_pct, gain_db, cm.mean(), h[0] / 2, vd.max() / 2, cm.max() - cm.min()


out = []
for tag, name in (("u01", "thd_a.txt"), ("uswing", "thd_b.txt")):
    thd_pct, gain_db, cm, uamp, umax, cmpp = thd(name)
    out += ["thd_%s_pct = %.5f" % (tag, thd_pct),
            "gain_%s_db = %.4f" % (tag, gain_db),
            "vocm_%s_v = %.4f" % (tag, cm),
            "u_%s_v = %.4f" % (tag, uamp),
            "cm_pp_%s_mv = %.3f" % (tag, cmpp * 1e3)]
print("\n".join(out))
