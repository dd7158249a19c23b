#!/usr/bin/env python3
"""Command bench `model` (rows efficiency_steps and model_agreement): the Verilog-A model
(model/rebrail.va, compiled by `make model` to build/model/rebrail.osdi) with its
parameters from transistor block runs at the corner it runs, all in this run folder.

1. Block runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the processor extracted):
   threshold  the processor with both amplifiers' input networks, each closed by an ideal
              amplifier, and the controller in d_cosim (as benches/thresh.sp): u ramps
              slowly up through the threshold and back, each polarity; the u at which an
              expansion select rises is the threshold, where it falls again the threshold
              less the hysteresis (vth_*, hyst_*)
   channel    the channel into 8 ohm, the select lines and VSUP held by sources, u at the
              pins directly: idle on the low rail and on the high rail (quiescent currents
              from VDD, VSUP and DVDD, averaged over a transient after start-up); slow ramps
              of u in each mode on the high rail (each output's level and gain); linear mode
              on the low rail overdriven both ways (headroom at clipping)
   The controller's attack and decay come from rtl/controller.sv (the codes that
   benches/thd80.sp sets, counted on benches/lib/controller.sp's clock), the rail source's
   delay, edges, resistance and capacitor from benches/lib/rail.sp; the rails from the
   corner (vlow, vdd).
2. The transistor channel on the 80 mW tone: benches/thd80.sp as it stands, its post script
   benches/thd.py with the thd80 bench's arguments (efficiency_pct).
3. The model on the same record (the same tone at the pins, the same transient), read by
   benches/thd.py the same way; then the model on the row's stepping tone: 1 kHz, 200 ms
   at 5 mW and 200 ms at 200 mW in turn, twelve levels (eleven steps), attack 0 and decay
   20 ms, at the corner's VDD (3.3 V at tt); efficiency = the energy into 8 ohm over the
   energy drawn from VDD, VSUP (at the pin) and DVDD over the whole record.

Prints (name = number): step_efficiency_pct, agreement_80mw_points, both 80 mW
efficiencies, the CPU seconds of the transistor and of the model run on the 80 mW record,
and every model parameter taken from the block runs. Writes model_params.txt (the .model
line). Stops (exit 1) on any failed simulation, missing file or figure, non-finite value,
or a block run that does not show what it must (a mode not held, an output not clipped).
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from wrdata import load  # noqa: E402

PROG = "model_cmd.py"
OSDI = os.path.join(ROOT, "build", "model", "rebrail.osdi")
VA = os.path.join(ROOT, "model", "rebrail.va")
VVP = os.path.join(ROOT, "build", "rtl", "controller.vvp")
RLOAD = 8.0
# the thd80 bench's post script arguments (signoff/rebrail.toml)
THD80_POST = ["--f", "1000", "--cycles", "2", "--modes", "--rail", "high"]


def die(msg):
    print(f"{PROG}: error: {msg}")
    sys.exit(1)


def spice_num(text):
    """A SPICE number with its scale suffix (5u, 10m, 1e6, 0.1, 2meg, 1mil)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[afpnumkgt])?[a-z]*",
                     text.strip().lower())
    if not m:
        die(f"not a number: {text!r}")
    scale = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "mil": 25.4e-6, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def read(path):
    if not os.path.exists(path):
        die(f"{path} not found")
    with open(path) as fh:
        return fh.read()


def grab(pattern, text, what):
    m = re.search(pattern, text, re.M)
    if not m:
        die(f"{what} not found")
    return m.group(1)


# ---- figures of the design's sources, not of a simulation ----------------------------

def controller_times(deck_text):
    """Attack and decay of the codes that DECK_TEXT sets on its testbed, in seconds: the
    counts of rtl/controller.sv's case tables over the clock of benches/lib/controller.sp."""
    rtl = read(os.path.join(ROOT, "rtl", "controller.sv"))
    clk = spice_num(grab(r"freq_array=\[\s*(\S+)", read(os.path.join(ROOT, "benches", "lib",
                                                                     "controller.sp")),
                         "the controller's clock (benches/lib/controller.sp)"))
    attack = int(grab(r"\battack=(\d)", deck_text, "attack code in the deck"))
    decay = int(grab(r"\bdecay=(\d)", deck_text, "decay code in the deck"))

    def count(name, code):
        m = re.search(rf"2'd{code}:\s*{name}\s*=\s*\d+'d(\d+);", rtl)
        if m is None:
            m = re.search(rf"default:\s*{name}\s*=\s*\d+'d(\d+);", rtl)
        if m is None:
            die(f"{name} for code {code} not found in rtl/controller.sv")
        return int(m.group(1))
    return count("attack_n", attack) / clk, count("decay_n", decay) / clk, attack, decay


