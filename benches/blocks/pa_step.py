"""Figures of pa_step.sp: glitch during the VSUP ramps, clip recovery and overshoot.
A missing or garbled file, or a window with no point, stops the script (exit 1) before any
figure is printed."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wrdata import die as _die, load_pairs  # noqa: E402


def die(msg):
    _die("pa_step.py", msg)


def load(k):
    # wrdata writes time, value pairs for each vector: v(out), v(vsup), v(vin)
    t, (vo, vs, vi) = load_pairs("pa_step.py", f"pa_step_{k}.txt", 3)
    return t, vo, vs, vi


def median(k, v, m, what):
    if not m.any():
        die(f"pa_step_{k}.txt: no point in the window of {what}")
    return float(np.median(v[m]))


runs = {k: load(k) for k in (1, 2, 3, 4)}
out = []
for k in (1, 2):
    t, vo, vs, _ = runs[k]
    ref = median(k, vo, (t > 12e-6) & (t < 19e-6), "the level before the ramp")
    win = t > 15e-6
    glitch = np.max(np.abs(vo[win] - ref)) * 1e3
    final = median(k, vo, t > 100e-6, "the final level")
    out += [f"ramp{k}_vout_v = {ref:.5g}",
            f"ramp{k}_glitch_mv = {glitch:.4g}",
            f"ramp{k}_final_shift_mv = {(final - ref) * 1e3:.4g}"]

for k, name in ((3, "top"), (4, "bot")):
    t, vo, vs, vi = runs[k]
    final = median(k, vo, t > 100e-6, "the final level")
    clipped = median(k, vo, (t > 40e-6) & (t < 49e-6), "the clipped level")
    t_rel = 50.05e-6
    after = t > t_rel
    bad = np.where(after & (np.abs(vo - final) > 0.010))[0]
    rec = (t[bad[-1]] - t_rel) * 1e6 if len(bad) else 0.0
    if name == "top":
        over = (final - np.min(vo[after])) * 1e3
    else:
        over = (np.max(vo[after]) - final) * 1e3
    out += [f"clip_{name}_vout_v = {clipped:.4g}",
            f"recover_{name}_us = {rec:.4g}",
            f"overshoot_{name}_mv = {max(over, 0.0):.4g}"]
print("\n".join(out))
