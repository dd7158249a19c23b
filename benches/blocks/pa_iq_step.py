"""Figures of pa_iq_step.sp: steps of the quiescent-current loop and of its reference loop,
and VSUP edges at idle."""
import os
import sys

import numpy as np

D = os.environ.get("SIGNOFF_DIR", ".")
COLS = ["time",
        "@m.xa.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]",
        "@m.xa.x2.xmpq.msky130_fd_pr__pfet_g5v0d10v5[id]",
        "@m.xa.x2.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]",
        "@m.xa.x2.xmsp2.msky130_fd_pr__nfet_g5v0d10v5[id]",
        "@m.xa.x2.xmncd.msky130_fd_pr__nfet_g5v0d10v5[id]",
        "@m.xa.x2.xmct.msky130_fd_pr__pfet_g5v0d10v5[id]",
        "v(xa.x2.qe)",
        "v(vsup)"]
KEYS = ["t", "iq", "iref", "in", "ip", "ic", "tail", "qe", "vsup"]
# the deck's sources
IQE = 0.3e-6
QE_UP, QE_DN, QE_END = 20e-6, 170e-6, 320e-6
REF_DN, REF_UP, REF_END = 0.2e-6, 1.2e-6, 2.2e-6
RAIL_UP, RAIL_TOP, RAIL_DN, RAIL_LOW, RAIL_END = 20e-6, 40e-6, 140e-6, 190e-6, 290e-6
BAND = 0.02
# settled values are means over this long before the next edge
HOLD_QE, HOLD_REF = 5e-6, 0.1e-6


class Bad(Exception):
    pass


def load(k, t_end):
    path = os.path.join(D, f"pa_iq_step_{k}.txt")
    try:
        with open(path) as fh:
            head = fh.readline().split()
            rows = [line.split() for line in fh if line.strip()]
    except OSError as e:
        raise Bad(f"{path}: {e}")
    if [h.lower() for h in head] != COLS:
        raise Bad(f"{path}: columns {head}")
    if len(rows) < 100 or any(len(r) != len(COLS) for r in rows):
        raise Bad(f"{path}: short or ragged record")
    try:
        d = np.array(rows, dtype=float)
    except ValueError as e:
        raise Bad(f"{path}: {e}")
    if not np.all(np.isfinite(d)):
        raise Bad(f"{path}: non-finite value")
    t = d[:, 0]
    if t[0] != 0.0 or np.any(np.diff(t) < 0) or abs(t[-1] - t_end) > 1e-6 * t_end:
        raise Bad(f"{path}: time runs {t[0]:g} to {t[-1]:g} s, not 0 to {t_end:g} s")
    r = {n: d[:, i] for i, n in enumerate(KEYS)}
    for n in ("iq", "iref", "in", "ip", "ic", "tail"):
        r[n] = np.abs(r[n])
    return r


def mean(t, x, a, b):
    m = (t >= a) & (t < b)
    if np.count_nonzero(m) < 3:
        raise Bad(f"fewer than 3 points from {a:g} to {b:g} s")
    return float(np.mean(x[m])), float(np.ptp(x[m]))


def step(t, x, tr, t0, t1, hold, what):
    """A step at t0 from rest since tr, settled before t1: its size, overshoot (% of the
    step), time to stay within BAND of the step (from t0) and 10-90 time."""
    x0, _ = mean(t, x, t0 - hold, t0)
    _, p0 = mean(t, x, tr, t0)
    x1, p1 = mean(t, x, t1 - hold, t1)
    dx = x1 - x0
    if abs(dx) < 1e-4 * max(abs(x0), abs(x1)):
        raise Bad(f"{what}: no step ({x0:g} to {x1:g})")
    band = BAND * abs(dx)
    if p0 > band or p1 > band:
        raise Bad(f"{what}: not at rest before or after the step ({p0:g}, {p1:g})")
    s = np.sign(dx)
    w = (t >= t0) & (t < t1)
    tw, xw = t[w], x[w]
    out = np.where(np.abs(xw - x1) > band)[0]
    if len(out) == 0 or tw[out[-1]] >= t1 - hold:
        raise Bad(f"{what}: does not settle within {BAND:.0%} of the step")
    settle = tw[out[-1] + 1] - t0
    over = round(max(0.0, float(np.max(s * (xw - x1))) / abs(dx) * 100), 2)
    y = s * (xw - x0) / abs(dx)
    tc = []
    for lev in (0.1, 0.9):
        i = np.where(y >= lev)[0]
        if len(i) == 0 or i[0] == 0:
            raise Bad(f"{what}: no {lev:.0%} crossing")
        j = i[0]
        tc.append(tw[j - 1] + (lev - y[j - 1]) / (y[j] - y[j - 1]) * (tw[j] - tw[j - 1]))
    return dx, over, settle, tc[1] - tc[0]


