#!/usr/bin/env python3
"""The Verilog-A model's efficiency against output power at 1 kHz, for the datasheet's
efficiency curve (docs/curves.py --model-csv).

    python3 docs/model_curve.py PARAMS WORK OUT.csv UPK[,UPK...]

PARAMS is model_params.txt from a run folder of the command bench `model` (the `.model`
line that benches/model_cmd.py made from that run's transistor block runs); WORK a folder
for the decks and logs (emptied first); UPK the peaks of u at the source, V, as the curve
bench thd_pwr takes them (P = UPK^2 W into 8 ohm). Each level runs the model on the tone of
benches/thd80.sp's transient with that amplitude at the pins (the source's peak through the
15.9 Hz high-pass of the input network), at the parameters' own rails, and is read by
benches/thd.py as the tone benches are (--rail low below the threshold, --rail high above;
a level within 10 mV of the threshold is refused, as benches/curves/thd_point.py does).
Writes pout_mw,efficiency_pct,rail and prints each point. Stops (exit 1) on a failed run or
a missing figure. The decks are made by benches/model_cmd.py's own functions, so the model,
its rail source and its load are those of the bench `model`.
"""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_cmd as mc  # noqa: E402


def die(msg):
    print(f"model_curve.py: error: {msg}")
    sys.exit(1)


def main():
    if len(sys.argv) != 5:
        die("usage: model_curve.py PARAMS WORK OUT.csv UPK[,UPK...]")
    params, work, out, levels = sys.argv[1:]
    if not os.path.isfile(params):
        die(f"{params} not found (run the bench model: signoff sim signoff/rebrail.toml model)")
    if not os.path.exists(mc.OSDI):
        die(f"{mc.OSDI} not found (run `make model`)")
    mline = next((ln.strip() for ln in open(params) if ln.startswith(".model ")), None)
    if mline is None:
        die(f"{params} holds no .model line")
    p = dict(re.findall(r"(\w+)=(\S+)", mline))
    try:
        vlow, vdd = float(p["vlow"]), float(p["vhigh"])
        vth = min(float(p["vth_p"]), float(p["vth_n"]))
    except (KeyError, ValueError):
        die(f"{params}: vlow, vhigh, vth_p or vth_n not read")
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.8"))
    upks = [float(x) for x in levels.split(",") if x]
    if not upks:
        die("no level given")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    rail = mc.rail_source()
    thd80 = mc.read(os.path.join(ROOT, "benches", "thd80.sp"))
    tran = re.sub(r"\s+uic\s*$", "", mc.grab(r"^(tran\s.*)$", thd80, "the transient of thd80"))
    _, f = mc.tone_80(thd80)
    fc = 1.0 / (2 * math.pi * 20e3 * 0.5e-6)
    runner = mc.Runner(work, None, None, False)
    rows = []
    for k, upk in enumerate(upks):
        upin = upk / math.sqrt(1.0 + (fc / f) ** 2)
        if abs(upin - vth) < 0.010:
            die(f"level {upk} V is within 10 mV of the threshold {vth:.4g} V")
        rail_arg = "low" if upin < vth else "high"
        drive = (f"Binp inp 0 V = {upin:.8g} * sin(2 * pi * {f:g} * time)\n"
                 f"Binn inn 0 V = -{upin:.8g} * sin(2 * pi * {f:g} * time)")
        control = mc.tone_control(tran, f"level{k}.dat")
        runner.deck(f"level{k}", f"model at u peak {upin:.5g} V, 1 kHz",
                    mc.model_body(mline, rail, drive, control, vdd, dvdd), kit=False)
        runner.run(f"level{k}")
        post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "thd.py"),
                               "--file", f"level{k}.dat", "--f", f"{f:g}", "--cycles", "2",
                               "--rail", rail_arg],
                              cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=work,
                                                 SIGNOFF_VLOW=f"{vlow:g}"),
                              capture_output=True, text=True)
        with open(os.path.join(work, f"level{k}_post.log"), "w") as fh:
            fh.write(post.stdout + post.stderr)
        if post.returncode != 0:
            die(f"benches/thd.py on level {k} failed: {post.stdout.strip()[-300:]}")
        fig = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", post.stdout, re.M))
        try:
            pout, eff = float(fig["pout_mw"]), float(fig["efficiency_pct"])
        except (KeyError, ValueError):
            die(f"level {k}: pout_mw or efficiency_pct not printed")
        rows.append((pout, eff, rail_arg))
        print(f"model_curve.py: u peak {upin:.5g} V: {pout:.4g} mW, {eff:.4g} % ({rail_arg} rail)")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        fh.write(f"# made by docs/model_curve.py from {params}\npout_mw,efficiency_pct,rail\n")
        for pout, eff, rail_arg in rows:
            fh.write(f"{pout:.6g},{eff:.6g},{rail_arg}\n")
    print(f"model_curve.py: {len(rows)} points written to {out}")


if __name__ == "__main__":
    main()
