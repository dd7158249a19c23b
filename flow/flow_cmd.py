#!/usr/bin/env python3
"""The flow bench (command bench `flow`): the controller through OpenROAD's flow to
sky130hd, and its figures.

Runs `make -f flow/flow.mk flow-sta flow-drc` with the work folder in the run folder
($SIGNOFF_DIR/orfs; build/flow outside signoff): the whole flow afresh (flow/config.mk),
then the routed block's timing, antennas, cells and area (flow/report.tcl) and the kit's
Magic rule deck over its GDS (flow/magic_drc.tcl). Prints, as "name = number":

  setup_slack_slow_ns, setup_slack_fast_ns, setup_slack_ns (worst of both), and the same
  for hold, with the 5 % derate (late paths x 1.05, early x 0.95, cells and nets);
  setup_violations and hold_violations (violating endpoints, both corners, derated); the
  same figures without the derate, named *_noderate*;
  drv_violations (Liberty's slew and capacitance limits); route_drc_violations (the
  detailed router's own check), magic_drc_violations (the kit's Magic deck, cells
  included) and drc_violations (their sum); antenna_violations (violating pins of
  OpenROAD's check_antennas); cells, logic_cells, area_um2 (every instance but fill
  cells, tap cells included), die and core sizes, utilization_pct; cmp_to_out_slow_ns
  (comparators to selects and REQ_HI at the slow corner, against the SDC's 5 ns bound).

Exits non-zero when the flow fails or a report, section or figure is missing or
unparsed.
    python3 flow/flow_cmd.py [--no-run] [--work DIR] [--cores N]
--no-run reads the reports of an earlier run in DIR (make flow-report).
"""
import argparse
import json
import os
import re
import subprocess
import sys

RESULTS = "results/sky130hd/controller/base"
LOGS = "logs/sky130hd/controller/base"


def fail(msg):
    print(f"flow_cmd: {msg}")
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"missing report {path}")
    with open(path) as f:
        return f.read()


def report_figures(text):
    """The "report: NAME = VALUE" lines of flow/report.tcl."""
    figs = {}
    for m in re.finditer(r"^report: (\S+) = (\S+)\s*$", text, re.M):
        figs[m.group(1)] = m.group(2)
    if not re.search(r"^report: done\s*$", text, re.M):
        fail("report.log: flow/report.tcl did not finish (no 'report: done')")
    return figs


def number(figs, name, kind=float):
    if name not in figs:
        fail(f"report.log: figure {name} missing")
    try:
        return kind(figs[name])
    except ValueError:
        fail(f"report.log: figure {name} = {figs[name]!r} is not a number")


def section(text, name):
    """Lines between "NAME:" and "NAME done" of report.log."""
    m = re.search(rf"^{name}:\s*$(.*?)^{name} done\s*$", text, re.M | re.S)
    if not m:
        fail(f"report.log: section {name} missing")
    return m.group(1)


