"""Figures of pa_step.sp: glitch during the VSUP ramps, clip recovery and overshoot."""
import os
import numpy as np

D = os.environ.get("SIGNOFF_DIR", ".")


def load(k):
    d = np.loadtxt(os.path.join(D, f"pa_step_{k}.txt"))
    # wrdata writes time, value pairs for each vector
    return d[:, 0], d[:, 1], d[:, 3], d[:, 5]


for k in (1, 2):
    t, vo, vs, _ = load(k)
    ref = np.median(vo[(t > 12e-6) & (t < 19e-6)])
    win = t > 15e-6
    glitch = np.max(np.abs(vo[win] - ref)) * 1e3
    final = np.median(vo[t > 100e-6])
    print(f"ramp{k}_vout_v = {ref:.5g}")
    print(f"ramp{k}_glitch_mv = {glitch:.4g}")
    print(f"ramp{k}_final_shift_mv = {(final - ref) * 1e3:.4g}")

for k, name in ((3, "top"), (4, "bot")):
    t, vo, vs, vi = load(k)
    final = np.median(vo[t > 100e-6])
    clipped = np.median(vo[(t > 40e-6) & (t < 49e-6)])
    t_rel = 50.05e-6
    after = t > t_rel
    bad = np.where(after & (np.abs(vo - final) > 0.010))[0]
    rec = (t[bad[-1]] - t_rel) * 1e6 if len(bad) else 0.0
    if name == "top":
        over = (final - np.min(vo[after])) * 1e3
    else:
        over = (np.max(vo[after]) - final) * 1e3
    print(f"clip_{name}_vout_v = {clipped:.4g}")
    print(f"recover_{name}_us = {rec:.4g}")
    print(f"overshoot_{name}_mv = {max(over, 0.0):.4g}")