def rail_source():
    """The rail source of benches/lib/rail.sp: delay, edges, series resistance, capacitor."""
    rail = read(os.path.join(ROOT, "benches", "lib", "rail.sp"))
    rd = spice_num(grab(r"d_buffer\(.*rise_delay=(\S+?)[\s)]", rail, "rail delay"))
    fd = spice_num(grab(r"d_buffer\(.*fall_delay=(\S+?)[\s)]", rail, "rail delay"))
    if rd != fd:
        die("benches/lib/rail.sp: rising and falling delays differ; the model has one delay")
    return {"t_delay": rd,
            "t_rise": spice_num(grab(r"dac_bridge\(.*t_rise=(\S+?)[\s)]", rail, "rail rise")),
            "t_fall": spice_num(grab(r"dac_bridge\(.*t_fall=(\S+?)[\s)]", rail, "rail fall")),
            "r_rail": spice_num(grab(r"^Rrail\s+\S+\s+\S+\s+(\S+)", rail, "Rrail")),
            "c_rail": spice_num(grab(r"^Crail\s+\S+\s+\S+\s+(\S+)", rail, "Crail")),
            "r_esr": spice_num(grab(r"^Resr\s+\S+\s+\S+\s+(\S+)", rail, "Resr"))}


# ---- decks and runs --------------------------------------------------------------------

def inline(text, drop_processor):
    """Deck text with each `.include $ROOT/...` replaced by that file's text (recursively),
    $ROOT by the project's root and the controller's vvp by the run folder's link to it;
    cells/processor.spice dropped when the netlist holds the processor."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line.strip(), re.I)
        if m:
            if m.group(1) == "cells/processor.spice" and drop_processor:
                out.append("* cells/processor.spice: the netlist's processor stands in")
                continue
            out.append(f"* ---- {m.group(1)} ----")
            out.append(inline(read(os.path.join(ROOT, m.group(1))), drop_processor))
            continue
        line = line.replace("$ROOT/build/rtl/controller.vvp", "./controller.vvp")
        out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out)


class Runner:
    def __init__(self, sdir, header, netlist, drop_processor):
        self.sdir, self.header, self.netlist = sdir, header, netlist
        self.drop = drop_processor

    def deck(self, name, title, body, kit=True):
        """Write NAME.sp: the title, the kit's header and the netlist (when KIT), the body."""
        lines = [title]
        if kit:
            lines += [f".include {self.header}", f".include {self.netlist}"]
        lines.append(inline(body, self.drop))
        path = os.path.join(self.sdir, name + ".sp")
        with open(path, "w") as fh:
            fh.write("\n".join(lines) + "\n.end\n")
        return path

    def run(self, name):
        """Run NAME.sp in ngspice (one thread); stop on any failure. Returns the log's text
        and the CPU seconds the run took."""
        log = os.path.join(self.sdir, name + ".log")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.sdir, stdout=fh,
                                stderr=subprocess.STDOUT).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = read(log)
        bad = re.search(r"^\s*Error|simulation interrupted|aborted|fatal|Timestep too small"
                        r"|failed!|no such vector", text, re.I | re.M)
        if rc != 0 or bad:
            die(f"ngspice failed on {name}.sp (exit {rc}{': ' + bad.group(0) if bad else ''});"
                f" see {log}")
        return text, cpu


def echoed(text, names, what):
    """Figures that a deck echoed as `name = number`: each must be there once and finite."""
    got = {}
    for name in names:
        vals = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(vals) != 1:
            die(f"{what}: {name} printed {len(vals)} times")
        try:
            v = float(vals[0])
        except ValueError:
            die(f"{what}: {name} = {vals[0]} is not a number")
        if not math.isfinite(v):
            die(f"{what}: {name} is not finite")
        got[name] = v
    return got


def figures(text, what):
    """All `name = number` lines of a post script's output."""
    got = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            got[m.group(1)] = float(m.group(2))
        except ValueError:
            die(f"{what}: unparsed line {m.group(0)!r}")
    return got