def loaded_drivers(netlist, pins):
    """Of the driver pins INST/PIN, those whose net reaches another pin in the netlist."""
    text = read(netlist)
    uses = {}
    conns = {}
    for m in re.finditer(r"^\s*(\S+)\s+(\\\S+|\S+)\s*\((.*?)\);", text, re.M | re.S):
        inst = m.group(2).lstrip("\\")
        pinmap = {}
        for c in re.finditer(r"\.(\w+)\(([^()]*)\)", m.group(3)):
            net = c.group(2).strip()
            pinmap[c.group(1)] = net
            if net:
                uses[net] = uses.get(net, 0) + 1
        conns[inst] = pinmap
    # a port is a use too
    for m in re.finditer(r"^\s*(?:input|output|inout)\s+(?:\[[^]]*\]\s*)?(\S+?);", text, re.M):
        uses[m.group(1)] = uses.get(m.group(1), 0) + 1
    loaded = []
    for p in pins:
        inst, _, pin = p.rpartition("/")
        if inst not in conns:
            fail(f"{netlist}: no instance {inst} (unannotated driver {p})")
        net = conns[inst].get(pin, "")
        if net and uses.get(net, 0) > 1:
            loaded.append(p)
    return loaded


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--no-run", action="store_true", help="read an earlier run's reports")
    ap.add_argument("--work", help="the flow's work folder")
    ap.add_argument("--cores", type=int, default=1, help="cores for the flow (default 1)")
    args = ap.parse_args()

    sd = os.environ.get("SIGNOFF_DIR")
    work = args.work or (os.path.join(sd, "orfs") if sd else "build/flow")
    work = os.path.abspath(work)

    if not args.no_run:
        cmd = ["make", "-s", "-f", "flow/flow.mk", "--no-print-directory", "flow-sta", "flow-drc",
               f"FLOW_WORK={work}", f"FLOW_CORES={args.cores}"]
        print("flow_cmd: " + " ".join(cmd), flush=True)
        env = {k: v for k, v in os.environ.items()
               if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
        r = subprocess.run(cmd, env=env)
        if r.returncode != 0:
            fail(f"the flow failed (exit {r.returncode}); logs in {work}")

    # ---- timing, drive limits, antennas, cells: flow/report.tcl -----------------------
    rep = read(os.path.join(work, "report.log"))
    figs = report_figures(rep)
    for line in rep.splitlines():
        if re.match(r"\s*(Error|\[ERROR)", line):
            fail(f"report.log: {line.strip()}")

    # the SDC reaches every path: check_setup prints nothing when it is clean
    cs = [l for l in section(rep, "check_setup").splitlines() if l.strip()]
    unconstrained = len(cs)
    for l in cs:
        print(f"check_setup: {l}")

    # the parasitics: every driver annotated, but those that drive nothing (the flow's dummy
    # clock loads, a half adder's unused sum)
    m = re.search(r"Found (\d+) unannotated drivers\.(.*?)Found (\d+) partially", rep, re.S)
    if not m:
        fail("report.log: parasitic annotation report missing")
    if int(m.group(3)) != 0:
        fail(f"report.log: {m.group(3)} partially annotated drivers")
    pins = [l.strip() for l in m.group(2).split("\n") if l.strip()]
    if len(pins) != int(m.group(1)):
        fail("report.log: unannotated drivers not all listed")
    loaded = loaded_drivers(os.path.join(work, RESULTS, "6_final.v"), pins)
    if loaded:
        fail("drivers without parasitics: " + " ".join(loaded))

    # the slacks with the 5 % derate (the figures judged) and without it (printed beside)
    if not re.search(r"^report: derate late 1\.05 early 0\.95, cells and nets\s*$", rep, re.M):
        fail("report.log: the 5 % derate was not applied (no 'report: derate' line)")
    corners = ["slow", "fast"]
    out = {}
    for suffix in ("", "_noderate"):
        for kind in ("setup", "hold"):
            worst = None
            nviol = 0
            for c in corners:
                s = number(figs, f"{kind}_slack_{c}{suffix}_ns")
                n = number(figs, f"{kind}_violations_{c}{suffix}", int)
                e = number(figs, f"{kind}_endpoints_{c}{suffix}", int)
                if e == 0:
                    fail(f"no {kind} endpoints at corner {c}")
                out[f"{kind}_slack_{c}{suffix}_ns"] = s
                worst = s if worst is None else min(worst, s)
                nviol += n
                ep = re.search(rf"^report: {kind}{suffix} at {c}: worst endpoint (\S+)", rep, re.M)
                if not ep:
                    fail(f"report.log: no worst {kind}{suffix} endpoint at corner {c}")
                print(f"{kind}{suffix} at {c}: worst endpoint {ep.group(1)}, {e} endpoints timed")
            out[f"{kind}_slack{suffix}_ns"] = worst
            out[f"{kind}_violations{suffix}"] = nviol
    out["drv_violations"] = (number(figs, "max_slew_violations", int)
                             + number(figs, "max_cap_violations", int))
    out["unconstrained_warnings"] = unconstrained

    ant = section(rep, "check_antennas")
    mn = re.search(r"Found (\d+) net violations", ant)
    mp = re.search(r"Found (\d+) pin violations", ant)
    if not (mn and mp):
        fail("report.log: check_antennas gave no counts")
    out["antenna_net_violations"] = int(mn.group(1))
    out["antenna_violations"] = int(mp.group(1))

    # ---- DRC: the router's own count and the kit's Magic deck -------------------------
    rj = os.path.join(work, LOGS, "5_2_route.json")
    try:
        route = json.loads(read(rj))
        out["route_drc_violations"] = int(route["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError) as e:
        fail(f"{rj}: no detailed-route DRC count ({e!r})")
    mg = read(os.path.join(work, "magic_drc.log"))
    m = re.search(r"^magic_drc_count: (\d+)\s*$", mg, re.M)
    if not m:
        fail("magic_drc.log: no count (flow/magic_drc.tcl did not finish)")
    out["magic_drc_violations"] = int(m.group(1))
    for l in re.findall(r"^magic_drc_rule: (.*)$", mg, re.M):
        print(f"magic drc: {l}")
    out["drc_violations"] = out["route_drc_violations"] + out["magic_drc_violations"]

    # ---- size ------------------------------------------------------------------------
    for name in ("cells", "logic_cells", "tap_cells"):
        out[name] = number(figs, name, int)
    for name in ("area_um2", "die_w_um", "die_h_um", "core_area_um2", "utilization_pct",
                 "cmp_to_out_slow_ns"):
        out[name] = number(figs, name)

    for k, v in out.items():
        if isinstance(v, int):
            print(f"{k} = {v}")
        else:
            print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
