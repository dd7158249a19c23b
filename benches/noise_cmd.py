#!/usr/bin/env python3
"""Command bench `noise` (row snr; design review R7): writes the noise deck for the netlist
that signoff hands it, runs ngspice, then the post script benches/noise.py.

The R7 correction replaces the channel noise of the three transmission gates that are on in
linear mode (mux3_p's and mux3_n's linear gates, mux2's VREF_LIN gate) by 4kT gds |Z|^2.
On the schematic each gate is one NMOS and one PMOS instance; on the drawn processor the
extraction is flat, renumbers the devices and gives one device a finger. So the devices
are found here by their terminal nets, in either netlist:
  mux3_p's linear gate  between V2N and mux3_p's output node OUTS
  mux3_n's linear gate  between V2P and mux3_n's output node OUTS
  mux2's A gate         between VREF_LIN and REF
The processor's subcircuit is flattened from $SIGNOFF_NETLIST (or cells/processor.spice
when the netlist has no processor), every kit MOS instance gets the name ngspice gives it
(m.xch.xproc.<path>.msky130_fd_pr__...), and those whose drain and source are the two
nets of a gate are that gate's devices. The template benches/noise.sp gets their gds reads
at @SWITCHES@ and the OUTS node names at @OUTS_P@ / @OUTS_N@.

Stops (exit 1) when a gate has no device, when a gate has no NMOS or no PMOS, when ngspice
fails, or when noise.py stops.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_g5v0d10v5$")


def die(msg):
    print(f"noise_cmd.py: error: {msg}")
    sys.exit(1)


def read_subckts(text):
    """{name: (ports, [instance tokens])} from SPICE text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subs, cur = {}, None
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif key == ".ends":
            cur = None
        elif cur is not None and key.startswith("x"):
            subs[cur][1].append(tok)
    return subs


def flatten(subs, name, prefix, netmap, out):
    """Kit MOS instances under subcircuit NAME: (ngspice name, kind, d, g, s), nets as
    ngspice names them under xch.xproc (x1.n in the schematic's hierarchy; the flat
    extraction's own net names, x1_n for x1/n, pass through as they are)."""
    ports, insts = subs[name]
    for tok in insts:
        inst = tok[0].lower()
        nets = [t for t in tok[1:] if "=" not in t]
        model = nets[-1].lower()
        nets = [n.lower() for n in nets[:-1]]

        def net(n):
            if n in netmap:
                return netmap[n]
            if n in ("0", "gnd"):
                return n
            return prefix + n
        m = KIT_MOS.match(model)
        if m:
            if len(nets) != 4:
                die(f"unparsed MOS instance {' '.join(tok)}")
            d, g, s = (net(x) for x in nets[:3])
            out.append((f"m.xch.xproc.{prefix}{inst}.msky130_fd_pr__{m.group(1)}fet_g5v0d10v5",
                        m.group(1), d, g, s))
        elif model in subs:
            sub_ports = subs[model][0]
            if len(sub_ports) != len(nets):
                die(f"port count of {inst} ({model}) does not match")
            flatten(subs, model, f"{prefix}{inst}.", dict(zip(sub_ports, (net(x) for x in nets))),
                    out)


def gate(devs, a, tag):
    """The transmission gate from net A to its output net (a name holding TAG that ends in
    OUTS, or REF): the output net and its devices (name, kind). The output node OUTS of
    each mux3 is the net that the linear gate shares with the series resistors, found as
    the non-A terminal of the devices whose other terminal is A. Stops unless exactly one
    such output net is found and its devices are of both kinds."""
    found = {}
    for name, kind, d, g, s in devs:
        other = s if d == a else d if s == a else None
        if other is None or other == a:
            continue
        if tag in other and (other.endswith("outs") or other == "ref"):
            found.setdefault(other, []).append((name, kind))
    if len(found) != 1:
        die(f"the gate from {a} ({tag}): {len(found)} candidate output nets {sorted(found)}")
    (outnet, members), = found.items()
    kinds = {k for _, k in members}
    if kinds != {"n", "p"}:
        die(f"the gate from {a} to {outnet} has devices of kinds {sorted(kinds)} only")
    return outnet, members


def main():
    sdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (sdir and header and netlist):
        die("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    with open(netlist) as fh:
        net_text = fh.read()
    subs = read_subckts(net_text)
    own_processor = "processor" not in subs
    if own_processor:
        with open(os.path.join(ROOT, "cells", "processor.spice")) as fh:
            subs.update(read_subckts(fh.read()))
    if "processor" not in subs:
        die("no subcircuit processor")
    ports = subs["processor"][0]
    devs = []
    flatten(subs, "processor", "", {p: p for p in ports}, devs)
    if not devs:
        die("no MOS device found in the processor")

    outs_p, gp = gate(devs, "v2n", "xmuxp")
    outs_n, gn = gate(devs, "v2p", "xmuxn")
    ref, gr = gate(devs, "vref_lin", "ref")
    lines = ["* on-gate devices found by benches/noise_cmd.py (terminal nets)"]
    k = 0
    first = True
    for members, zfile in ((gp, "zp.dat"), (gn, "zn.dat"), (gr, "zr.dat")):
        for name, _ in members:
            k += 1
            lines.append(f"let g{k} = @{name}[gds]")
            redirect = ">" if first else ">>"
            first = False
            lines.append(f'echo "{name} $&g{k} {zfile}" {redirect} switches.txt')
    print(f"# on gates: mux3_p {len(gp)} devices to {outs_p}, mux3_n {len(gn)} to {outs_n}, "
          f"mux2 {len(gr)} to {ref}")

    with open(os.path.join(ROOT, "benches", "noise.sp")) as fh:
        tmpl = fh.read().splitlines()
    deck = [tmpl[0], f".include {header}", f".include {netlist}"]
    for line in tmpl[1:]:
        if line.startswith("*"):
            if line.strip() == "* @SWITCHES@":
                deck.extend(lines)
            else:
                deck.append(line)
            continue
        if line.strip().lower() == ".include $root/cells/processor.spice" and not own_processor:
            continue
        line = line.replace("$ROOT", ROOT).replace("@OUTS_P@", "xch.xproc." + outs_p)
        line = line.replace("@OUTS_N@", "xch.xproc." + outs_n)
        deck.append(line)
    deck_path = os.path.join(sdir, "noise_run.sp")
    with open(deck_path, "w") as fh:
        fh.write("\n".join(deck) + "\n")

    # ngspice's settings for this kit, as signoff gives its own decks (spice/.spiceinit of
    # the run's folder tree)
    up = sdir
    init = None
    while up and up != "/":
        cand = os.path.join(up, "spice", ".spiceinit")
        if os.path.exists(cand):
            init = cand
            break
        up = os.path.dirname(up)
    if init is None:
        die("spice/.spiceinit not found above the run folder")
    shutil.copy(init, os.path.join(sdir, ".spiceinit"))
    with open(os.path.join(sdir, "noise_run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck_path], cwd=sdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    with open(os.path.join(sdir, "noise_run.log")) as fh:
        text = fh.read()
    if rc != 0 or re.search(r"^\s*Error|simulation interrupted|fatal", text, re.I | re.M):
        die(f"ngspice failed (exit {rc}); see {sdir}/noise_run.log")
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise.py")],
                          cwd=sdir, env=dict(os.environ, SIGNOFF_DIR=sdir))
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