# ---- block run 1: threshold and hysteresis ----------------------------------------------

THRESH = """\
* u at the pins, inside the 0.5 uF coupling capacitors: held at 0 to 150 us (start-up, as
* benches/thresh.sp), then slowly (2 mV/us) up through the threshold and back down through
* the falling threshold, each polarity
* reltol 1e-3, as benches/thresh.sp (the rising threshold reads the same to 0.2 mV)
.option reltol=1e-3
.include $ROOT/cells/processor.spice
.include $ROOT/benches/lib/controller.sp
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vrst rst_n 0 PWL(0 0 40u 0 41u {dvdd})
Vsp sp 0 PWL(0 0 150u 0 160u 0.215 195u 0.285 200u 0.285 235u 0.215 240u 0.215 245u 0
+ 250u 0 255u -0.215 290u -0.285 295u -0.285 330u -0.215)
Esn sn 0 sp 0 -1
Cinp sp inp 0.5u IC={-vcm*62.5/82.5}
Cinn sn inn 0.5u IC={-vcm*62.5/82.5}
Xproc inp inn vcm v3p v3n ref cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ ib1 ib2 ib3 vdd dvdd 0 processor
Xbias ib1 ib2 ib3 nc4 nc5 nc6 nc7 nc8 vdd 0 bias
* each power amplifier's input network, closed by an ideal amplifier (benches/thresh.sp)
Xfbp v3p sump outp 0 pa_fb
Gampp 0 oap ref sump 1m
Roap oap 0 100Meg
Coap oap 0 16p
Eoutp outp 0 oap 0 1
Xfbn v3n sumn outn 0 pa_fb
Gampn 0 oan ref sumn 1m
Roan oan 0 100Meg
Coan oan 0 16p
Eoutn outn 0 oan 0 1
Xctl cmp_p cmp_n rst_n selp_exp selp_clamp seln_exp seln_clamp cm_sel req_hi dvdd 0
+ ctl_cosim attack=0 decay=2
.control
set num_threads=1
save v(inp) v(inn) v(selp_exp) v(seln_exp)
tran 0.1u 330u 0 0.2u uic
let upos = (v(inp) - v(inn)) / 2
let uneg = (v(inn) - v(inp)) / 2
meas tran tpr when v(selp_exp)=0.9 rise=1 from=150u
meas tran tpf when v(selp_exp)=0.9 fall=1 from=150u
meas tran tnr when v(seln_exp)=0.9 rise=1 from=250u
meas tran tnf when v(seln_exp)=0.9 fall=1 from=250u
meas tran rise_p find upos at=tpr
meas tran fall_p find upos at=tpf
meas tran rise_n find uneg at=tnr
meas tran fall_n find uneg at=tnf
echo "rise_p = $&rise_p"
echo "fall_p = $&fall_p"
echo "rise_n = $&rise_n"
echo "fall_n = $&fall_n"
.endc
"""


def threshold_params(text):
    """Thresholds and hystereses of each polarity from the threshold run's log."""
    f = echoed(text, ("rise_p", "fall_p", "rise_n", "fall_n"), "threshold run")
    p = {"vth_p": f["rise_p"], "vth_n": f["rise_n"],
         "hyst_p": f["rise_p"] - f["fall_p"], "hyst_n": f["rise_n"] - f["fall_n"]}
    for k in ("hyst_p", "hyst_n"):
        if p[k] <= 0:
            die(f"threshold run: no hysteresis ({k} = {p[k]:.4g} V)")
    return p


def threshold_run(r):
    r.deck("threshold", "model block run: threshold and hysteresis of each polarity", THRESH)
    text, cpu = r.run("threshold")
    return threshold_params(text), cpu


# ---- block run 2: the channel's levels, gains, headroom and quiescent currents ----------

# The schedule of the channel run (s). Windows are read by channel_params.
CH = {
    "iq_lo": (250e-6, 300e-6),     # idle, linear, VSUP at vlow (ramp to vdd 300..320 us)
    "iq_hi": (400e-6, 450e-6),     # idle, linear, VSUP at vdd
    "lin": (460e-6, 540e-6),       # linear, u -0.2 .. 0.2 (455..545 us)
    "expp": (580e-6, 640e-6),      # expand +, u 0.25 .. 0.45 (575..645 us)
    "expn": (705e-6, 765e-6),      # expand -, u -0.25 .. -0.45 (700..770 us)
    "clip_p": (900e-6, 910e-6),    # linear on vlow (VSUP falls 800..850 us), u = +0.45
    "clip_n": (950e-6, 960e-6),    # linear on vlow, u = -0.45
}
CLIP_U = 0.45

