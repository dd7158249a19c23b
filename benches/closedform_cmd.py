#!/usr/bin/env python3
"""Command bench `closedform` (rows closed_form_class_b and closed_form_class_g): the
Verilog-A model (build/model/rebrail.osdi, `make model`) in its closed-form settings on
Gaussian audio of 15 dB crest factor, made in this run folder by tests/cases/gauss_audio.py
with a fixed seed (the record is not kept in the project).

The closed-form settings (specification section 2, rows closed_form_class_b/_g): zero
headroom (outputs from 0 V to the rail: linear halves at vlow/2 +/- 2u, the expanded half at
4u, the clamped half at 0 V), zero quiescent current, and an instant rail: attack 0, no decay
hold, no rail delay, no edges, no comparator delay or hysteresis, the rail source's
resistance 1 uohm and no capacitor, so the rail follows the signal sample by sample. The
processor switches at the low rail's limit: u = vlow/4, where the linear half reaches vlow.
Gains are the design's (6 dB: 2u a half in linear mode, 4u expanded).

  class_b_pct  rail held at the high rail (the model's low rail set equal to it)
  class_g_pct  rails vlow and vhigh, switching at the low rail's limit
The rails are the corner's (tt: 1.4 V and 3.3 V); the full scale of the record is a
differential output peak equal to the high rail (3.3 V): the differential input's peak is
half of it, and its rms 15 dB below.

The record is held sample to sample (XSPICE filesource, amplstep) and the transient steps
once a sample; efficiency is the energy into 8 ohm over the energy drawn from VDD, VSUP (at
the pin) and DVDD. Also printed: the closed forms themselves (docs/model.md, section 4) and
the same arithmetic on the record's samples, so the model's figure can be told apart from
the record's sampling.

    python3 benches/closedform_cmd.py [--seed 1] [--samples 200000]

Stops (exit 1) on a failed simulation, a missing file or figure, or a non-finite value.
"""
import argparse
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_cmd as mc  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROG = "closedform_cmd.py"
OSDI = os.path.join(ROOT, "build", "model", "rebrail.osdi")
VA = os.path.join(ROOT, "model", "rebrail.va")
GEN = os.path.join(ROOT, "tests", "cases", "gauss_audio.py")
RLOAD = 8.0
mc.PROG = PROG           # the model bench's runner reports errors under this script's name
FS = 48000.0
CREST_DB = 15.0


def die(msg):
    print(f"{PROG}: error: {msg}")
    sys.exit(1)


def closed_params(vlow, vhigh):
    """The model's closed-form settings (docs/model.md, section 4)."""
    return {
        "glin_p": 2.0, "glin_n": 2.0, "vlin_p": vlow / 2, "vlin_n": vlow / 2,
        "gexp_p": 4.0, "gexp_n": 4.0, "vexp_p": 0.0, "vexp_n": 0.0,
        "vclamp_p": 0.0, "vclamp_n": 0.0,
        "vth_p": vlow / 4, "vth_n": vlow / 4, "hyst_p": 0.0, "hyst_n": 0.0, "t_cmp": 0.0,
        "headroom_hi": 0.0, "headroom_lo": 0.0,
        "iq_vdd_lo": 0.0, "iq_vdd_hi": 0.0, "iq_vsup_lo": 0.0, "iq_vsup_hi": 0.0,
        "iq_dvdd": 0.0,
        "t_attack": 0.0, "t_decay": 0.0, "t_delay": 0.0, "t_rise": 0.0, "t_fall": 0.0,
        "vlow": vlow, "vhigh": vhigh, "r_rail": 1e-6,
    }


def closed_form(sigma, vlow, vhigh, limit):
    """Class-G efficiency of Gaussian output of rms SIGMA into a bridge whose supply is vlow
    while |v| <= LIMIT and vhigh above, no headroom, no quiescent current (section 4):
    P_out R = sigma^2, P_in R = sqrt(2/pi) sigma (vlow (1 - g) + vhigh g),
    g = exp(-LIMIT^2 / (2 sigma^2)). With vlow = vhigh it is class B."""
    g = math.exp(-limit ** 2 / (2 * sigma ** 2))
    return sigma / (math.sqrt(2 / math.pi) * (vlow * (1 - g) + vhigh * g))


def run_case(sdir, name, params, record, vdd, dvdd, nsamp):
    body = " ".join(f"{k}={v:.8g}" for k, v in params.items())
    tstep = 1.0 / FS
    tend = nsamp * tstep
    deck = f"""closedform {name}: the model in its closed-form settings on Gaussian audio
* made by benches/closedform_cmd.py
.model rbcf rebrail {body}
Vdd vdd 0 {vdd:.6g}
Vdvdd dvdd 0 {dvdd:.6g}
* the record (tests/cases/gauss_audio.py), each sample held until the next
a1 [%v(inp) %v(inn)] gsrc
.model gsrc filesource (file="{record}" amploffset=[0 0] amplscale=[1 1] amplstep=true)
N1 inp inn outp outn req_hi selp_exp seln_exp vrail vsup vdd dvdd 0 rbcf
* the ammeter at the VSUP pin
Vsupm vrail vsup 0
Rload outp outn {RLOAD:g}
.control
pre_osdi {OSDI}
set num_threads=1
save v(outp) v(outn) v(vsup) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm)
* one step a sample
tran {tstep:.10g} {tend:.10g} 0 {tstep:.10g}
let pout = (v(outp) - v(outn))^2 / {RLOAD:g}
let pvdd = -v(vdd) * i(vdd)
let pvsup = v(vsup) * i(vsupm)
let pdvdd = -v(dvdd) * i(vdvdd)
meas tran e_out integ pout from=0 to={tend:.10g}
meas tran e_vdd integ pvdd from=0 to={tend:.10g}
meas tran e_vsup integ pvsup from=0 to={tend:.10g}
meas tran e_dvdd integ pdvdd from=0 to={tend:.10g}
meas tran vs_max max v(vsup)
meas tran vs_min min v(vsup)
let npts = length(pout)
echo "e_out = $&e_out"
echo "e_vdd = $&e_vdd"
echo "e_vsup = $&e_vsup"
echo "e_dvdd = $&e_dvdd"
echo "vs_max = $&vs_max"
echo "vs_min = $&vs_min"
echo "npts = $&npts"
.endc
.end
"""
    with open(os.path.join(sdir, f"{name}.sp"), "w") as fh:
        fh.write(deck)
    # the model bench's runner and reader: ngspice on one thread, any error stops the run,
    # each echoed figure once and finite
    text, cpu = mc.Runner(sdir, None, None, False).run(name)
    eff, got = case_efficiency(text, name, nsamp)
    return eff, got, cpu


