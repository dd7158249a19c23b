"""Post script of pa_noise.sp: integrated output noise of one power amplifier (20 Hz..20 kHz).

Reads noise2.txt (ngspice's integrated terms, V^2, `name = value`) and pa_noise_spec.txt
(the output noise density, V^2/Hz with sqrnoise). Prints the total, the parts of pa_ota (xa.x2),
pa_fb (xa.x1) and the source resistor RS, the output density at 100 Hz, 1 kHz and 10 kHz,
pa_ota's input-referred band average (output density of pa_ota alone is not in the spectrum
file, so the average is taken from the integrated pa_ota part over the band, noise gain 5), and
the twelve largest devices (all of a device's terms summed). Stops on a missing file, an
unparsed line, a NaN term or a negative one larger than 1e-9 of the total, or a part with no
term, before any figure is printed."""
import math
import os
import sys
from collections import defaultdict

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wrdata import die as _die, load_pairs, load_terms  # noqa: E402

NG = 5.0
BAND = 20e3 - 20.0


def die(msg):
    _die("pa_noise.py", msg)


terms = load_terms("pa_noise.py", "noise2.txt")
tot = terms.get("onoise_total")
if tot is None or not math.isfinite(tot) or tot <= 0:
    die(f"bad onoise_total {tot}")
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
        die(f"bad term {n} = {v}")
    parent = n
    for i in range(len(n) - 1, len("onoise_total"), -1):
        if n[i] in "._" and n[:i] in nset:
            parent = n[:i]
            break
    dev[parent[len("onoise_total") + 1:]] += v
ota = sum(v for k, v in dev.items() if "xa.x2." in k)
fb = sum(v for k, v in dev.items() if "xa.x1." in k)
rs = sum(v for k, v in dev.items() if k.startswith("rs"))
for part, v in (("pa_ota (xa.x2)", ota), ("pa_fb (xa.x1)", fb), ("RS", rs)):
    if not v > 0:
        die(f"no positive noise term of {part}")
f, (d,) = load_pairs("pa_noise.py", "pa_noise_spec.txt", 1)
if f[0] > 100.0 or f[-1] < 10e3 or np.any(np.diff(f) <= 0) or np.any(d < 0):
    die(f"pa_noise_spec.txt: not a density from 100 Hz to 10 kHz ({f[0]:.4g} to {f[-1]:.4g} Hz)")
out = [f"noise_total_uv = {math.sqrt(tot) * 1e6:.4g}",
       f"noise_ota_uv = {math.sqrt(ota) * 1e6:.4g}",
       f"noise_fb_uv = {math.sqrt(fb) * 1e6:.4g}",
       f"noise_rs_uv = {math.sqrt(rs) * 1e6:.4g}",
       f"ota_in_avg_nv = {math.sqrt(ota / BAND) / NG * 1e9:.4g}"]
for fx in (100.0, 1e3, 10e3):
    dx = np.interp(fx, f, d)
    out.append(f"out_nv_{int(fx)} = {math.sqrt(dx) * 1e9:.4g}")
for k, v in sorted(dev.items(), key=lambda kv: -kv[1])[:12]:
    out.append(f"# {k}: {math.sqrt(v) * 1e6:.3g} uV ({v / tot * 100:.1f} %)")
print("\n".join(out))
