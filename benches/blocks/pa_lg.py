"""Gain margin of the unloaded loop from pa_lg.sp: the largest |T| (dB) where the phase of T
passes -180 deg (mod 360) below 100 MHz, for each rail, and where the shelf above 4 MHz peaks.
A missing or garbled file, no -180 deg crossing below 100 MHz or no point from 4 to 100 MHz
stops the script (exit 1) before any figure is printed."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wrdata import die as _die, load_pairs  # noqa: E402


def die(msg):
    _die("pa_lg.py", msg)


out = []
for r in (1, 2):
    f, (g, ph_raw) = load_pairs("pa_lg.py", f"pa_lg_{r}.txt", 2)
    ph = np.degrees(np.unwrap(np.radians(ph_raw)))
    worst, fw = None, None
    for i in range(len(f) - 1):
        if f[i] > 100e6:
            break
        for k in range(-3, 2):
            a = -180 + 360 * k
            if (ph[i] - a) * (ph[i + 1] - a) <= 0 and (worst is None or g[i] > worst):
                worst, fw = g[i], f[i]
    if worst is None:
        die(f"pa_lg_{r}.txt: the phase never passes -180 deg below 100 MHz")
    m = (f > 4e6) & (f < 100e6)
    if not m.any():
        die(f"pa_lg_{r}.txt: no point from 4 to 100 MHz")
    k = np.argmax(g[m])
    out += [f"r{r}_gm_db = {-worst:.4g}",
            f"r{r}_gm_mhz = {fw / 1e6:.4g}",
            f"r{r}_shelf_db = {g[m][k]:.4g}",
            f"r{r}_shelf_mhz = {f[m][k] / 1e6:.4g}"]
print("\n".join(out))
