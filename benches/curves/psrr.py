#!/usr/bin/env python3
"""Post script of the supply-rejection bench (benches/curves/psrr.sp, signoff/curves.toml).

Reads from the run folder ($SIGNOFF_DIR, else the working directory):
  op.txt          V(OUTP) and V(OUTN) at the operating point
  psrr_SUP.dat    frequency, real and imaginary V(OUTP) and V(OUTN) for 1 V of ripple on
                  SUP (vdd, vsup) at 217 Hz, 608.5 Hz and 1 kHz
and prints, for SUP in vdd, vsup and F in 217, 1k:
  psrr_SUP_F_db       20 log10(1 V / |V(OUTP)-V(OUTN)|): what the speaker hears
  psrr_SUP_outp_F_db  20 log10(1 V / |V(OUTP)|), and _outn_ likewise: each output alone
  psrr_SUP_cm_F_db    20 log10(1 V / |(V(OUTP)+V(OUTN))/2|): the outputs' common mode
Stops (exit 1) when the operating point is not the linear one (OUTP and OUTN between 0.6
and 0.8 V), when a file or column is missing, or when a file does not hold 217 Hz and 1 kHz;
no figure is printed then.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from wrdata import load  # noqa: E402


def die(msg):
    print(f"psrr.py: error: {msg}")
    sys.exit(1)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    op_path = os.path.join(folder, "op.txt")
    if not os.path.exists(op_path):
        die(f"{op_path} not found")
    with open(op_path) as fh:
        try:
            vop = [float(x) for x in fh.read().split()]
        except ValueError:
            die("unparsed op.txt")
    if len(vop) != 2 or not all(0.6 < v < 0.8 for v in vop):
        die(f"the operating point is not the linear one: OUTP, OUTN = {vop}")
    # the figures, printed together once every check has passed: a run that stops prints none
    out = [f"op_outp_v = {vop[0]:.5g}", f"op_outn_v = {vop[1]:.5g}"]
    for sup in ("vdd", "vsup"):
        c = load("psrr.py", f"psrr_{sup}.dat", ("frequency", "op_re", "op_im", "on_re", "on_im"),
                 folder)
        for tag, f in (("217", 217.0), ("1k", 1000.0)):
            hit = np.flatnonzero(np.abs(c["frequency"] - f) < 1e-6)
            if len(hit) != 1:
                die(f"psrr_{sup}.dat: frequencies {list(c['frequency'])} hold no {f:g} Hz")
            i = hit[0]
            vp = c["op_re"][i] + 1j * c["op_im"][i]
            vn = c["on_re"][i] + 1j * c["on_im"][i]
            for name, v in (("", vp - vn), ("outp_", vp), ("outn_", vn), ("cm_", (vp + vn) / 2)):
                mag = abs(v)
                if not math.isfinite(mag) or mag <= 0:
                    die(f"{sup} {tag} {name or 'diff'}: |V| = {mag}")
                out.append(f"psrr_{sup}_{name}{tag}_db = {-20 * np.log10(mag):.4g}")
    print("\n".join(out))


if __name__ == "__main__":
    main()