CHANNEL = """\
* the pins driven directly about their DC (the preamp's summing nodes, VCM Rb / (Rb + Rf)),
* no coupling capacitors; the select lines held by sources (0.01 us edges), the rail by an
* ideal source; 8 ohm between the outputs
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/cells/processor.spice
.param vpin = {vcm*62.5/82.5}
.param dv = {dvdd}
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vsup vsup 0 PWL(0 0 10u {vlow} 300u {vlow} 320u {vdd} 800u {vdd} 850u {vlow})
Vu u 0 PWL(0 0 455u 0 455.01u -0.2 545u 0.2 555u 0.25 575u 0.25 645u 0.45 650u 0.45
+ 655u 0.25 670u 0.25 680u -0.25 700u -0.25 770u -0.45 775u -0.45 780u -0.25 790u -0.25
+ 800u 0 860u 0 900u 0.45 910u 0.45 950u -0.45 960u -0.45)
Binp inp 0 V = vpin + v(u)
Binn inn 0 V = vpin - v(u)
Xch inp inn vcm outp outn cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ vdd vsup dvdd 0 channel
Rload outp outn 8
* expand + 560..660 us, expand - 685..790 us, linear otherwise
Vpe selp_exp 0 PWL(0 0 560u 0 560.01u {dv} 660u {dv} 660.01u 0)
Vnc seln_clamp 0 PWL(0 0 560u 0 560.01u {dv} 660u {dv} 660.01u 0)
Vpc selp_clamp 0 PWL(0 0 685u 0 685.01u {dv} 790u {dv} 790.01u 0)
Vne seln_exp 0 PWL(0 0 685u 0 685.01u {dv} 790u {dv} 790.01u 0)
Vcs cm_sel 0 PWL(0 0 560u 0 560.01u {dv} 660u {dv} 660.01u 0 685u 0 685.01u {dv} 790u {dv}
+ 790.01u 0)
.control
set num_threads=1
save v(outp) v(outn) v(u) v(vsup) i(vdd) i(vsup) i(vdvdd)
tran 0.5u 960u 0 1u uic
let uu = v(u)
let outp = v(outp)
let outn = v(outn)
let vsupv = v(vsup)
let ivdd = -i(vdd)
let ivsup = -i(vsup)
let idvdd = -i(vdvdd)
set wr_singlescale
set wr_vecnames
wrdata channel.dat uu outp outn vsupv ivdd ivsup idvdd
.endc
"""


