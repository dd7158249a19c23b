"""THD of the power amplifier's output from pa_thd.sp: harmonics 2..10 of 1 kHz over the last
two whole cycles (rectangular window: the record holds an integer number of periods)."""
import os
import sys
import numpy as np

F0 = 1e3
NCYC = 2

d = np.loadtxt(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pa_thd_out.txt"))
t, v = d[:, 0], d[:, 1]
dt = np.median(np.diff(t))
n = int(round(NCYC / F0 / dt))
if n < 1000 or len(v) < n:
    print("pa_thd.py: record too short", file=sys.stderr)
    sys.exit(1)
seg = v[-n:]
spec = np.fft.rfft(seg) / n * 2
h = np.abs(spec[[NCYC * k for k in range(1, 11)]])
thd = np.sqrt(np.sum(h[1:] ** 2)) / h[0] * 100
print(f"vout_peak_v = {h[0]:.6g}")
print(f"thd_pct = {thd:.6g}")
for k in range(2, 6):
    print(f"h{k}_db = {20 * np.log10(h[k - 1] / h[0]):.4g}")
