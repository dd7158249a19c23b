#!/usr/bin/env python3
"""Post script of the THD benches (thd10, thd80, thd300, eff12, the main job).

Reads tone.dat, written by the deck with `wrdata` on a linearized time grid, from the
run folder ($SIGNOFF_DIR, else the working directory) and prints figures as
`name = number`:

  thd_pct       THD of V(OUTP)-V(OUTN), harmonics 2 to 10, over the last whole cycles
  vpk_v         peak differential output (fundamental)
  pout_mw       output power into the 8 ohm load (fundamental and harmonics)
  headroom_v    least distance of OUTP or OUTN from GND or VSUP in the window
  out_dc_*_v    output levels of each mode, from a fit of each output against u
  gain_ratio_*  expanded-to-linear gain of each amplifier (design 2.000, R1)
  efficiency_pct  output power over the power drawn from VDD, VSUP and DVDD, if the
                deck wrote the supply currents

Columns the deck must write (wr_vecnames, wr_singlescale): time, outp, outn, inp, inn,
vsup; optional selp_exp, seln_exp, ivdd, ivsup, idvdd, vddv, dvddv.
Any missing column or non-finite value is an error (exit 1): no figure is guessed.
"""
import argparse

import numpy as np

from wrdata import die as _die, load


def die(msg):
    _die("thd.py", msg)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--f", type=float, default=1000.0, help="tone frequency, Hz")
    ap.add_argument("--cycles", type=int, default=4, help="whole cycles analysed, at the end")
    ap.add_argument("--file", default="tone.dat")
    ap.add_argument("--rload", type=float, default=8.0)
    ap.add_argument("--modes", action="store_true", help="fit each mode (expanded benches)")
    a = ap.parse_args()

    c = load("thd.py", a.file, ("time", "outp", "outn", "inp", "inn", "vsup"))
    t = c["time"]
    dt = np.median(np.diff(t))
    period = 1.0 / a.f
    n_per = int(round(period / dt))
    if abs(n_per * dt - period) > 1e-3 * dt * n_per:
        die("the time step does not divide the period")
    n = n_per * a.cycles
    if len(t) < n:
        die(f"only {len(t)} points, {n} needed for {a.cycles} cycles")
    sl = slice(len(t) - n, len(t))
    vd = c["outp"][sl] - c["outn"][sl]

    spec = np.fft.rfft(vd) / n * 2.0
    k1 = a.cycles
    fund = abs(spec[k1])
    if fund <= 0:
        die("no fundamental")
    harm = [abs(spec[k1 * h]) for h in range(2, 11) if k1 * h < len(spec)]
    if len(harm) != 9:
        die("the time step is too coarse for the tenth harmonic")
    thd = np.sqrt(np.sum(np.square(harm))) / fund * 100.0
    vac = vd - np.mean(vd)
    pout = np.mean(vac ** 2) / a.rload
    print(f"thd_pct = {thd:.6g}")
    print(f"vpk_v = {fund:.6g}")
    print(f"pout_mw = {pout * 1e3:.6g}")

    vs = c["vsup"][sl]
    op, on = c["outp"][sl], c["outn"][sl]
    head = np.min(np.minimum.reduce([op, on, vs - op, vs - on]))
    print(f"headroom_v = {head:.6g}")

    u = (c["inp"][sl] - c["inn"][sl]) / 2.0
    if a.modes:
        for need in ("selp_exp", "seln_exp"):
            if need not in c:
                die(f"column {need} missing for --modes")
        # a sample belongs to a mode when the select lines are settled there 5 us either side
        guard = max(1, int(round(5e-6 / dt)))
        hp = c["selp_exp"][sl] > 0.5 * np.max(c["selp_exp"])
        hn = c["seln_exp"][sl] > 0.5 * np.max(c["seln_exp"])
        if np.max(c["selp_exp"]) < 0.5 or np.max(c["seln_exp"]) < 0.5:
            die("no expansion in the window of an expanded bench")
        mode = np.where(hp, 1, np.where(hn, -1, 0))
        steady = np.ones_like(mode, dtype=bool)
        change = np.flatnonzero(np.diff(mode) != 0)
        for i in change:
            steady[max(0, i - guard):i + guard + 2] = False
        fits = {}
        for name, m in (("lin", 0), ("expp", 1), ("expn", -1)):
            sel = steady & (mode == m)
            if np.count_nonzero(sel) < 20:
                die(f"too few settled samples in mode {name}")
            fits[name] = (np.polyfit(u[sel], op[sel], 1), np.polyfit(u[sel], on[sel], 1),
                          np.mean(op[sel]), np.mean(on[sel]))
        (bp_l, ap_l), (bn_l, an_l), _, _ = fits["lin"]
        (bp_e, ap_e), _, _, on_clamp = fits["expp"]
        _, (bn_e, an_e), op_clamp, _ = fits["expn"]
        print(f"outp_dc_lin_v = {ap_l:.5g}")
        print(f"outn_dc_lin_v = {an_l:.5g}")
        print(f"outp_dc_exp_v = {ap_e:.5g}")
        print(f"outn_dc_exp_v = {an_e:.5g}")
        print(f"outn_clamp_v = {on_clamp:.5g}")
        print(f"outp_clamp_v = {op_clamp:.5g}")
        print(f"gain_ratio_p = {bp_e / bp_l:.5g}")
        print(f"gain_ratio_n = {bn_e / bn_l:.5g}")
    else:
        bp, ap_ = np.polyfit(u, op, 1)
        bn, an = np.polyfit(u, on, 1)
        print(f"outp_dc_lin_v = {ap_:.5g}")
        print(f"outn_dc_lin_v = {an:.5g}")
        print(f"gain_p = {bp:.5g}")
        print(f"gain_n = {bn:.5g}")

    if "ivdd" in c:
        for need in ("ivsup", "idvdd", "vddv", "dvddv"):
            if need not in c:
                die(f"column {need} missing for the efficiency")
        pin = np.mean(c["vddv"][sl] * c["ivdd"][sl] + vs * c["ivsup"][sl]
                      + c["dvddv"][sl] * c["idvdd"][sl])
        if pin <= 0:
            die("non-positive supply power")
        print(f"pin_mw = {pin * 1e3:.6g}")
        print(f"efficiency_pct = {pout / pin * 100.0:.6g}")


if __name__ == "__main__":
    main()
