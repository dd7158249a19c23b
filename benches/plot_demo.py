#!/usr/bin/env python3
"""Plot of the main job (`make demo`): the output waveforms of the channel at 10 mW
(low rail, linear) and at 80 mW (expanded at the peaks, high rail), at tt.

Usage: plot_demo.py THD10_TONE_DAT THD80_TONE_DAT OUT.png
Reads the tone.dat files that benches/thd10.sp and benches/thd80.sp wrote in their
run folders, and writes a small PNG of OUTP, OUTN, V(OUTP)-V(OUTN) and VSUP.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    with open(path) as fh:
        head = [h.lower() for h in fh.readline().split()]
    d = np.loadtxt(path, skiprows=1)
    return {h: d[:, i] for i, h in enumerate(head)}


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    out = sys.argv[3]
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for ax, path, title in zip(axes, sys.argv[1:3], ("10 mW, low rail", "80 mW, expanded, high rail")):
        c = load(path)
        t = (c["time"] - c["time"][0]) * 1e3
        keep = t <= 2.0
        ax.plot(t[keep], c["outp"][keep], label="OUTP")
        ax.plot(t[keep], c["outn"][keep], label="OUTN")
        ax.plot(t[keep], (c["outp"] - c["outn"])[keep], label="OUTP-OUTN", lw=0.8)
        ax.plot(t[keep], c["vsup"][keep], "k--", label="VSUP", lw=0.8)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("time (ms)")
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    print(f"plot_demo: wrote {out}")


if __name__ == "__main__":
    main()
