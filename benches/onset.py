#!/usr/bin/env python3
"""Post script of the onset benches (design review R5).

Reads burst.dat from the run folder ($SIGNOFF_DIR, else the working directory) and
prints:
  headroom_v   least distance of OUTP or OUTN from GND or VSUP from the first
               expansion to the last (negative: clipped into a rail)
  recovery_us  from the first expansion to the last sample at which V(OUTP)-V(OUTN)
               is more than 0.1 V from its ideal, g 4u(t - d) (u read at the pins),
               where the gain g and the delay d are fitted over the last 40 % of the
               expansions, once the high rail has long arrived: the amplifiers' own lag
               at 20 kHz is not counted as an error, clipping and its recovery are
  late_headroom_v  least headroom over that last 40 %
A missing file or column, a burst that never expands, or no tone at the pins over the
last 40 % is an error (exit 1), and no figure is printed.
"""
import numpy as np

from wrdata import die as _die, load


def die(msg):
    _die("onset.py", msg)


def main():
    c = load("onset.py", "burst.dat",
             ("time", "outp", "outn", "inp", "inn", "vsup", "selp_exp", "seln_exp"))
    t = c["time"]
    exp = (c["selp_exp"] > 0.5 * max(c["selp_exp"].max(), 1e-9)) | \
          (c["seln_exp"] > 0.5 * max(c["seln_exp"].max(), 1e-9))
    if c["selp_exp"].max() < 0.5 or not exp.any():
        die("the burst never expanded")
    i0 = np.flatnonzero(exp)[0]
    last_exp = np.flatnonzero(exp)[-1]
    w = slice(i0, last_exp + 1)
    op, on, vs = c["outp"][w], c["outn"][w], c["vsup"][w]
    head = np.min(np.minimum.reduce([op, on, vs - op, vs - on]))
    u = (c["inp"] - c["inn"]) / 2.0
    vd = c["outp"] - c["outn"]
    late = np.zeros_like(t, dtype=bool)
    late[i0 + int(0.6 * (last_exp - i0)):last_exp + 1] = True
    best = None
    for d in np.arange(0.0, 2.0e-6, 0.01e-6):
        ideal = 4.0 * np.interp(t - d, t, u)
        g = np.dot(vd[late], ideal[late]) / np.dot(ideal[late], ideal[late])
        res = np.sqrt(np.mean((vd[late] - g * ideal[late]) ** 2))
        if best is None or res < best[0]:
            best = (res, d, g)
    _, d, g = best
    if not np.isfinite(g):
        die("no tone at the pins over the last 40 % of the expansions: the gain is not fitted")
    err = np.abs(vd - g * 4.0 * np.interp(t - d, t, u))[w]
    bad = np.flatnonzero(err > 0.1)
    rec = (t[w][bad[-1]] - t[i0]) * 1e6 if bad.size else 0.0
    lop, lon, lvs = c["outp"][late], c["outn"][late], c["vsup"][late]
    late_head = np.min(np.minimum.reduce([lop, lon, lvs - lop, lvs - lon]))
    print(f"headroom_v = {head:.5g}")
    print(f"late_headroom_v = {late_head:.5g}")
    print(f"recovery_us = {rec:.5g}")
    print(f"max_error_v = {err.max():.5g}")
    print(f"fit_delay_us = {d * 1e6:.4g}")
    print(f"fit_gain = {g:.5g}")


if __name__ == "__main__":
    main()
