"""pre_noise post script: splits the preamp's spot noise (ngspice per-generator output
noise of V1P-V1N at 1 kHz and 100 Hz) into the op-amp's own MOS noise, referred to its
differential input through the noise gain 1 + Rf/(Rin || Rb) = 1 + 20/(20 || 62.5) = 2.32,
and prints that density, its 1/f corner (where flicker power equals white power, flicker
taken as 1/f from the 1 kHz figures) and the total input-referred density. A missing file,
an unparsed line, a NaN or negative device total, no device term at either frequency, or
flicker noise that is all of the 1 kHz total stops the script (exit 1) with no figure."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wrdata import die as _die, load_terms  # noqa: E402

NG = 1.0 + 20.0 / (20.0 * 62.5 / 82.5)


def die(msg):
    _die("pre_noise.py", msg)


def split(vals):
    """Sum of squares of the preamp's MOS: total, flicker, the rest (white)."""
    tot = flick = 0.0
    bad = []
    for k, v in vals.items():
        if not k.startswith("onoise.m.xdut."):
            continue
        parts = k.split(".")
        if len(parts) == 5:              # onoise.m.xdut.xNAME.model: the device's total
            if not v >= 0 or math.isnan(v):
                bad.append(k)
            tot += v * v
        elif parts[-1] == "1overf":
            flick += v * v
    return tot, flick, bad


v1k = load_terms("pre_noise.py", "spot_1k.txt")
v100 = load_terms("pre_noise.py", "spot_100.txt")
t1, f1, bad = split(v1k)
t100, f100, bad2 = split(v100)
if bad or bad2:
    die(f"NaN or negative device totals: {' '.join(bad + bad2)}")
for tot, name in ((t1, "spot_1k.txt"), (t100, "spot_100.txt")):
    if not tot > 0:
        die(f"{name}: no noise term of the preamp's devices (onoise.m.xdut.*)")
w1 = t1 - f1
if not w1 > 0:
    die(f"spot_1k.txt: flicker noise {math.sqrt(f1):.4g} V/rtHz is all of the total {math.sqrt(t1):.4g}")
opamp_1k = math.sqrt(t1) / NG
opamp_100 = math.sqrt(t100) / NG
corner = 1e3 * f1 / w1
inoise = v1k.get("inoise_spectrum")
out = ["opamp_noise_1k_nv = %.3f" % (opamp_1k * 1e9),
       "opamp_noise_100_nv = %.3f" % (opamp_100 * 1e9),
       "opamp_white_nv = %.3f" % (math.sqrt(w1) / NG * 1e9),
       "opamp_flicker_corner_hz = %.1f" % corner]
if inoise is not None:
    out.append("in_noise_1k_nv = %.3f" % (inoise * 1e9))
print("\n".join(out))