def edge(t, x, tr, ts, te, tn, hold, what):
    """A rail edge from ts to te after rest since tr, the next at tn: peak and dip of x
    from ts to tn, its settled value before tn, and the time from te to stay within BAND
    of it."""
    x1, p1 = mean(t, x, tn - hold, tn)
    _, p0 = mean(t, x, tr, ts)
    band = BAND * abs(x1)
    if p0 > band or p1 > band:
        raise Bad(f"{what}: not at rest before the edge or the next ({p0:g}, {p1:g})")
    w = (t >= ts) & (t < tn)
    out = np.where(np.abs(x[w] - x1) > band)[0]
    tw = t[w]
    if len(out) and tw[out[-1]] >= tn - hold:
        raise Bad(f"{what}: does not settle within {BAND:.0%}")
    settle = max(0.0, tw[out[-1] + 1] - te) if len(out) else 0.0
    return float(np.max(x[w])), float(np.min(x[w])), x1, settle


def main():
    fig = []
    level = {}
    for rail, kq, kr in (("lo", 1, 2), ("hi", 3, 4)):
        r = load(kq, QE_END)
        rr = load(kr, REF_END)
        for k, x in ((kq, r), (kr, rr)):
            if np.ptp(x["vsup"]) > 1e-3 or abs(x["vsup"][0] - r["vsup"][0]) > 1e-3:
                raise Bad(f"record {k}: VSUP not held at {r['vsup'][0]:g} V")
        level[rail] = r["vsup"][0]
        t = r["t"]
        sense = np.minimum(r["in"], r["ip"])
        iq0, _ = mean(t, r["iq"], QE_UP - HOLD_QE, QE_UP)
        qe0, _ = mean(t, r["qe"], QE_UP - HOLD_QE, QE_UP)
        ic0, _ = mean(t, r["ic"], QE_UP - HOLD_QE, QE_UP)
        tl0, _ = mean(t, r["tail"], QE_UP - HOLD_QE, QE_UP)
        ir0, _ = mean(t, r["iref"], QE_UP - HOLD_QE, QE_UP)
        fig += [(f"{rail}_iq_ua", iq0 * 1e6), (f"{rail}_qe_v", qe0),
                (f"{rail}_ic_pct", ic0 / tl0 * 100), (f"{rail}_ref_ua", ir0 * 1e6)]
        ds, _, _, _ = step(t, sense, 0.0, QE_UP, QE_DN, HOLD_QE, f"{rail} sensed current, QE up")
        for d, tr, t0, t1 in (("up", 0.0, QE_UP, QE_DN), ("dn", QE_DN - HOLD_QE, QE_DN, QE_END)):
            dx, over, settle, rise = step(t, r["iq"], tr, t0, t1, HOLD_QE, f"{rail} QE {d}")
            if d == "up":
                fig += [(f"{rail}_qe_up_diq_ua", dx * 1e6), (f"{rail}_qe_up_held_pct", ds / IQE * 100)]
            fig += [(f"{rail}_qe_{d}_overshoot_pct", over), (f"{rail}_qe_{d}_settle_us", settle * 1e6),
                    (f"{rail}_qe_{d}_t1090_us", rise * 1e6)]
        r = rr
        for d, tr, t0, t1 in (("dn", 0.0, REF_DN, REF_UP), ("up", REF_UP - HOLD_REF, REF_UP, REF_END)):
            dx, over, settle, rise = step(r["t"], r["iref"], tr, t0, t1, HOLD_REF, f"{rail} reference {d}")
            fig += [(f"{rail}_ref_{d}_overshoot_pct", over), (f"{rail}_ref_{d}_settle_ns", settle * 1e9),
                    (f"{rail}_ref_{d}_t1090_ns", rise * 1e9)]
    r = load(5, RAIL_END)
    t = r["t"]
    top, _ = mean(t, r["vsup"], RAIL_TOP, RAIL_DN)
    low, _ = mean(t, r["vsup"], RAIL_LOW, RAIL_END)
    if level["hi"] - level["lo"] < 1.0 or abs(top - level["hi"]) > 1e-3 or abs(low - level["lo"]) > 1e-3:
        raise Bad(f"rails: VSUP {level['lo']:g} V and {level['hi']:g} V, edges {low:g} V to {top:g} V")
    for d, tr, ts, te, tn in (("up", 0.0, RAIL_UP, RAIL_TOP, RAIL_DN),
                              ("dn", RAIL_DN - HOLD_QE, RAIL_DN, RAIL_LOW, RAIL_END)):
        pk, dip, x1, settle = edge(t, r["iq"], tr, ts, te, tn, HOLD_QE, f"rail {d}")
        ext = ("peak", pk) if d == "up" else ("dip", dip)
        fig += [(f"rail_{d}_iq_{ext[0]}_ua", ext[1] * 1e6), (f"rail_{d}_iq_end_ua", x1 * 1e6),
                (f"rail_{d}_settle_us", settle * 1e6)]
    for n, v in fig:
        print(f"{n} = {v:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Bad as e:
        print(f"pa_iq_step.py: {e}", file=sys.stderr)
        sys.exit(1)
