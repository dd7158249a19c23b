"""Gain margin of the unloaded loop from pa_lg.sp: the largest |T| (dB) where the phase of T
passes -180 deg (mod 360) below 100 MHz, for each rail, and where the shelf above 4 MHz peaks."""
import os
import numpy as np

folder = os.environ.get("SIGNOFF_DIR", ".")
for r in (1, 2):
    d = np.loadtxt(os.path.join(folder, f"pa_lg_{r}.txt"))
    f, g = d[:, 0], d[:, 1]
    ph = np.degrees(np.unwrap(np.radians(d[:, 3])))
    worst, fw = -200.0, 0.0
    for i in range(len(f) - 1):
        if f[i] > 100e6:
            break
        for k in range(-3, 2):
            a = -180 + 360 * k
            if (ph[i] - a) * (ph[i + 1] - a) <= 0 and g[i] > worst:
                worst, fw = g[i], f[i]
    m = (f > 4e6) & (f < 100e6)
    k = np.argmax(g[m])
    print(f"r{r}_gm_db = {-worst:.4g}")
    print(f"r{r}_gm_mhz = {fw / 1e6:.4g}")
    print(f"r{r}_shelf_db = {g[m][k]:.4g}")
    print(f"r{r}_shelf_mhz = {f[m][k] / 1e6:.4g}")
