"""THD of the power amplifier's output from pa_thd.sp: harmonics 2..10 of 1 kHz over the last
two whole cycles (rectangular window: the record holds an integer number of periods).
A missing, garbled or short record stops the script (exit 1) with no figure."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wrdata import die as _die, load_pairs  # noqa: E402

F0 = 1e3
NCYC = 2


def die(msg):
    _die("pa_thd.py", msg)


t, (v,) = load_pairs("pa_thd.py", "pa_thd_out.txt", 1)
if len(t) < 2:
    die("record too short")
dt = np.median(np.diff(t))
n = int(round(NCYC / F0 / dt))
if n < 1000 or len(v) < n:
    die("record too short")
if np.max(np.abs(np.diff(t[-n:]) - dt)) > 1e-3 * dt:
    die("the time grid of the analysed cycles is not uniform (no linearize?)")
# the n points span whole cycles to 1 % of a step (as benches/thd.py)
if abs((t[-1] - t[-n]) * n / (n - 1) - NCYC / F0) > 0.01 * dt:
    die("the time step does not divide the period")
seg = v[-n:]
spec = np.fft.rfft(seg) / n * 2
h = np.abs(spec[[NCYC * k for k in range(1, 11)]])
thd = np.sqrt(np.sum(h[1:] ** 2)) / h[0] * 100
out = [f"vout_peak_v = {h[0]:.6g}", f"thd_pct = {thd:.6g}"]
for k in range(2, 6):
    out.append(f"h{k}_db = {20 * np.log10(h[k - 1] / h[0]):.4g}")
print("\n".join(out))
