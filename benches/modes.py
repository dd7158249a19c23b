#!/usr/bin/env python3
"""Post script of the modes bench (design review R1).

Reads modes.dat from the run folder ($SIGNOFF_DIR, else the working directory):
time, outp, outn, inp, inn. Fits each output against u = (inp - inn)/2 over the last
whole 1 kHz cycle of each mode (linear, expand+, expand-) and prints:
  outp_dc_lin_v, outn_dc_lin_v   levels at u = 0 in linear mode (design 0.7 V)
  outp_dc_exp_v, outn_clamp_v    expand+: the expanded half's level at u = 0 and the
                                 clamped half (design 0.2 V each)
  outn_dc_exp_v, outp_clamp_v    expand-, mirrored
  gain_lin_p, gain_lin_n         d OUT / d u in linear mode (design +2, -2)
  gain_ratio_p, gain_ratio_n     expanded-to-linear gain of each amplifier (design 2.000)
A missing file or column, or too few points, is an error (exit 1).
"""
import numpy as np

from wrdata import die as _die, load


def die(msg):
    _die("modes.py", msg)


def main():
    c = load("modes.py", "modes.dat", ("time", "outp", "outn", "inp", "inn"))
    t = c["time"]
    u = (c["inp"] - c["inn"]) / 2.0
    fits = {}
    for name, t_end in (("lin", 1.5e-3), ("expp", 3.0e-3), ("expn", 4.5e-3)):
        sel = (t > t_end - 1.0e-3 - 1e-9) & (t <= t_end - 1e-9)
        if np.count_nonzero(sel) < 1000:
            die(f"too few points in mode {name}")
        if np.ptp(u[sel]) < 0.02:
            die(f"no tone in mode {name}")
        fits[name] = (np.polyfit(u[sel], c["outp"][sel], 1), np.polyfit(u[sel], c["outn"][sel], 1),
                      np.mean(c["outp"][sel]), np.mean(c["outn"][sel]))
    (gp_l, ap_l), (gn_l, an_l), _, _ = fits["lin"]
    (gp_e, ap_e), _, _, on_cl = fits["expp"]
    _, (gn_e, an_e), op_cl, _ = fits["expn"]
    print(f"outp_dc_lin_v = {ap_l:.5g}")
    print(f"outn_dc_lin_v = {an_l:.5g}")
    print(f"outp_dc_exp_v = {ap_e:.5g}")
    print(f"outn_clamp_v = {on_cl:.5g}")
    print(f"outn_dc_exp_v = {an_e:.5g}")
    print(f"outp_clamp_v = {op_cl:.5g}")
    print(f"gain_lin_p = {gp_l:.5g}")
    print(f"gain_lin_n = {gn_l:.5g}")
    print(f"gain_ratio_p = {gp_e / gp_l:.5g}")
    print(f"gain_ratio_n = {gn_e / gn_l:.5g}")


if __name__ == "__main__":
    main()