def channel_params(sdir, vlow, vdd):
    c = load(PROG, "channel.dat", ("time", "uu", "outp", "outn", "vsupv", "ivdd", "ivsup",
                                   "idvdd"))
    t = c["time"]

    def win(key):
        a, b = CH[key]
        m = (t >= a) & (t <= b)
        if np.count_nonzero(m) < 10:
            die(f"channel run: too few points in window {key}")
        return m

    def avg(key, col):
        m = win(key)
        return float(np.trapezoid(c[col][m], t[m]) / (t[m][-1] - t[m][0]))

    p = {}
    for rail in ("lo", "hi"):
        key = "iq_" + rail
        p[f"iq_vdd_{rail}"] = avg(key, "ivdd")
        p[f"iq_vsup_{rail}"] = avg(key, "ivsup")
        if rail == "lo":
            p["iq_dvdd"] = avg(key, "idvdd")
        vs = avg(key, "vsupv")
        want = vlow if rail == "lo" else vdd
        if abs(vs - want) > 1e-3:
            die(f"channel run: VSUP {vs:.4g} V in window {key}, not {want:.4g} V")
        for o in ("outp", "outn"):
            if abs(avg(key, o) - 0.7) > 0.1:
                die(f"channel run: {o} at {avg(key, o):.4g} V at idle: not in linear mode")
    p["iq_dvdd"] = max(p["iq_dvdd"], 0.0)

    def fit(key, col):
        m = win(key)
        slope, icpt = np.polyfit(c["uu"][m], c[col][m], 1)
        return float(slope), float(icpt)
    sp, p["vlin_p"] = fit("lin", "outp")
    sn, p["vlin_n"] = fit("lin", "outn")
    p["glin_p"], p["glin_n"] = sp, -sn
    sp, p["vexp_p"] = fit("expp", "outp")
    p["gexp_p"] = sp
    p["vclamp_n"] = float(np.mean(c["outn"][win("expp")]))
    sn, p["vexp_n"] = fit("expn", "outn")
    p["gexp_n"] = -sn
    p["vclamp_p"] = float(np.mean(c["outp"][win("expn")]))
    # the run held each mode: linear gains near 2, expanded near 4 (6 dB overall either way)
    for k, want in (("glin_p", 2), ("glin_n", 2), ("gexp_p", 4), ("gexp_n", 4)):
        if abs(p[k] / want - 1) > 0.05:
            die(f"channel run: {k} = {p[k]:.4g}, not near {want}: the mode was not held")
    # clipping: linear mode on the low rail, |u| = 0.45 asks 0.7 +/- 0.9 V of each half
    mp, mn = win("clip_p"), win("clip_n")
    top = [float(np.mean(c["vsupv"][mp] - c["outp"][mp])),
           float(np.mean(c["vsupv"][mn] - c["outn"][mn]))]
    bot = [float(np.mean(c["outn"][mp])), float(np.mean(c["outp"][mn]))]
    # clipped: each half short of what linear mode asks of it by more than 50 mV
    ask_hi = [p["vlin_p"] + p["glin_p"] * CLIP_U, p["vlin_n"] + p["glin_n"] * CLIP_U]
    ask_lo = [p["vlin_n"] - p["glin_n"] * CLIP_U, p["vlin_p"] - p["glin_p"] * CLIP_U]
    for k in range(2):
        if vlow - top[k] > ask_hi[k] - 0.05 or bot[k] < ask_lo[k] + 0.05:
            die("channel run: the outputs did not clip on the low rail")
    p["headroom_hi"] = float(np.mean(top))
    p["headroom_lo"] = float(np.mean(bot))
    p["clip_current"] = float((vlow - p["headroom_hi"] - p["headroom_lo"]) / RLOAD)
    return p


# ---- the model's decks -----------------------------------------------------------------

def model_line(name, p):
    keys = ("glin_p", "glin_n", "vlin_p", "vlin_n", "gexp_p", "gexp_n", "vexp_p", "vexp_n",
            "vclamp_p", "vclamp_n", "vth_p", "vth_n", "hyst_p", "hyst_n", "headroom_hi",
            "headroom_lo", "iq_vdd_lo", "iq_vdd_hi", "iq_vsup_lo", "iq_vsup_hi", "iq_dvdd",
            "t_attack", "t_decay", "vlow", "vhigh", "t_delay", "t_rise", "t_fall", "r_rail")
    body = " ".join(f"{k}={p[k]:.8g}" for k in keys)
    return f".model {name} rebrail {body}"


def model_body(mline, rail, drive, control, vdd, dvdd):
    return f"""\
* the model (model/rebrail.va) with the parameters of this run's block runs; the corner's
* supplies (no kit: the model has no devices)
.param vdd={vdd:.6g} dvdd={dvdd:.6g}
{mline}
Vdd vdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
{drive}
N1 inp inn outp outn req_hi selp_exp seln_exp vrail vsup vdd dvdd 0 rb
* the rail source's capacitor at the pin (benches/lib/rail.sp), the ammeter at the VSUP pin
Crail vrail cesr {rail['c_rail']:.6g}
Resr cesr 0 {rail['r_esr']:.6g}
Vsupm vrail vsup 0
Rload outp outn {RLOAD:g}
.control
pre_osdi {OSDI}
set num_threads=1
{control}
.endc
"""


def tone_control(tran, dat):
    """The .control lines of a model run on a tone: benches/thd80.sp's transient TRAN, then
    the columns that benches/thd.py reads, written to DAT on the linearized grid."""
    cols = "outp outn inp inn vsup selp_exp seln_exp vddv dvddv ivdd idvdd ivsup reqhi"
    return f"""\
save v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req_hi) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm)
* the transient of benches/thd80.sp (from the model's own operating point)
{tran}
linearize v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req_hi) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
let vsup = v(vsup)
let selp_exp = v(selp_exp)
let seln_exp = v(seln_exp)
let vddv = v(vdd)
let dvddv = v(dvdd)
let ivdd = -i(vdd)
let idvdd = -i(vdvdd)
let ivsup = i(vsupm)
let reqhi = v(req_hi)
set wr_singlescale
set wr_vecnames
wrdata {dat} {cols}"""


