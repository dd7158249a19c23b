#!/usr/bin/env python3
"""The gate-level test (command bench `gatesim`): the flow's routed netlist through the
controller's own Icarus test.

Runs the flow afresh (`make -f flow/flow.mk flow`, work folder $SIGNOFF_DIR/orfs; build/flow
outside signoff), then compiles its gate netlist (6_final.v: every cell of the routed
block but tap and fill cells, clock tree and repair buffers included) with the kit's cell
models ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog: primitives.v and
sky130_fd_sc_hd.v, functional models; FUNCTIONAL, with UNIT_DELAY = #1 on the flip-flops
and latches so that a register's output changes 1 ns after its clock edge) and
rtl/tb_controller.sv, and runs it on vvp. The testbench binds the controller by its ports
alone (`controller dut (.*)`), so the same test serves the RTL and the netlist unchanged;
its combinational checks sample 1 ns after an input moves, and the kit's functional
gates have no delay.

Prints gl_passed and gl_failures from the test's last line, "N passed, M failed".
Exits non-zero when the flow, the compile or the run fails, or that line is missing.
    python3 flow/gatesim_cmd.py [--no-run] [--work DIR] [--cores N]
--no-run uses the netlist of an earlier run in DIR (make flow-gatesim).
"""
import argparse
import os
import re
import subprocess
import sys

RESULTS = "results/sky130hd/controller/base"


def fail(msg):
    print(f"gatesim_cmd: {msg}")
    sys.exit(1)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--no-run", action="store_true", help="use an earlier run's netlist")
    ap.add_argument("--work", help="the flow's work folder")
    ap.add_argument("--cores", type=int, default=1, help="cores for the flow (default 1)")
    args = ap.parse_args()

    sd = os.environ.get("SIGNOFF_DIR")
    work = os.path.abspath(args.work or (os.path.join(sd, "orfs") if sd else "build/flow"))

    if not args.no_run:
        cmd = ["make", "-s", "-f", "flow/flow.mk", "--no-print-directory", "flow",
               f"FLOW_WORK={work}", f"FLOW_CORES={args.cores}"]
        print("gatesim_cmd: " + " ".join(cmd), flush=True)
        env = {k: v for k, v in os.environ.items()
               if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
        r = subprocess.run(cmd, env=env)
        if r.returncode != 0:
            fail(f"the flow failed (exit {r.returncode}); logs in {work}")

    netlist = os.path.join(work, RESULTS, "6_final.v")
    if not os.path.isfile(netlist):
        fail(f"no gate netlist {netlist}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    models = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    libs = [os.path.join(models, f) for f in ("primitives.v", "sky130_fd_sc_hd.v")]
    for f in libs:
        if not os.path.isfile(f):
            fail(f"missing cell models {f}")

    out = os.path.join(work, "gatesim")
    os.makedirs(out, exist_ok=True)
    vvp = os.path.join(out, "tb_controller_gl.vvp")
    comp = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tb_controller",
            "-o", vvp] + libs + [netlist, "rtl/tb_controller.sv"]
    print("gatesim_cmd: " + " ".join(comp), flush=True)
    r = subprocess.run(comp, capture_output=True, text=True)
    if r.returncode != 0:
        print(r.stdout + r.stderr)
        fail(f"iverilog failed (exit {r.returncode})")

    log = os.path.join(out, "tb_controller_gl.log")
    print(f"gatesim_cmd: vvp -N {vvp} > {log}", flush=True)
    with open(log, "w") as f:
        r = subprocess.run(["vvp", "-N", vvp], stdout=f, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    # the test's own lines: its timing reports and any failed check
    for line in text.splitlines():
        if line.startswith(("FAIL", "attack", "decay", "1 kHz")):
            print(f"test: {line}")
    m = re.search(r"^(\d+) passed, (\d+) failed\s*$", text, re.M)
    if not m:
        print(text[-2000:])
        fail(f"the test printed no 'N passed, M failed' line (vvp exit {r.returncode})")
    passed, failed = int(m.group(1)), int(m.group(2))
    # vvp -N exits 1 when the test stops on a failure; any other exit is a crash
    if r.returncode != 0 and not (r.returncode == 1 and failed > 0):
        fail(f"vvp exited {r.returncode}")
    if passed + failed == 0:
        fail("the test ran no checks")
    print(f"gl_passed = {passed}")
    print(f"gl_failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
