#!/usr/bin/env python3
"""Gaussian audio for the closed-form bench (benches/closedform_cmd.py): a test input the
project writes itself, made at run time with a fixed seed (the record is a waveform and is
not committed).

Audio has a Gaussian amplitude density ("A speaker driver for a single phase supply class
G & I", section 2, equation (1)), here white and independent from sample to sample, at
--fs. The crest factor is the full scale over the rms: rms = full_scale / 10^(crest_db/20).
Nothing is clipped: the closed forms integrate the whole Gaussian (a sample beyond the
full scale of 15 dB comes once in about 5e7).

The record is balanced about zero, one line a sample, for ngspice's XSPICE `filesource`
with amplstep = true (each sample held until the next, so the record's amplitude density
is the samples' own), after one comment line that names this script and its arguments:
    time  V(INP)  V(INN)          V(INP) = +x/2, V(INN) = -x/2, x the differential input

    python3 tests/cases/gauss_audio.py --seed 1 --samples 200000 --fs 48000 \\
        --full-scale 1.65 --crest-db 15 --out record.txt

Prints the record's own figures as `name = number` (samples, rms, peak, crest factor).
Exits non-zero on a bad argument.
"""
import argparse
import sys

import numpy as np


def gauss_audio(samples, seed, full_scale, crest_db):
    """The differential input x: `samples` independent Gaussian values of rms
    full_scale / 10^(crest_db / 20), from numpy's PCG64 generator seeded with `seed`."""
    rms = full_scale / 10.0 ** (crest_db / 20.0)
    return np.random.default_rng(seed).standard_normal(samples) * rms


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--samples", type=int, required=True)
    ap.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    ap.add_argument("--full-scale", type=float, required=True,
                    help="peak of the differential input at full scale, V")
    ap.add_argument("--crest-db", type=float, required=True, help="full scale over rms, dB")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if a.samples < 2 or a.fs <= 0 or a.full_scale <= 0 or a.crest_db <= 0:
        print("gauss_audio.py: error: samples >= 2, fs, full scale and crest factor > 0")
        sys.exit(1)
    x = gauss_audio(a.samples, a.seed, a.full_scale, a.crest_db)
    t = np.arange(a.samples + 1) / a.fs
    # one more line at the end holds the last sample to the end of its period
    xs = np.append(x, x[-1])
    head = (f"made by tests/cases/gauss_audio.py: seed {a.seed}, {a.samples} samples at "
            f"{a.fs:g} Hz, full scale {a.full_scale:g} V, crest factor {a.crest_db:g} dB; time V(INP) V(INN)")
    np.savetxt(a.out, np.column_stack([t, xs / 2.0, -xs / 2.0]), fmt="%.10e %.8e %.8e",
               header=head, comments="# ")
    rms = float(np.sqrt(np.mean(x * x)))
    peak = float(np.max(np.abs(x)))
    print(f"record_samples = {a.samples}")
    print(f"record_rms_v = {rms:.6g}")
    print(f"record_peak_v = {peak:.6g}")
    print(f"record_crest_db = {20.0 * np.log10(a.full_scale / rms):.5g}")
    print(f"record_peak_over_rms_db = {20.0 * np.log10(peak / rms):.5g}")


if __name__ == "__main__":
    main()
