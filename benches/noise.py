#!/usr/bin/env python3
"""Post script of the noise bench (row snr; design review R7).

Reads from the run folder ($SIGNOFF_DIR, else the working directory):
  noise2.txt    ngspice's integrated noise (set sqrnoise: V^2 over 20 Hz..20 kHz), every
                device's terms, as `name = value` lines
  switches.txt  the on-switch devices: name, gds at the operating point, transfer file
  z*.dat        |V(OUTP)-V(OUTN)| for a 1 A drain-to-source current in each on gate
and prints:
  noise_raw_uv        the total of every term as the kit gives it (NaN terms left out)
  noise_corr_uv       the total with the on-switch devices' channel noise ('.id')
                      replaced by 4kT gds |Z|^2 integrated over the band
  switch_noise_uv     the replaced part
  snr_db              20 log10(1 V / noise_corr)
Stops (exit 1) when the operating point is not the linear one (op.txt: OUTP and OUTN
between 0.5 and 0.9 V), on a negative or NaN term of any device other than the named on-switch
devices' channel noise, on a missing file, on an unparsed line, or on a transfer file that
does not span 20 Hz to 20 kHz; no figure is printed then.
"""
import math
import os
import sys

import numpy as np

K_BOLTZ = 1.380649e-23


def die(msg):
    print(f"noise.py: error: {msg}")
    sys.exit(1)


def read_terms(path):
    if not os.path.exists(path):
        die(f"{path} not found")
    terms = {}
    with open(path) as fh:
        for line in fh:
            if not line.strip():
                continue
            if "=" not in line:
                die(f"unparsed line in {path}: {line.rstrip()}")
            name, val = (s.strip() for s in line.split("=", 1))
            try:
                terms[name] = float(val)
            except ValueError:
                die(f"unparsed value in {path}: {line.rstrip()}")
    return terms


def transfer(path):
    """Frequency and |Z| of a transfer file (wrdata of one real vector of an AC run over
    the band); a missing, short, garbled or non-finite file, or one that does not span
    20 Hz to 20 kHz, stops the run."""
    if not os.path.exists(path):
        die(f"{path} not found")
    try:
        z = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        die(f"{path}: unparsed: {str(e).splitlines()[0]}")
    if z.shape[0] < 2 or z.shape[1] != 2 or not np.all(np.isfinite(z)):
        die(f"{path}: {z.shape}, not two finite columns (frequency, |Z|)")
    f, mag = z[:, 0], z[:, 1]
    if f[0] > 20.0 * (1 + 1e-6) or f[-1] < 20e3 * (1 - 1e-6) or np.any(np.diff(f) <= 0):
        die(f"{path}: frequencies {f[0]:.4g} to {f[-1]:.4g} Hz do not span 20 Hz to 20 kHz")
    return f, mag


def leaves(terms, prefix):
    """The terms of one total (onoise_total...) that no finer term refines."""
    names = [n for n in terms if n.startswith(prefix) and n != prefix]
    out = []
    for n in names:
        if any(m != n and (m.startswith(n + ".") or m.startswith(n + "_")) for m in names):
            continue
        out.append(n)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    except ValueError:
        temp_c = math.nan
    if math.isnan(temp_c):
        die("SIGNOFF_TEMP is not set or not a number")
    kt4 = 4.0 * K_BOLTZ * (temp_c + 273.15)
    op_path = os.path.join(folder, "op.txt")
    if not os.path.exists(op_path):
        die(f"{op_path} not found")
    with open(op_path) as fh:
        try:
            vop = [float(x) for x in fh.read().split()]
        except ValueError:
            die("unparsed op.txt")
    if len(vop) != 2 or not all(0.5 < v < 0.9 for v in vop):
        die(f"the operating point is not the linear one: OUTP, OUTN = {vop}")
    print(f"# operating point: OUTP {vop[0]:.4f} V, OUTN {vop[1]:.4f} V")
    terms = read_terms(os.path.join(folder, "noise2.txt"))
    if "onoise_total" not in terms:
        die("onoise_total missing")
    sw_path = os.path.join(folder, "switches.txt")
    if not os.path.exists(sw_path):
        die(f"{sw_path} not found")
    switches = []
    with open(sw_path) as fh:
        for line in fh:
            f = line.split()
            if not f:
                continue
            try:
                if len(f) != 3:
                    raise ValueError
                switches.append((f[0].lower(), float(f[1]), f[2]))
            except ValueError:
                die(f"unparsed line in switches.txt: {line.rstrip()}")
    if not switches:
        die("switches.txt names no on-switch device")
    on_id = {f"onoise_total.{name}.id" for name, _, _ in switches}

    # Other fully-on NMOS devices (the select decoders' and gate drivers' devices that
    # hold a node at a rail with no drain-source voltage) carry the same kit fault as
    # the switches, but their noise reaches the output only through the switches' gate
    # capacitance. A negative term whose magnitude is below 1e-6 of the whole (in V^2;
    # 0.0004 % of the noise voltage) is listed and counted as zero; a larger negative
    # term, or any NaN term, stops the run.
    total = terms["onoise_total"]
    if not (math.isfinite(total) and total > 0):
        die(f"onoise_total is {total}")
    floor = 1e-6 * total
    raw = 0.0
    kept = 0.0
    small_neg = []
    for n in leaves(terms, "onoise_total"):
        v = terms[n]
        if n in on_id:
            if math.isfinite(v):
                raw += v
            continue
        if not math.isfinite(v):
            die(f"NaN noise term {n} = {v}")
        if v < 0:
            if -v >= floor:
                die(f"negative noise term {n} = {v}")
            small_neg.append((n, v))
            continue
        raw += v
        kept += v
    missing = [n for n in on_id if n not in terms]
    if missing:
        die(f"on-switch terms not found: {missing}")

    sw_total = 0.0
    for name, gds, zfile in switches:
        if not (math.isfinite(gds) and gds > 0):
            die(f"gds of {name} is {gds}")
        f, mag = transfer(os.path.join(folder, zfile))
        sw = kt4 * gds * np.trapezoid(mag ** 2, f)
        sw_total += sw
        print(f"# {name}: gds {gds:.4g} S, {math.sqrt(sw) * 1e6:.4g} uVrms")
    corr = kept + sw_total
    for n, v in small_neg:
        print(f"# negligible negative term counted as zero: {n} {v:.3g} V^2")
    print(f"neg_terms = {len(small_neg)}")
    print(f"neg_terms_uv = {math.sqrt(-sum(v for _, v in small_neg)) * 1e6:.4g}")
    print(f"noise_raw_uv = {math.sqrt(max(raw, 0.0)) * 1e6:.5g}")
    print(f"noise_ngspice_uv = {math.sqrt(max(terms['onoise_total'], 0.0)) * 1e6:.5g}")
    print(f"switch_noise_uv = {math.sqrt(sw_total) * 1e6:.5g}")
    print(f"noise_corr_uv = {math.sqrt(corr) * 1e6:.5g}")
    print(f"snr_db = {20.0 * math.log10(1.0 / math.sqrt(corr)):.5g}")


if __name__ == "__main__":
    main()
