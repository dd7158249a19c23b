"""pre_noise post script: splits the preamp's spot noise (ngspice per-generator output
noise of V1P-V1N at 1 kHz and 100 Hz) into the op-amp's own MOS noise, referred to its
differential input through the noise gain 1 + Rf/(Rin || Rb) = 1 + 20/(20 || 62.5) = 2.32,
and prints that density, its 1/f corner (where flicker power equals white power, flicker
taken as 1/f from the 1 kHz figures) and the total input-referred density."""
import os, re, sys, math

NG = 1.0 + 20.0 / (20.0 * 62.5 / 82.5)


def read(path):
    vals = {}
    for line in open(path):
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return vals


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


d = os.environ.get("SIGNOFF_DIR", ".")
v1k = read(os.path.join(d, "spot_1k.txt"))
v100 = read(os.path.join(d, "spot_100.txt"))
t1, f1, bad = split(v1k)
t100, f100, bad2 = split(v100)
if bad or bad2 or t1 <= 0:
    print("noise_error = 1")
    sys.exit(1)
w1 = t1 - f1
opamp_1k = math.sqrt(t1) / NG
opamp_100 = math.sqrt(t100) / NG
corner = 1e3 * f1 / w1 if w1 > 0 else float("inf")
inoise = v1k.get("inoise_spectrum")
print("opamp_noise_1k_nv = %.3f" % (opamp_1k * 1e9))
print("opamp_noise_100_nv = %.3f" % (opamp_100 * 1e9))
print("opamp_white_nv = %.3f" % (math.sqrt(w1) / NG * 1e9))
print("opamp_flicker_corner_hz = %.1f" % corner)
if inoise is not None:
    print("in_noise_1k_nv = %.3f" % (inoise * 1e9))
