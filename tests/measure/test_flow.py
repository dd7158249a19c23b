"""The report parsing of flow/flow_cmd.py and flow/gatesim_cmd.py, run as signoff runs them
but on an earlier run (--no-run --work DIR), on made-up reports and logs (tests/cases/flow/:
a clean run, one with violations, a garbled one; tests/cases/gatesim_*.log). gatesim's
compiler and simulator are stand-ins that print the case's log and exit with its code."""
import os
import shutil
import stat

import pytest

from conftest import CASES, fails, ok, run

FLOW = "flow/flow_cmd.py"
GATESIM = "flow/gatesim_cmd.py"
RESULTS = "results/sky130hd/controller/base"
LOGS = "logs/sky130hd/controller/base"


def work(tmp_path, case, edit=None):
    """A flow work folder laid out as the flow leaves it, from tests/cases/flow/CASE; EDIT
    maps a file's name to a function of its text."""
    src = os.path.join(CASES, "flow", case)
    w = tmp_path / "orfs"
    (w / RESULTS).mkdir(parents=True)
    (w / LOGS).mkdir(parents=True)
    where = {"report.log": w, "magic_drc.log": w, "6_final.v": w / RESULTS,
             "5_2_route.json": w / LOGS}
    for name, folder in where.items():
        # one gate netlist serves every case (the clean case's)
        base = os.path.join(CASES, "flow", "clean") if name == "6_final.v" else src
        with open(os.path.join(base, name)) as fh:
            text = fh.read()
        if edit and name in edit:
            text = edit[name](text)
        if text is not None:
            (folder / name).write_text(text)
    return str(w)


def flow(tmp_path, case, edit=None):
    return run(FLOW, ["--no-run", "--work", work(tmp_path, case, edit)], tmp_path)


def test_flow_clean(tmp_path):
    f = ok(flow(tmp_path, "clean"))
    assert f["setup_slack_slow_ns"] == pytest.approx(12.35, abs=0.01)
    assert f["setup_slack_fast_ns"] == pytest.approx(15.10, abs=0.01)
    # the worst of both corners: slow for setup, fast for hold
    assert f["setup_slack_ns"] == pytest.approx(12.35, abs=0.01)
    assert f["hold_slack_ns"] == pytest.approx(0.2134, abs=1e-4)
    for k in ("setup_violations", "hold_violations", "drv_violations", "antenna_violations",
              "antenna_net_violations", "route_drc_violations", "magic_drc_violations",
              "drc_violations", "unconstrained_warnings"):
        assert f[k] == 0, k
    assert (f["cells"], f["logic_cells"], f["tap_cells"]) == (412, 352, 60)
    assert f["area_um2"] == pytest.approx(3457, abs=1)
    assert f["utilization_pct"] == pytest.approx(57.6)
    assert f["cmp_to_out_slow_ns"] == pytest.approx(1.834, abs=1e-3)
    # the judged slacks carry the 5 % derate; the ones without it are printed beside
    assert f["setup_slack_noderate_ns"] == pytest.approx(12.90, abs=0.01)
    assert f["hold_slack_noderate_ns"] == pytest.approx(0.2300, abs=1e-4)
    assert f["setup_slack_fast_noderate_ns"] == pytest.approx(15.50, abs=0.01)
    assert f["hold_slack_slow_noderate_ns"] == pytest.approx(0.5400, abs=1e-4)


def test_flow_violations(tmp_path):
    r = flow(tmp_path, "violation")
    f = ok(r)
    # the worst of both corners: fast for setup, slow for hold
    assert f["setup_slack_ns"] == pytest.approx(-0.25)
    assert f["hold_slack_ns"] == pytest.approx(-0.05)
    assert f["setup_violations"] == 3
    assert f["hold_violations"] == 2
    # without the derate the same block has no violation: the derated figures are judged
    assert f["setup_slack_noderate_ns"] == pytest.approx(0.10)
    assert f["hold_slack_noderate_ns"] == pytest.approx(0.01)
    assert (f["setup_violations_noderate"], f["hold_violations_noderate"]) == (0, 0)
    assert f["drv_violations"] == 1
    assert f["antenna_violations"] == 1
    assert f["antenna_net_violations"] == 1
    assert f["route_drc_violations"] == 1
    assert f["magic_drc_violations"] == 2
    assert f["drc_violations"] == 3
    assert "magic drc: 1 Metal1 spacing" in r.out


def test_flow_garbled(tmp_path):
    fails(flow(tmp_path, "garbled"), "did not finish")


def lines_without(prefix):
    return lambda text: "".join(l for l in text.splitlines(True) if not l.startswith(prefix))


