#!/usr/bin/env python3
"""Post script of the THD benches (thd10, thd80, thd300, eff12, the main job).

Reads tone.dat, written by the deck with `wrdata` on a linearized time grid, from the
run folder ($SIGNOFF_DIR, else the working directory) and prints figures as
`name = number`:

  thd_pct       THD of V(OUTP)-V(OUTN), harmonics 2 to 10, over the last whole cycles
  vpk_v         peak differential output (fundamental)
  pout_mw       output power into the 8 ohm load (fundamental and harmonics)
  headroom_v    least distance of OUTP or OUTN from GND or VSUP in the window, on the
                linearized grid (a spike shorter than its step is not seen; the mode
                changes' spikes are read from the raw points by mode_departure_mv)
  out_dc_*_v    output levels of each mode, from a fit of each output against u
  gain_ratio_*  expanded-to-linear gain of each amplifier (design 2.000, R1)
  mode_departure_mv  (--modes) largest departure of either output from its steady
                level of the mode it is in, within 20 us of each mode change, from the
                raw time points in raw.dat (F4; design target 20 mV)
  efficiency_pct  output power over the power drawn from VDD, VSUP and DVDD, if the
                deck wrote the supply currents

Columns the deck must write (wr_vecnames, wr_singlescale): time, outp, outn, inp, inn,
vsup, selp_exp, seln_exp, reqhi, vddv, dvddv; optional ivdd, ivsup, idvdd.
Any missing column or non-finite value, a grid that is not uniform or whose step does not
divide the period, is an error (exit 1): no figure is guessed, and none is printed.

The row's rail condition (--rail) is checked before any figure is printed; a broken
condition stops the script (exit 1), so the bench fails rather than being judged:
  low   REQ_HI low and no expansion select high over the whole written record, and
        VSUP within 0.1 V of the low rail ($SIGNOFF_VLOW) over the analysed cycles
  high  REQ_HI high over the whole written record, and VSUP within 0.1 V of VDD over
        the analysed cycles
"""
import os
import argparse

import numpy as np

from wrdata import die as _die, load


def die(msg):
    _die("thd.py", msg)


# the figures, printed together once every check has passed: a run that stops prints none
OUT = []


def emit(line):
    OUT.append(line)


def check_rail(rail, c, sl):
    """Stop (exit 1) when the row's rail condition is broken; print what was held."""
    half = 0.5 * np.min(c["dvddv"][sl])
    vs = c["vsup"][sl]
    if rail == "low":
        vlow = os.environ.get("SIGNOFF_VLOW")
        if vlow is None:
            die("SIGNOFF_VLOW is not set: the low rail's level is unknown")
        vlow = float(vlow)
        if np.max(c["reqhi"]) > half:
            die(f"rail condition broken: REQ_HI rose to {np.max(c['reqhi']):.3g} V on a low-rail row")
        sel = max(np.max(c["selp_exp"]), np.max(c["seln_exp"]))
        if sel > half:
            die(f"rail condition broken: an expansion select rose to {sel:.3g} V on a row without expansion")
        if np.max(np.abs(vs - vlow)) > 0.1:
            die(f"rail condition broken: VSUP left the low rail ({np.min(vs):.4g} to {np.max(vs):.4g} V)")
        emit(f"req_hi_max_v = {np.max(c['reqhi']):.4g}")
    else:
        if np.min(c["reqhi"]) < half:
            die(f"rail condition broken: REQ_HI fell to {np.min(c['reqhi']):.3g} V on a high-rail row")
        vdd = c["vddv"][sl]
        if np.max(vdd - vs) > 0.1:
            die(f"rail condition broken: VSUP fell {np.max(vdd - vs):.3g} V below VDD")
        emit(f"req_hi_min_v = {np.min(c['reqhi']):.4g}")
    emit(f"vsup_min_v = {np.min(vs):.5g}")
    emit(f"vsup_max_v = {np.max(vs):.5g}")