def case_efficiency(text, name, nsamp):
    """Efficiency (%) of a case from its run's log: the energy into 8 ohm over the energy
    drawn; stops on a missing or non-finite figure, a non-positive energy, or fewer time
    points than samples."""
    got = mc.echoed(text, ("e_out", "e_vdd", "e_vsup", "e_dvdd", "vs_max", "vs_min", "npts"),
                    name)
    e_in = got["e_vdd"] + got["e_vsup"] + got["e_dvdd"]
    if e_in <= 0 or got["e_out"] <= 0:
        die(f"{name}: non-positive energy")
    if got["npts"] < nsamp:
        die(f"{name}: {got['npts']:.0f} time points for {nsamp} samples")
    return got["e_out"] / e_in * 100.0, got


def samples_pct(data, vl, vhigh, lim):
    """The closed form's arithmetic on the record's own samples (time, V(INP), V(INN) a
    line; the last line only ends the last sample's hold): the differential output 2 (INP -
    INN) at 6 dB, the rail vl while |output| <= LIM and vhigh above; efficiency, %."""
    x = 2.0 * (data[:-1, 1] - data[:-1, 2])
    ax = np.abs(x)
    rail = np.where(ax <= lim, vl, vhigh)
    return np.mean(x * x) / np.mean(rail * ax) * 100


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--samples", type=int, default=200000)
    a = ap.parse_args()
    sdir = os.environ.get("SIGNOFF_DIR")
    if not sdir:
        die("SIGNOFF_DIR must be set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vlow = float(os.environ["SIGNOFF_VLOW"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError):
        die("SIGNOFF_VDD, SIGNOFF_VLOW and SIGNOFF_DVDD must be set")
    if not os.path.exists(OSDI):
        die(f"{OSDI} not found (run `make model`)")
    if os.path.getmtime(OSDI) < os.path.getmtime(VA):
        die(f"{OSDI} is older than {VA} (run `make model`)")
    vhigh = vdd
    full_scale = vhigh / 2.0      # differential input peak: 6 dB to a vhigh output peak

    record = os.path.join(sdir, "gauss_audio.txt")
    gen = subprocess.run([sys.executable, GEN, "--seed", str(a.seed), "--samples",
                          str(a.samples), "--fs", f"{FS:g}", "--full-scale", f"{full_scale:.8g}",
                          "--crest-db", f"{CREST_DB:g}", "--out", record],
                         capture_output=True, text=True)
    if gen.returncode != 0:
        die(f"tests/cases/gauss_audio.py failed: {gen.stdout.strip()} {gen.stderr.strip()}")
    record_figures = gen.stdout.strip()
    data = np.loadtxt(record)
    if data.shape != (a.samples + 1, 3) or not np.all(np.isfinite(data)):
        die(f"{record}: {data.shape}, not {a.samples + 1} finite lines of 3")

    outs = []
    for name, vl in (("class_b", vhigh), ("class_g", vlow)):
        eff, got, cpu = run_case(sdir, name, closed_params(vl, vhigh), record, vdd, dvdd,
                                 a.samples)
        if name == "class_g" and not (got["vs_min"] < vlow + 0.01 and got["vs_max"] > vhigh - 0.01):
            die(f"class_g: the rail stayed within {got['vs_min']:.4g} to {got['vs_max']:.4g} V")
        outs.append((f"{name}_pct", eff, "%.5g"))
        outs.append((f"{name}_cpu_s", cpu, "%.3g"))

    # the closed forms (section 4) and the same arithmetic on the record's own samples
    sigma = vhigh / 10 ** (CREST_DB / 20)
    for name, vl, lim in (("class_b", vhigh, vhigh), ("class_g", vlow, vlow)):
        outs.append((f"{name}_closed_pct", closed_form(sigma, vl, vhigh, lim) * 100, "%.5g"))
        outs.append((f"{name}_samples_pct", samples_pct(data, vl, vhigh, lim), "%.5g"))
    outs.append(("seed", a.seed, "%d"))
    for name, val, fmt in outs:
        if not math.isfinite(val):
            die(f"{name} is not finite")
    # the record's own figures, printed with the rest once every check has passed
    print(record_figures)
    for name, val, fmt in outs:
        print(f"{name} = {fmt % val}")


if __name__ == "__main__":
    main()
