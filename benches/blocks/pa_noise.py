"""Post script of pa_noise.sp: integrated output noise of one power amplifier (20 Hz..20 kHz).

Reads noise2.txt (ngspice's integrated terms, V^2, `name = value`) and pa_noise_spec.txt
(the output noise density, V^2/Hz with sqrnoise). Prints the total, the parts of pa_ota (xa.x2),
pa_fb (xa.x1) and the source resistor RS, pa_ota's input-referred density at 100 Hz, 1 kHz and
10 kHz and its band average (output density of pa_ota alone is not in the spectrum file, so the
average is taken from the integrated pa_ota part over the band, noise gain 5), and the ten
largest devices (all of a device's terms summed). Stops on a NaN term or a negative one larger
than 1e-9 of the total."""
import math
import os
import sys
from collections import defaultdict

import numpy as np

NG = 5.0
BAND = 20e3 - 20.0
folder = os.environ.get("SIGNOFF_DIR", ".")
terms = {}
with open(os.path.join(folder, "noise2.txt")) as fh:
    for line in fh:
        if "=" not in line:
            continue
        n, v = (s.strip() for s in line.split("=", 1))
        try:
            terms[n.lower()] = float(v)
        except ValueError:
            pass
tot = terms.get("onoise_total")
if tot is None or not math.isfinite(tot) or tot <= 0:
    print(f"pa_noise.py: bad onoise_total {tot}", file=sys.stderr)
    sys.exit(1)
dev = defaultdict(float)
# MOS terms read onoise_total.<device>.<kind>, resistor terms onoise_total_<device>_<kind>;
# a leaf is a term that no other term refines, its device the longest term it refines
names = [n for n in terms if n.startswith("onoise_total") and n != "onoise_total"]
nset = set(names)
for n in names:
    if any(m.startswith(n + ".") or m.startswith(n + "_") for m in names if m != n):
        continue
    v = terms[n]
    if not math.isfinite(v) or v < -1e-9 * tot:
        print(f"pa_noise.py: bad term {n} = {v}", file=sys.stderr)
        sys.exit(1)
    parent = n
    for i in range(len(n) - 1, len("onoise_total"), -1):
        if n[i] in "._" and n[:i] in nset:
            parent = n[:i]
            break
    dev[parent[len("onoise_total") + 1:]] += v
ota = sum(v for k, v in dev.items() if "xa.x2." in k)
fb = sum(v for k, v in dev.items() if "xa.x1." in k)
rs = sum(v for k, v in dev.items() if k.startswith("rs"))
print(f"noise_total_uv = {math.sqrt(tot) * 1e6:.4g}")
print(f"noise_ota_uv = {math.sqrt(ota) * 1e6:.4g}")
print(f"noise_fb_uv = {math.sqrt(fb) * 1e6:.4g}")
print(f"noise_rs_uv = {math.sqrt(rs) * 1e6:.4g}")
print(f"ota_in_avg_nv = {math.sqrt(ota / BAND) / NG * 1e9:.4g}")
s = np.loadtxt(os.path.join(folder, "pa_noise_spec.txt"))
f, d = s[:, 0], s[:, 1]
for fx in (100.0, 1e3, 10e3):
    dx = np.interp(fx, f, d)
    print(f"out_nv_{int(fx)} = {math.sqrt(dx) * 1e9:.4g}")
for k, v in sorted(dev.items(), key=lambda kv: -kv[1])[:12]:
    print(f"# {k}: {math.sqrt(v) * 1e6:.3g} uV ({v / tot * 100:.1f} %)")