def tone_80(deck_text):
    """u at the pins of benches/thd80.sp's tone in steady state: the source's peak through
    the 15.9 Hz high-pass of the 0.5 uF coupling capacitor and the 20 kohm input
    (benches/lib/drive.sp), and the frequency."""
    m = re.search(r"^Xdrv\s.*\bupk=(\S+)\s+f=(\S+)", deck_text, re.M)
    if not m:
        die("benches/thd80.sp: the drive's upk and f not found")
    upk, f = spice_num(m.group(1)), spice_num(m.group(2))
    drive = read(os.path.join(ROOT, "benches", "lib", "drive.sp"))
    if "2*3.14159265358979*20e3*0.5e-6" not in drive:
        die("benches/lib/drive.sp: the input network is no longer 20 kohm and 0.5 uF")
    fc = 1.0 / (2 * math.pi * 20e3 * 0.5e-6)
    return upk / math.sqrt(1.0 + (fc / f) ** 2), f


def step_energies(text, nseg, vlow, vdd):
    """The energies that the stepping tone's run echoed, the energy drawn from VDD, VSUP
    and DVDD, and the efficiency (%); stops when the rail was not low late in each 5 mW
    level and high late in each 200 mW level, or an energy is not positive."""
    e = echoed(text, ["e_out", "e_vdd", "e_vsup", "e_dvdd"] + [f"vs{k}" for k in range(nseg)],
               "steps run")
    for k in range(nseg):
        want = vlow if k % 2 == 0 else vdd
        if abs(e[f"vs{k}"] - want) > 0.1:
            die(f"steps run: VSUP {e[f'vs{k}']:.4g} V late in level {k}, not {want:.4g} V")
    e_in = e["e_vdd"] + e["e_vsup"] + e["e_dvdd"]
    if e_in <= 0 or e["e_out"] <= 0:
        die("steps run: non-positive energy")
    return e, e_in, e["e_out"] / e_in * 100