def mode_departure(a, fits, t0, t1):
    """Largest departure of either output from its steady level of the mode it is in,
    through the mode changes (a review of the first cut, F4), from the raw time points
    (raw.dat: the transient's own steps, not the linearized grid, so a spike shorter than
    the grid step is not missed). The steady level of each mode is the fit of that output
    against u over the settled samples of the analysed cycles: linear and expanded halves
    a + b u, a clamped half its mean. Each sample within 20 us of a change of the select
    lines is compared with the level of the mode that the select lines give at that time.
    Prints mode_departure_mv (worst of both outputs) and the worst of each output."""
    r = load("thd.py", a.raw, ("time", "outp", "outn", "inp", "inn", "selp_exp", "seln_exp"))
    keep = (r["time"] >= t0) & (r["time"] <= t1)
    t = r["time"][keep]
    if len(t) < 100:
        die(f"{a.raw}: too few raw points in the analysed cycles")
    u = (r["inp"][keep] - r["inn"][keep]) / 2.0
    half_p = 0.5 * np.max(r["selp_exp"][keep])
    half_n = 0.5 * np.max(r["seln_exp"][keep])
    mode = np.where(r["selp_exp"][keep] > half_p, 1, np.where(r["seln_exp"][keep] > half_n, -1, 0))
    change = np.flatnonzero(np.diff(mode) != 0)
    if len(change) == 0:
        die(f"{a.raw}: no mode change in the analysed cycles")
    near = np.zeros(len(t), dtype=bool)
    for i in change:
        near |= np.abs(t - t[i]) <= 20e-6
    (bp_l, ap_l), (bn_l, an_l), _, _ = fits["lin"]
    (bp_e, ap_e), _, _, on_clamp = fits["expp"]
    _, (bn_e, an_e), op_clamp, _ = fits["expn"]
    level_p = np.where(mode == 0, ap_l + bp_l * u, np.where(mode == 1, ap_e + bp_e * u, op_clamp))
    level_n = np.where(mode == 0, an_l + bn_l * u, np.where(mode == -1, an_e + bn_e * u, on_clamp))
    dp = np.max(np.abs(r["outp"][keep] - level_p)[near]) * 1e3
    dn = np.max(np.abs(r["outn"][keep] - level_n)[near]) * 1e3
    emit(f"mode_changes = {len(change)}")
    emit(f"departure_outp_mv = {dp:.4g}")
    emit(f"departure_outn_mv = {dn:.4g}")
    emit(f"mode_departure_mv = {max(dp, dn):.4g}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--f", type=float, default=1000.0, help="tone frequency, Hz")
    ap.add_argument("--cycles", type=int, default=4, help="whole cycles analysed, at the end")
    ap.add_argument("--file", default="tone.dat")
    ap.add_argument("--rload", type=float, default=8.0)
    ap.add_argument("--modes", action="store_true", help="fit each mode (expanded benches)")
    ap.add_argument("--raw", default="raw.dat",
                    help="the transient's raw points (--modes): time, outp, outn, inp, inn, selp_exp, seln_exp")
    ap.add_argument("--rail", choices=("low", "high"), required=True,
                    help="the row's rail condition: low rail without expansion, or high rail held")
    a = ap.parse_args()

    c = load("thd.py", a.file, ("time", "outp", "outn", "inp", "inn", "vsup", "selp_exp",
                                "seln_exp", "reqhi", "vddv", "dvddv"))
    t = c["time"]
    dt = np.median(np.diff(t))
    period = 1.0 / a.f
    n_per = int(round(period / dt))
    n = n_per * a.cycles
    if n < 2 or len(t) < n:
        die(f"only {len(t)} points, {n} needed for {a.cycles} cycles")
    sl = slice(len(t) - n, len(t))
    if np.max(np.abs(np.diff(t[sl]) - dt)) > 1e-3 * dt:
        die("the time grid of the analysed cycles is not uniform (no linearize?)")
    # the n points span whole cycles to 1 % of a step: a pure tone then reads under 0.001 %
    # THD (tests/measure/test_thd.py)
    if abs((t[-1] - t[-n]) * n / (n - 1) - a.cycles * period) > 0.01 * dt:
        die("the time step does not divide the period")
    check_rail(a.rail, c, sl)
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
    emit(f"thd_pct = {thd:.6g}")
    emit(f"vpk_v = {fund:.6g}")
    emit(f"pout_mw = {pout * 1e3:.6g}")

    vs = c["vsup"][sl]
    op, on = c["outp"][sl], c["outn"][sl]
    head = np.min(np.minimum.reduce([op, on, vs - op, vs - on]))
    emit(f"headroom_v = {head:.6g}")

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
        emit(f"outp_dc_lin_v = {ap_l:.5g}")
        emit(f"outn_dc_lin_v = {an_l:.5g}")
        emit(f"outp_dc_exp_v = {ap_e:.5g}")
        emit(f"outn_dc_exp_v = {an_e:.5g}")
        emit(f"outn_clamp_v = {on_clamp:.5g}")
        emit(f"outp_clamp_v = {op_clamp:.5g}")
        emit(f"gain_ratio_p = {bp_e / bp_l:.5g}")
        emit(f"gain_ratio_n = {bn_e / bn_l:.5g}")
        mode_departure(a, fits, t[sl][0], t[sl][-1])
    else:
        bp, ap_ = np.polyfit(u, op, 1)
        bn, an = np.polyfit(u, on, 1)
        emit(f"outp_dc_lin_v = {ap_:.5g}")
        emit(f"outn_dc_lin_v = {an:.5g}")
        emit(f"gain_p = {bp:.5g}")
        emit(f"gain_n = {bn:.5g}")

    if "ivdd" in c:
        for need in ("ivsup", "idvdd", "vddv", "dvddv"):
            if need not in c:
                die(f"column {need} missing for the efficiency")
        pin = np.mean(c["vddv"][sl] * c["ivdd"][sl] + vs * c["ivsup"][sl]
                      + c["dvddv"][sl] * c["idvdd"][sl])
        if pin <= 0:
            die("non-positive supply power")
        emit(f"pin_mw = {pin * 1e3:.6g}")
        emit(f"efficiency_pct = {pout / pin * 100.0:.6g}")
    print("\n".join(OUT))


if __name__ == "__main__":
    main()