@pytest.mark.parametrize("edit, message", [
    ({"report.log": lambda t: t.replace("= 412", "= 412.0")}, "cells = '412.0' is not a number"),
    ({"report.log": lambda t: t.replace("0.2134", "n/a")}, "hold_slack_fast_ns = 'n/a'"),
    ({"report.log": lines_without("report: setup_slack_fast_ns")}, "setup_slack_fast_ns missing"),
    ({"report.log": lambda t: t.replace("setup_endpoints_slow = 41", "setup_endpoints_slow = 0")},
     "no setup endpoints at corner slow"),
    ({"report.log": lines_without("check_antennas done")}, "section check_antennas missing"),
    ({"report.log": lines_without("[INFO ANT-0001]")}, "check_antennas gave no counts"),
    ({"report.log": lambda t: t.replace("Found 0 partially", "Found 1 partially")},
     "1 partially annotated drivers"),
    ({"report.log": lines_without(" _201_/SUM")}, "unannotated drivers not all listed"),
    ({"report.log": lines_without("Found 2 unannotated")}, "parasitic annotation report missing"),
    ({"report.log": lambda t: t.replace("report: done", "[ERROR STA-0001] unknown\nreport: done")},
     r"report.log: \[ERROR STA-0001\]"),
    ({"6_final.v": lambda t: t.replace(".Y());", ".Y(_100_));")}, "drivers without parasitics"),
    ({"6_final.v": lambda t: t.replace("clkload0", "clkload9")}, "no instance clkload0"),
    ({"5_2_route.json": lambda t: t[:40]}, "no detailed-route DRC count"),
    ({"5_2_route.json": lambda t: t.replace("drc_errors", "drc_errs")}, "no detailed-route DRC count"),
    ({"5_2_route.json": lambda t: t.replace(": 0,", ": null,")}, "no detailed-route DRC count"),
    ({"magic_drc.log": lines_without("magic_drc_count")}, "magic_drc.log: no count"),
    ({"magic_drc.log": lambda t: None}, "missing report .*magic_drc.log"),
    ({"report.log": lambda t: ""}, "did not finish"),
    ({"report.log": lines_without("report: derate")}, "the 5 % derate was not applied"),
    ({"report.log": lines_without("report: hold_slack_fast_noderate_ns")},
     "hold_slack_fast_noderate_ns missing"),
    ({"report.log": lines_without("report: setup_noderate at slow")},
     "no worst setup_noderate endpoint at corner slow"),
])
def test_flow_broken(tmp_path, edit, message):
    fails(flow(tmp_path, "clean", edit), message)


def test_flow_check_setup_warnings(tmp_path):
    edit = {"report.log": lambda t: t.replace(
        "check_setup:\n", "check_setup:\nWarning: There is 1 unconstrained endpoint.\n  SELP_EXP\n")}
    f = ok(flow(tmp_path, "clean", edit))
    assert f["unconstrained_warnings"] == 2


# ---- gatesim_cmd.py: the gate-level test's last line -----------------------------------

def gatesim(tmp_path, log, rc):
    """gatesim_cmd.py --no-run on a work folder with a netlist, a stand-in kit with the two
    cell model files, and stand-in iverilog and vvp on PATH: vvp prints LOG and exits RC."""
    w = tmp_path / "orfs"
    (w / RESULTS).mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow", "clean", "6_final.v"), w / RESULTS / "6_final.v")
    models = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models.mkdir(parents=True)
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        (models / name).write_text("// stand-in\n")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    tools = {"iverilog": "#!/bin/sh\nexit 0\n",
             "vvp": f"#!/bin/sh\ncat '{os.path.join(CASES, log)}'\nexit {rc}\n"}
    for name, text in tools.items():
        (bin_ / name).write_text(text)
        (bin_ / name).chmod(stat.S_IRWXU)
    env = {"PATH": f"{bin_}:{os.environ['PATH']}", "PDK_ROOT": str(tmp_path / "pdk")}
    return run(GATESIM, ["--no-run", "--work", str(w)], tmp_path, env)


def test_gatesim_clean(tmp_path):
    f = ok(gatesim(tmp_path, "gatesim_clean.log", 0))
    assert (f["gl_passed"], f["gl_failures"]) == (87, 0)


def test_gatesim_failures(tmp_path):
    r = gatesim(tmp_path, "gatesim_fail.log", 1)
    f = ok(r)
    assert (f["gl_passed"], f["gl_failures"]) == (85, 2)
    assert "test: FAIL decay: SELP_EXP still high" in r.out


@pytest.mark.parametrize("log, rc, message", [
    ("gatesim_garbled.log", 0, "no 'N passed, M failed' line"),
    ("gatesim_clean.log", 1, "vvp exited 1"),
    ("gatesim_fail.log", 139, "vvp exited 139"),
    ("gatesim_none.log", 0, "ran no checks"),
])
def test_gatesim_broken(tmp_path, log, rc, message):
    fails(gatesim(tmp_path, log, rc), message)


def test_gatesim_no_netlist(tmp_path):
    r = run(GATESIM, ["--no-run", "--work", str(tmp_path / "none")], tmp_path)
    fails(r, "no gate netlist")
