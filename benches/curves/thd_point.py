#!/usr/bin/env python3
"""Post script of the THD curve benches (signoff/curves.toml): one point of a curve.

Runs benches/thd.py on the run folder with the arguments that the point's parameter
implies, after printing the parameter itself as a figure:

  thd_point.py power      bench thd_pwr, 1 kHz; the level is $SIGNOFF_UPK (peak of u at the
                          source). Below the threshold (upk <= 0.24 V) the row condition of
                          thd10 (--rail low: REQ_HI low, no expansion, VSUP at the low rail);
                          above it (upk >= 0.26 V) the one of thd80 and thd300 (--rail high
                          --modes: the high rail held, every mode fitted). A level within
                          10 mV of the 250 mV threshold has no defined condition and stops
                          the script: choose the points away from it.
  thd_point.py frequency  bench thd_freq, 10 mW, linear mode held; the frequency is
                          $SIGNOFF_F (--f F --rail low).

Prints upk_v and pout_set_mw (power), or f_hz (frequency), then all that thd.py prints.
Exit status: thd.py's, or 1 when the parameter is missing or unusable; when thd.py stops,
only its message is printed, no figure.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
# the threshold of u (specification section 2) and the band around it with no rail condition
U_TH = 0.25
BAND = 0.01


def die(msg):
    print(f"thd_point.py: error: {msg}")
    sys.exit(1)


def param(name):
    raw = os.environ.get(f"SIGNOFF_{name.upper()}")
    if raw is None or raw == "":
        die(f"SIGNOFF_{name.upper()} is not set: run the bench with --at {name}=...")
    try:
        return float(raw)
    except ValueError:
        die(f"SIGNOFF_{name.upper()} = {raw!r} is not a number")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("power", "frequency"):
        die("usage: thd_point.py power|frequency")
    if sys.argv[1] == "power":
        upk = param("upk")
        if not 0 < upk < 1:
            die(f"upk = {upk} V is outside 0 to 1 V")
        figs = [f"upk_v = {upk:.6g}",
                # 4 upk peak across 8 ohm: (4 upk)^2 / 16 W
                f"pout_set_mw = {upk * upk * 1e3:.6g}"]
        if upk <= U_TH - BAND:
            args = ["--f", "1000", "--cycles", "2", "--rail", "low"]
        elif upk >= U_TH + BAND:
            args = ["--f", "1000", "--cycles", "2", "--modes", "--rail", "high"]
        else:
            die(f"upk = {upk} V lies within {BAND * 1e3:.0f} mV of the {U_TH * 1e3:.0f} mV "
                "threshold, where the rail condition is not defined")
    else:
        f = param("f")
        if not 10 <= f <= 50e3:
            die(f"f = {f} Hz is outside 10 Hz to 50 kHz")
        figs = [f"f_hz = {f:.6g}"]
        args = ["--f", repr(f), "--cycles", "2", "--rail", "low"]
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thd.py")] + args,
                          capture_output=True, text=True)
    if post.returncode == 0:
        print("\n".join(figs))
    sys.stdout.write(post.stdout)
    sys.stderr.write(post.stderr)
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