def main():
    sdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (sdir and header and netlist):
        die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vlow = float(os.environ["SIGNOFF_VLOW"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError):
        die("SIGNOFF_VDD, SIGNOFF_VLOW and SIGNOFF_DVDD must be set")
    for path, how in ((OSDI, "make model"), (VVP, "make rtl")):
        if not os.path.exists(path):
            die(f"{path} not found (run `{how}`)")
    if os.path.getmtime(OSDI) < os.path.getmtime(VA):
        die(f"{OSDI} is older than {VA} (run `make model`)")
    net_text = read(netlist)
    drop = re.search(r"^\.subckt\s+processor\s", net_text, re.M | re.I) is not None

    # ngspice's settings for this kit, as signoff gives its own decks (benches/noise_cmd.py)
    up, init = sdir, None
    while up and up != "/":
        cand = os.path.join(up, "spice", ".spiceinit")
        if os.path.exists(cand):
            init = cand
            break
        up = os.path.dirname(up)
    if init is None:
        die("spice/.spiceinit not found above the run folder")
    shutil.copy(init, os.path.join(sdir, ".spiceinit"))
    link = os.path.join(sdir, "controller.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(VVP, link)
    r = Runner(sdir, header, netlist, drop)

    # ---- 1. block runs
    p, cpu_th = threshold_run(r)
    r.deck("channel", "model block run: the channel's levels, gains, headroom and quiescent "
           "currents", CHANNEL)
    _, cpu_ch = r.run("channel")
    p.update(channel_params(sdir, vlow, vdd))
    thd80 = read(os.path.join(ROOT, "benches", "thd80.sp"))
    p["t_attack"], p["t_decay"], acode, dcode = controller_times(thd80)
    rail = rail_source()
    p.update({k: rail[k] for k in ("t_delay", "t_rise", "t_fall", "r_rail")})
    p["vlow"], p["vhigh"] = vlow, vdd
    mline = model_line("rb", p)
    with open(os.path.join(sdir, "model_params.txt"), "w") as fh:
        fh.write(f"* made by benches/model_cmd.py from this run folder's block runs "
                 f"(corner {os.environ.get('SIGNOFF_CORNER', '?')})\n{mline}\n")

    # ---- 2. the transistor channel on the 80 mW tone (benches/thd80.sp, benches/thd.py)
    lines = thd80.splitlines()
    r.deck("thd80", lines[0], "\n".join(x for x in lines[1:] if x.strip().lower() != ".end"))
    _, cpu_tr = r.run("thd80")
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thd.py")] + THD80_POST,
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=sdir),
                          capture_output=True, text=True)
    with open(os.path.join(sdir, "thd80_post.log"), "w") as fh:
        fh.write(post.stdout + post.stderr)
    if post.returncode != 0:
        die(f"benches/thd.py on the transistor run failed: {post.stdout.strip()[-300:]}")
    tr = figures(post.stdout, "thd.py (transistors)")
    if "efficiency_pct" not in tr or "pout_mw" not in tr:
        die("benches/thd.py printed no efficiency for the transistor run")
    tran = grab(r"^(tran\s.*)$", thd80, "the transient of benches/thd80.sp")
    tran = re.sub(r"\s+uic\s*$", "", tran)

    # ---- 3a. the model on the same record
    upin, f = tone_80(thd80)
    drive = (f"* u at the pins: benches/thd80.sp's tone after its input network\n"
             f"Binp inp 0 V = {upin:.8g} * sin(2 * pi * {f:g} * time)\n"
             f"Binn inn 0 V = -{upin:.8g} * sin(2 * pi * {f:g} * time)")
    control = tone_control(tran, "model80.dat")
    r.deck("model80", "model on the 80 mW record of benches/thd80.sp",
           model_body(mline, rail, drive, control, vdd, dvdd), kit=False)
    _, cpu_m80 = r.run("model80")
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thd.py"),
                           "--file", "model80.dat", "--f", f"{f:g}", "--cycles", "2",
                           "--rail", "high"],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=sdir),
                          capture_output=True, text=True)
    with open(os.path.join(sdir, "model80_post.log"), "w") as fh:
        fh.write(post.stdout + post.stderr)
    if post.returncode != 0:
        die(f"benches/thd.py on the model run failed: {post.stdout.strip()[-300:]}")
    mo = figures(post.stdout, "thd.py (model)")
    if "efficiency_pct" not in mo:
        die("benches/thd.py printed no efficiency for the model run")

    # ---- 3b. the model on the stepping tone (row efficiency_steps)
    p_lo, p_hi, seg, nseg = 5e-3, 200e-3, 0.2, 12
    # 6 dB: the differential output is 4 u; the peak of u for each power into 8 ohm
    a_lo, a_hi = math.sqrt(2 * p_lo * RLOAD) / 4, math.sqrt(2 * p_hi * RLOAD) / 4
    pts = []
    for k in range(nseg):
        a = a_lo if k % 2 == 0 else a_hi
        t0 = k * seg
        pts += [f"{t0 + (1e-6 if k else 0):.7g} {a:.6g}", f"{t0 + seg:.7g} {a:.6g}"]
    drive = (f"* the tone's peak u: {a_lo * 1e3:.4g} mV (5 mW) and {a_hi * 1e3:.4g} mV (200 mW),"
             f" changing at whole cycles\n"
             f"Vamp amp 0 PWL({' '.join(pts)})\n"
             f"Binp inp 0 V = v(amp) * sin(2 * pi * 1000 * time)\n"
             f"Binn inn 0 V = -v(amp) * sin(2 * pi * 1000 * time)")
    tend = nseg * seg
    checks = []
    for k in range(nseg):
        # the rail 190 ms into each level: low at 5 mW (the 20 ms hold is over), high at 200 mW
        checks.append(f"meas tran vs{k} find v(vsup) at={k * seg + 0.19:.6g}")
    control = f"""\
save v(outp) v(outn) v(vsup) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm)
tran 10u {tend:.6g} 0 10u
let pout = (v(outp) - v(outn))^2 / {RLOAD:g}
let pvdd = -v(vdd) * i(vdd)
let pvsup = v(vsup) * i(vsupm)
let pdvdd = -v(dvdd) * i(vdvdd)
meas tran e_out integ pout from=0 to={tend:.6g}
meas tran e_vdd integ pvdd from=0 to={tend:.6g}
meas tran e_vsup integ pvsup from=0 to={tend:.6g}
meas tran e_dvdd integ pdvdd from=0 to={tend:.6g}
{chr(10).join(checks)}
echo "e_out = $&e_out"
echo "e_vdd = $&e_vdd"
echo "e_vsup = $&e_vsup"
echo "e_dvdd = $&e_dvdd"
{chr(10).join(f'echo "vs{k} = $&vs{k}"' for k in range(nseg))}"""
    r.deck("steps", "model on the stepping tone (row efficiency_steps)",
           model_body(mline, rail, drive, control, vdd, dvdd), kit=False)
    text, cpu_st = r.run("steps")
    e, e_in, eff = step_energies(text, nseg, vlow, vdd)

    # ---- figures
    out = []
    out.append(("step_efficiency_pct", eff, "%.5g"))
    out.append(("step_steps", nseg - 1, "%d"))
    out.append(("step_pout_mw", e["e_out"] / tend * 1e3, "%.5g"))
    out.append(("step_pin_mw", e_in / tend * 1e3, "%.5g"))
    out.append(("step_pvdd_mw", e["e_vdd"] / tend * 1e3, "%.5g"))
    out.append(("step_pvsup_mw", e["e_vsup"] / tend * 1e3, "%.5g"))
    out.append(("step_pdvdd_uw", e["e_dvdd"] / tend * 1e6, "%.4g"))
    out.append(("model_80mw_efficiency_pct", mo["efficiency_pct"], "%.5g"))
    out.append(("transistor_80mw_efficiency_pct", tr["efficiency_pct"], "%.5g"))
    out.append(("agreement_80mw_points", abs(mo["efficiency_pct"] - tr["efficiency_pct"]), "%.4g"))
    out.append(("model_80mw_pout_mw", mo["pout_mw"], "%.5g"))
    out.append(("transistor_80mw_pout_mw", tr["pout_mw"], "%.5g"))
    out.append(("model_80mw_pin_mw", mo["pin_mw"], "%.5g"))
    out.append(("transistor_80mw_pin_mw", tr["pin_mw"], "%.5g"))
    out.append(("transistor_80mw_cpu_s", cpu_tr, "%.4g"))
    out.append(("model_80mw_cpu_s", cpu_m80, "%.4g"))
    out.append(("model_speedup_80mw", cpu_tr / max(cpu_m80, 1e-3), "%.4g"))
    out.append(("model_steps_cpu_s", cpu_st, "%.4g"))
    out.append(("model_steps_record_s", tend, "%.4g"))
    out.append(("block_threshold_cpu_s", cpu_th, "%.4g"))
    out.append(("block_channel_cpu_s", cpu_ch, "%.4g"))
    # the parameters, in the units of docs/model.md
    for k in ("vth_p", "vth_n", "hyst_p", "hyst_n"):
        out.append((f"{k}_mv", p[k] * 1e3, "%.5g"))
    for k in ("glin_p", "glin_n", "gexp_p", "gexp_n"):
        out.append((k, p[k], "%.6g"))
    for k in ("vlin_p", "vlin_n", "vexp_p", "vexp_n", "vclamp_p", "vclamp_n", "headroom_hi",
              "headroom_lo"):
        out.append((f"{k}_v", p[k], "%.5g"))
    out.append(("clip_current_ma", p["clip_current"] * 1e3, "%.4g"))
    for k in ("iq_vdd_lo", "iq_vdd_hi", "iq_vsup_lo", "iq_vsup_hi"):
        out.append((f"{k}_ma", p[k] * 1e3, "%.5g"))
    out.append(("iq_dvdd_ua", p["iq_dvdd"] * 1e6, "%.4g"))
    out.append(("t_attack_us", p["t_attack"] * 1e6, "%.4g"))
    out.append(("t_decay_ms", p["t_decay"] * 1e3, "%.4g"))
    out.append(("attack_code", acode, "%d"))
    out.append(("decay_code", dcode, "%d"))
    for name, val, fmt in out:
        if not math.isfinite(val):
            die(f"{name} is not finite")
    for name, val, fmt in out:
        print(f"{name} = {fmt % val}")


if __name__ == "__main__":
    main()
