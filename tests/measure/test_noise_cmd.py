"""The measurement part of benches/noise_cmd.py, imported: the search of the three on
transmission gates, by their terminal nets, in a schematic's hierarchy and in a flat
extraction (made-up netlists in tests/cases), and in the project's own cells."""
import glob
import os

from conftest import CASES, ROOT, load_module, stops

nc = load_module("benches/noise_cmd.py", "noise_cmd")
N = "msky130_fd_pr__nfet_g5v0d10v5"
P = "msky130_fd_pr__pfet_g5v0d10v5"


def devices(text):
    subs = nc.read_subckts(text)
    ports = subs["processor"][0]
    devs = []
    nc.flatten(subs, "processor", "", {p: p for p in ports}, devs)
    return devs


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_hierarchy():
    devs = devices(read("noise_gates_hier.spice"))
    # 3 gates in each mux3, 2 in mux2, 3 devices a gate, a decoder device in each mux3
    assert len(devs) == 2 * (3 * 3 + 1) + 2 * 3
    out, members = nc.gate(devs, "v2n", "xmuxp")
    assert out == "xmuxp.outs"
    assert sorted(members) == [(f"m.xch.xproc.xmuxp.xswl.xmn.{N}", "n"),
                               (f"m.xch.xproc.xmuxp.xswl.xmp.{P}", "p")]
    out, members = nc.gate(devs, "v2p", "xmuxn")
    assert out == "xmuxn.outs"
    assert {k for _, k in members} == {"n", "p"}
    assert all(".xmuxn.xswl." in name for name, _ in members)
    out, members = nc.gate(devs, "vref_lin", "ref")
    assert out == "ref"
    assert sorted(members) == [(f"m.xch.xproc.xmux2.xswa.xmn.{N}", "n"),
                               (f"m.xch.xproc.xmux2.xswa.xmp.{P}", "p")]


def test_flat_extraction():
    devs = devices(read("noise_gates_flat.spice"))
    out, members = nc.gate(devs, "v2n", "xmuxp")
    assert out == "xmuxp.outs"
    assert sorted(members) == [(f"m.xch.xproc.x142.{N}", "n"), (f"m.xch.xproc.x16.{P}", "p")]
    out, members = nc.gate(devs, "v2p", "xmuxn")
    assert sorted(members) == [(f"m.xch.xproc.x200.{N}", "n"), (f"m.xch.xproc.x201.{P}", "p")]
    out, members = nc.gate(devs, "vref_lin", "ref")
    assert sorted(members) == [(f"m.xch.xproc.x111.{N}", "n"), (f"m.xch.xproc.x300.{P}", "p")]


def test_project_cells():
    # the schematic of the processor as the bench reads it: every cell's subcircuit
    text = ""
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))):
        with open(path) as fh:
            text += fh.read() + "\n"
    devs = devices(text)
    for a, tag, want in (("v2n", "xmuxp", "xmuxp.outs"), ("v2p", "xmuxn", "xmuxn.outs"),
                         ("vref_lin", "ref", "ref")):
        out, members = nc.gate(devs, a, tag)
        assert out == want
        assert {k for _, k in members} == {"n", "p"}


def test_gate_without_pmos(capsys):
    text = read("noise_gates_flat.spice").replace(
        "X201 xmuxn.outs xmuxn.xswl.gb v2p", "X201 xmuxn.outs xmuxn.xswl.gb v2px")
    stops(capsys, "has devices of kinds", nc.gate, devices(text), "v2p", "xmuxn")


def test_gate_two_output_nets(capsys):
    text = read("noise_gates_flat.spice").replace(
        "X200 v2p xmuxn.xswl.g xmuxn.outs", "X200 v2p xmuxn.xswl.g xmuxn.xswl.outs")
    stops(capsys, "2 candidate output nets", nc.gate, devices(text), "v2p", "xmuxn")


def test_gate_missing(capsys):
    stops(capsys, "0 candidate output nets", nc.gate, devices(read("noise_gates_flat.spice")),
          "v9", "xmuxq")


def test_port_count_mismatch(capsys):
    text = read("noise_gates_hier.spice").replace("Xmux2 VREF_LIN VREF_EXP REF CMS VDD GND mux2",
                                                  "Xmux2 VREF_LIN VREF_EXP REF VDD GND mux2")
    stops(capsys, "port count of xmux2", devices, text)


def test_mos_terminals(capsys):
    text = read("noise_gates_flat.spice").replace(
        "X677 xmuxp.xswl.well xmuxp.xswl.gb v2n xmuxp.xswl.well", "X677 xmuxp.xswl.well v2n")
    stops(capsys, "unparsed MOS instance", devices, text)
