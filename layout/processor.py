#!/usr/bin/env python3
"""Layout of the Rebrail processor (cells/processor.spice), drawn with klayout.db.

    $PYTHON_EXE layout/processor.py OUTDIR [CELL ...]     writes OUTDIR/CELL.gds

Cells (BLOCKS, drawn by default, each written with its sub-cells): divider,
ladder, preamp, comparator, levelshift, mux2, mux3 and processor, the top cell:
every block of cells/processor.spice placed as an instance and wired (see
processor()). mux3_sw and mux2_sw, the muxes' switch cells, are drawn alone only
when named. Not product blocks, and drawn only when named: selftest_mos (three
transistors that prove the MOS primitives), selftest_prow, selftest_nrow and
selftest_ndum (the row primitive), each checked by DRC and LVS against a small
schematic kept with the run, outside the project's sources. The kit's KLayout
PCell library is not used: every device is drawn from the layers that the kit's
Magic technology file reads (sky130A.tech, its GDS input rules and `device`
lines). Sections: primitives, divider and ladder (helper L1); the preamp (L2);
the level shifter and muxes (L3); the comparator (L4); the top cell (L5).

For the helpers who add blocks
------------------------------
All coordinates are integers in nm (database unit 1 nm) on the 5 nm grid. A
primitive returns a Part: part.cell (a klayout.db.Cell, reused when the same
sizes are asked again) and part.pins, {name: [(metal, db.Box), ...]}, in the
part's own coordinates. place() puts a Part into a parent cell and returns the
pins moved into the parent's coordinates.

  mos(ly, "n"|"p", w, l, nf=1, taps="b", straps=True)   w, l in um, nf fingers
      nfet/pfet_g5v0d10v5, gates vertical, fingers along x with shared S/D
      diffusion; the S/D columns alternate S, D, S, ... from the left (both ends
      S when nf is even). Diffusion spans y 0..W, x 0..nf*(L+0.29)+0.29.
      pins: G  [met1 bar above the diffusion, all gates joined in poly]
            S  straps=True: [met1 bar below the diffusion] + source columns
               straps=False: the met1 source columns only
            D  straps=True: [met2 bar across the middle] + drain columns (met1)
               straps=False: the met1 drain columns only
            B  met1 of the body taps (p-tap for "n": the substrate; n-tap for
               "p": the device's own n-well), absent when taps="".
      taps: any of "b" (row below), "t" (row above the gate bar), "l", "r"
      (columns); "tblr" is a ring. A PMOS always gets its own n-well and HVI;
      wells of PMOS on one body net may overlap, wells on different nets must
      be 2.0 um apart (Magic nwell.8 for HV wells). Every diffusion must lie
      within 15 um of a tap contact of its kind (LU.2, LU.3): use "tb" for
      W > 14 um and columns "lr" for W > 28 um with few fingers.
  res_unit(ly, w, l, implants=True)     res_high_po, body vertical, x 0..w
      pins: A [met1 head, bottom], B [met1 head, top]. The body terminal is the
      substrate under it (Magic's xhrpoly takes `nwell,pwell,space/w`), GND
      through a p-tap ring. l is the schematic's l: the drawn POLYRES length
      equals it (see RES_HEAD). implants=False when the caller covers a row of
      units with one RPM, PSDM and NPC (RPM space 0.84, rpm.2).
  res_block(cell, units, w, l, space, ports, ...)   a row of units with dummies,
      its met2 tracks and a p-tap ring (GND); see divider() and ladder().
  mim_cap(ly, w, l)                     cap_mim_m3_1, CAPM x 0..w, y 0..l
      pins: top [met4 plate, the first terminal in LVS], bot [met3 plate]
  tap_ring(ly, x0, y0, x1, y1, kind="p", hv=False)    guard ring inside the box
      pins: B [four met1 sides]
  stack(cell, box, lo, hi)     cuts and metals between two of li met1 met2 met3
      met4 inside box (box >= 0.38 um square for every level; 0.5 um for met3,
      met4 area). Returns box.
  label(cell, metal, box, text)   text on the metal's label purpose and a pin
      shape on its pin purpose: every port is labelled on metal in the top cell.
  close_gaps(cell, layer, gap)    fills gaps narrower than gap between shapes of
      a marker or implant layer (HVI 0.7, HVNTM 0.7, NSDM/PSDM 0.38, NPC 0.27,
      RPM 0.84) after devices are placed side by side; never for NWELL.
      main() runs it on every block's top cell before writing the GDS.

Preamp primitives (mos() joins every gate of a device in one poly bar and every
drain on one met2 bar, which an interleaved pair cannot use):

  Strip(kind, w, l, cols, gates, body)   one diffusion strip: len(gates) fingers
      of w x l um; cols[j] is the net of S/D column j (len(gates) + 1 of them,
      left to right; None leaves the diffusion between two gates of a series
      stack uncontacted), gates[i] the net of finger i ("~" ties a dummy's gate
      to the body through the well's tap column, which needs the finger at the
      end of its well). Neighbouring fingers on one gate net share one poly bar
      and one met1 pad.
  mos_row(ly, name, kind, strips)      one row of strips, bottom-aligned, in
      wells by body net (PMOS: each body net its own n-well, 2.0 um from the
      next, nwell.8 for HV wells; NMOS: one p-tap frame on GND). Each well has a
      tap frame: a strip below the diffusions, a column at each end and, where a
      strip is wider than 14 um, a strip above the gates. Every contacted S/D
      column runs down in met1 across the bottom strip (li only, with an mcon
      where the column is on the body net) to a met2 track of its net in the
      channel below the row; every gate pad runs up in met1 to a met2 track of
      its net in the channel above. Returns a Row: cell and tracks
      [(channel, net, y, x0, x1)].
  res_array(ly, name, units, w, l, space, ports)   a resistor row in its GND
      ring, as res_block, with each port's track run to the side asked for
      (res_row_r).
  cap_row(ly, name, groups)            MIM capacitors side by side in groups on
      one bottom plate, each plate net on a met2 track in the channel below.

Level shifter and multiplexer primitives (levelshift is a sub-cell of both
muxes; mux2_sw and mux3_sw are drawn once and placed side by side, unrotated and
unmirrored, so every switch of a mux has one layout and one orientation):

  logic_block(cell, bottom, top, ports, exts, ...)   the wiring of every logic
      part: an NMOS row (gates up, a GND p-tap strip below), a row mirrored
      above it (gates down, each run of one body under its own tap strip: PMOS
      in their wells, or NMOS such as a switch) and a channel between. Every net
      is one straight horizontal met3 track; every pin reaches its track by one
      straight met2 drop (via1 at the device, via2 at the track). Pins come at
      the channel from below and from above, so where two of different nets
      share an x (within 0.38 um) the lower one's track must lie lower: the
      tracks are ordered by those constraints (a cycle is an error, mended by
      placement) and packed left to right. Columns on a row's rail net go to the
      rail in met1; facing columns of neighbouring devices on one net (series
      stacks) are joined in met1 and need no track. A GND p-tap ring encloses
      the block; HVI covers it.
  Dev, Gap, Ext       row elements: a device (the nets of its S/D columns from
      the left), a space (with drops through it to the block's edge) and a pin
      that the caller draws (a sub-block's port brought to the channel on met2).
  detector(cell, x0)  levelshift's six 0.42/20 devices stacked in the bottom
      row, chained in met1.
  switch_straps       a transmission gate's IN and OUT: met2 bars over the
      diffusion, met3 straps.
  mux_sw(ly, name, big)   mux2_sw / mux3_sw; mux_block(...) a mux from level
      shifters, switch cells and the decode; res_bank(...) resistors in
      parallel in a p-tap ring.
  supply_rail, via1_pad, via2_pad, info_of   met2 supply rails; cuts with their
      pads; positions of drawn sub-blocks.

Comparator: input_pair(ly, w, l), the four-finger PMOS pair IN TH TH IN with a
dummy at each end on one diffusion; wiring helpers via(cell, x, y, lo, hi) (a
stack of cuts under 0.5 um pads), hwire, vwire, drop (a met3 drop between two
met2 landings), stub, v1, tap_via.

Top cell: block_pins(cell) reads a block's ports from its labels; Inst places a
block by its outline (mirror_y: a mirror image about a vertical line); Channel
plans and draws the met2 tracks between met3 lanes; gnd_bridge joins two
blocks' GND rings in met1.
"""
import collections
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers (GDS numbers as in KLayout's sky130A.map and Magic's GDS input rules)
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvntm": (125, 20),
}
LABEL, PIN = 5, 16                     # text and pin purposes of a metal
METALS = ["li", "met1", "met2", "met3", "met4"]
# cut between METALS[i] and METALS[i+1]: (layer, size, space, enclosure by both metals)
CUTS = [
    ("mcon", 170, 190, 60),   # ct.1 0.17, ct.2 0.19; met1 over mcon 0.03, 0.06 one way (m1.4, m1.5)
    ("via1", 150, 170, 85),   # via.1a 0.15, via.2 0.17; met1 and met2 0.055, 0.085 two edges (via.4a/5a, m2.4/5)
    ("via2", 200, 200, 85),   # via2.1a 0.2, via2.2 0.2; met2 0.04/0.085 (via2.4/5), met3 0.065 (m3.4)
    ("via3", 200, 200, 90),   # via3.1 0.2, via3.2 0.2; met3 0.06/0.09 (via3.4/5), met4 0.065 (m4.3)
]

# ---------------------------------------------------------------------------
# MOS (nfet_g5v0d10v5, pfet_g5v0d10v5): Magic's mvnfet/mvpfet = DIFF under POLY
# with NSDM/PSDM and HVI (and NWELL for the pfet)
# ---------------------------------------------------------------------------
CUT = 170          # licon and mcon size (licon.1, ct.1)
CUT_PITCH = 360    # licon.2 asks 0.17; 0.19 so that the mcon (ct.2) stack on the licons
SD = 290           # S/D diffusion: 0.06 licon to gate (licon.11, 0.055) + 0.17 + 0.06 diff over licon (licon.5c)
SD_END = 80        # diff over the end licons along the width: 0.04 (licon.5a), 0.08 kept
GATE_EXT = 130     # poly past the diffusion on the far side (poly.8)
PC_N = 190         # gate licon to N diffusion (licon.14)
PC_P = 235         # gate licon to P diffusion (licon.9 + psdm.5a)
POLY_OVER_PC = 80  # poly over the gate licon, one direction (licon.8a)
NPC_OVER_PC = 100  # NPC over a poly licon: 0.1, as Magic writes NPC around its poly contacts
LI_OVER_CUT = 80   # li over licon in one direction (li.5)
M1_COL = 290       # met1 of a S/D column: mcon + 0.06 each side (m1.5); >= 0.26 for via1
SDM_OVER = 125     # NSDM/PSDM over diffusion and tap (nsd/psd 0.125)
HVI_OVER = 185     # HVI over diffusion (Magic grows HV diffusion by 0.185 into HVI)
HVNTM_OVER = 185   # HVNTM over HV N diffusion: 0.185 (hvntm.3), as Magic writes HVNTM
NWELL_OVER = 330   # N-well over HV P diffusion and HV N tap (diff/tap.17, diff/tap.19)
TAP_W = 290        # tap row: licon + 0.06 each side; 0.12 along the row (licon.7)
# tap rows and columns sit 0.66 um from the diffusion: more than 0.37 (diff/tap.15b) and room for
# the source strap (met1, 0.2 .. 0.5 um below the diffusion) with 0.19 um of met1 space each side
TAP_GAP = 660
S_BAR = (-500, -200)   # source strap (met1) below the diffusion
TOP_TAP = 405          # top tap row starts this far above the gate licon's lower edge: the gate
#                        licon ends at +0.17 and keeps 0.235 from P tap (licon.9 + psdm.5a; 0.19 from
#                        any diffusion, licon.14); poly bar ends at +0.25 (poly to tap 0.055, poly.5)

# res_high_po (Magic's xhrpoly = POLY and RPM and POLYRES and PSDM and NPC; its ends,
# xpc, are the POLY under RPM outside POLYRES, grown 0.08 into POLYRES)
RES_HEAD = 2080    # poly past POLYRES: xpc must extend the resistor by 2.16 (licon.1c + li.5), 0.08 of it
#                    inside POLYRES. Magic reports l = (POLYRES length - 0.16) + 0.16: the drawn
#                    POLYRES length is the schematic's l (widths other than 0.35 .. 5.73 keep the
#                    generic name sky130_fd_pr__res_high_po)
RES_CUT = (190, 2000)   # poly resistor licon 0.19 x 2.0 (licon.1b, licon.1c)
RES_CUT_SPACE = 520     # between them, as Magic cuts them (licon.2b asks 0.35)
RES_CUT_BORDER = 80     # xpc over its licon
RPM_OVER = 200     # RPM over the resistor poly (rpm.3); RPM at least 1.27 wide (rpm.1a)
RPSDM_OVER = 110   # PSDM over the resistor poly, as Magic draws it
RNPC_OVER = 95     # NPC over the resistor poly, as Magic draws it
# cap_mim_m3_1 (Magic's mimcap = MET3 and CAPM; mimcc = VIA3 over CAPM, the top plate contact)
M3_OVER_CAPM = 200   # met3 over CAPM (capm.3 0.14)
CAPM_OVER_V3 = 200   # CAPM over via3 (capm.4 0.14)
M4_IN_CAPM = 100     # met4 top plate inside CAPM, over the via3 array by 0.1 (m4.3 0.065)
MIM_V3_PITCH = 1000  # top plate via3 every 1 um (via3.2 0.2)


def nm(um):
    """um -> nm on the 5 nm grid."""
    v = int(round(um * 1000))
    if v % 5:
        raise ValueError(f"{um} um is off the 5 nm grid")
    return v


def snap(v):
    return v // 5 * 5


class Part:
    def __init__(self, cell):
        self.cell, self.pins = cell, collections.defaultdict(list)

    def add(self, name, metal, box):
        self.pins[name].append((metal, box))


class Placed:
    def __init__(self, part, trans):
        self.part, self.trans = part, trans
        self.pins = {n: [(m, b.transformed(trans)) for m, b in v] for n, v in part.pins.items()}
        self.bbox = part.cell.bbox().transformed(trans)

    def box(self, name, i=0):
        return self.pins[name][i][1]


def place(parent, part, x, y, rot=0, mirror=False):
    """Put part into parent at (x, y) nm, rotated rot degrees (0, 90, 180, 270), mirrored in x first."""
    t = db.Trans(rot // 90, mirror, x, y)
    parent.insert(db.CellInstArray(part.cell.cell_index(), t))
    return Placed(part, t)


def layer(ly, name, purpose=None):
    num, dt = LAYERS[name]
    return ly.layer(num, dt if purpose is None else purpose)


def rect(cell, name, x0, y0, x1, y1):
    b = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell.layout(), name)).insert(b)
    return b


def rbox(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def grown(box, d, dy=None):
    return box.enlarged(d, d if dy is None else dy)


def cut_array(cell, name, box, size, space, enc):
    """Centred array of size x size cuts inside box less enc; at least one, or ValueError."""
    x0, y0, x1, y1 = box.left + enc, box.bottom + enc, box.right - enc, box.top - enc
    nx, ny = (x1 - x0 - size) // (size + space) + 1, (y1 - y0 - size) // (size + space) + 1
    if x1 - x0 < size or y1 - y0 < size:
        raise ValueError(f"no room for a {name} in {box}")
    ox = snap((x1 - x0 - (nx * size + (nx - 1) * space)) // 2)
    oy = snap((y1 - y0 - (ny * size + (ny - 1) * space)) // 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + ox + i * (size + space), y0 + oy + j * (size + space)
            rect(cell, name, x, y, x + size, y + size)
    return nx * ny


def stack(cell, box, lo, hi):
    """Metals lo..hi over box and the cuts between them (li, met1, met2, met3, met4)."""
    a, b = METALS.index(lo), METALS.index(hi)
    for i in range(a, b + 1):
        rbox(cell, METALS[i], box)
    for i in range(a, b):
        name, size, space, enc = CUTS[i]
        cut_array(cell, name, box, size, space, enc)
    return box


def label(cell, metal, box, text):
    ly = cell.layout()
    num = LAYERS[metal][0]
    cell.shapes(ly.layer(num, PIN)).insert(box)
    cell.shapes(ly.layer(num, LABEL)).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))


def close_gaps(cell, name, gap):
    """Fill gaps narrower than gap between shapes of one marker or implant layer (all levels)."""
    li = layer(cell.layout(), name)
    region = db.Region(cell.begin_shapes_rec(li)).merged()
    filled = region.sized(gap // 2).sized(-(gap // 2)) - region
    cell.shapes(li).insert(filled)


def _cached(ly, name, build):
    cached = getattr(ly, "_parts", None)
    if cached is None:
        cached = ly._parts = {}
    if name not in cached:
        cached[name] = build(ly.create_cell(name))
    return cached[name]


# ---------------------------------------------------------------------------
# primitives
# ---------------------------------------------------------------------------
def _tap_strip(cell, part, kind, box, horizontal, skip=(0, 0)):
    """A tap strip (TAP + implant) with licon, li, mcon and met1 along it; adds a B pin.
    skip: lengths at the (low, high) end left without cuts, where a crossing strip has its own."""
    rbox(cell, "tap", box)
    rbox(cell, "psdm" if kind == "p" else "nsdm", grown(box, SDM_OVER))
    if horizontal:
        yc = box.center().y
        # tap over licon 0.12 along the strip (licon.7)
        cbox = db.Box(box.left + 120, yc - CUT // 2, box.right - 120, yc + CUT // 2)
        n = cut_array(cell, "licon", cbox, CUT, CUT_PITCH - CUT, 0)
        cut_array(cell, "mcon", cbox, CUT, CUT_PITCH - CUT, 0)
        rbox(cell, "li", grown(cbox, LI_OVER_CUT, 0))
        m1 = rbox(cell, "met1", grown(cbox, 60, 30))
    else:
        xc = box.center().x
        cbox = db.Box(xc - CUT // 2, box.bottom + 120 + skip[0], xc + CUT // 2, box.top - 120 - skip[1])
        n = cut_array(cell, "licon", cbox, CUT, CUT_PITCH - CUT, 0)
        cut_array(cell, "mcon", cbox, CUT, CUT_PITCH - CUT, 0)
        rbox(cell, "li", grown(cbox, 0, LI_OVER_CUT))
        m1 = rbox(cell, "met1", grown(cbox, 30, 60))
    part.add("B", "met1", m1)
    return n


def mos(ly, kind, w, l, nf=1, taps="b", straps=True):
    """nfet_g5v0d10v5 ("n") or pfet_g5v0d10v5 ("p"): nf fingers of w x l um. See the module text."""
    W, L = nm(w), nm(l)
    if W < 420 or L < 500:
        raise ValueError("g5v0d10v5 needs W >= 0.42 (diff/tap.2) and L >= 0.5 (poly.13)")
    name = f"{kind}fet_g5v0d10v5_w{W}_l{L}_nf{nf}_{taps or 'x'}{'_s' if straps else ''}"

    def build(cell):
        part = Part(cell)
        pitch = L + SD
        X = nf * pitch + SD
        pc = PC_N if kind == "n" else PC_P
        rect(cell, "diff", 0, 0, X, W)
        # S/D columns: licon, li, mcon, met1
        nc = (W - 2 * SD_END - CUT) // CUT_PITCH + 1
        span = CUT + (nc - 1) * CUT_PITCH
        y0 = snap((W - span) // 2)
        yc = snap(W // 2)
        cols = []
        for j in range(nf + 1):
            xc = j * pitch + SD // 2
            cbox = db.Box(xc - CUT // 2, y0, xc + CUT // 2, y0 + span)
            cut_array(cell, "licon", cbox, CUT, CUT_PITCH - CUT, 0)
            cut_array(cell, "mcon", cbox, CUT, CUT_PITCH - CUT, 0)
            rbox(cell, "li", grown(cbox, 0, LI_OVER_CUT))
            m1 = db.Box(xc - M1_COL // 2, min(y0 - 60, yc - 175), xc + M1_COL // 2, max(y0 + span + 60, yc + 175))
            cols.append(m1)
        # gates and the gate bar (poly, licon, NPC, li, mcon, met1)
        for i in range(nf):
            xg = SD + i * pitch
            rect(cell, "poly", xg, -GATE_EXT, xg + L, W + pc)
        bar = rect(cell, "poly", SD, W + pc - POLY_OVER_PC, X - SD, W + pc + CUT + POLY_OVER_PC)
        gbox = db.Box(SD + 60, W + pc, X - SD - 60, W + pc + CUT)     # poly over licon 0.05 (licon.8) -> 0.06
        cut_array(cell, "licon", gbox, CUT, CUT_PITCH - CUT, 0)
        cut_array(cell, "mcon", gbox, CUT, CUT_PITCH - CUT, 0)
        # the licons were centred in gbox: take their extent for NPC, li and met1
        lic = db.Region(cell.shapes(layer(ly, "licon"))).interacting(db.Region(bar)).bbox()
        rbox(cell, "npc", grown(lic, NPC_OVER_PC))
        rbox(cell, "li", grown(lic, 100, 0))                        # 0.1 along: li area >= 0.0561 (li.6)
        gm1 = grown(lic, max(60, (420 - lic.width()) // 2 // 5 * 5 + 5), 30)   # >= 0.42 x 0.23: met1 area 0.083 (m1.6)
        part.add("G", "met1", rbox(cell, "met1", gm1))
        # straps
        srcs, drns = cols[0::2], cols[1::2]
        if straps:
            sb = rect(cell, "met1", srcs[0].left, S_BAR[0], srcs[-1].right, S_BAR[1])
            part.add("S", "met1", sb)
            for c in srcs:
                c.bottom = S_BAR[1]
            hb = max(320, min(2000, W // 3 // 10 * 10))
            db_ = rect(cell, "met2", drns[0].left, yc - hb // 2, drns[-1].right, yc + hb // 2)
            part.add("D", "met2", db_)
            for c in drns:
                cut_array(cell, "via1", c & db_, 150, 170, 70)  # via1 0.15: met1 column 0.29 -> 0.07 across, long along
        for c in cols:
            rbox(cell, "met1", c)
        for c in srcs:
            part.add("S", "met1", c)
        for c in drns:
            part.add("D", "met1", c)
        # implants and markers of the device
        sdm = "nsdm" if kind == "n" else "psdm"
        rect(cell, sdm, -SDM_OVER, -SDM_OVER, X + SDM_OVER, W + SDM_OVER)
        if kind == "n":
            rect(cell, "hvntm", -HVNTM_OVER, -HVNTM_OVER, X + HVNTM_OVER, W + HVNTM_OVER)
        # body taps
        tkind = "p" if kind == "n" else "n"
        ybot = -TAP_GAP - TAP_W if set("blr") & set(taps) else 0    # columns reach below the source strap
        ytop = W + pc + TOP_TAP + TAP_W if "t" in taps else W
        xl = -TAP_GAP - TAP_W if "l" in taps else 0
        xr = X + TAP_GAP + TAP_W if "r" in taps else X
        if "b" in taps:
            _tap_strip(cell, part, tkind, db.Box(xl, ybot, xr, ybot + TAP_W), True)
        if "t" in taps:
            _tap_strip(cell, part, tkind, db.Box(xl, ytop - TAP_W, xr, ytop), True)
        # a column's cuts keep 0.19 (ct.2) from those of the rows it meets
        skip = (TAP_W + 190 - 120 if "b" in taps else 0, TAP_W + 190 - 120 if "t" in taps else 0)
        if "l" in taps:
            _tap_strip(cell, part, tkind, db.Box(xl, ybot, xl + TAP_W, ytop), False, skip)
        if "r" in taps:
            _tap_strip(cell, part, tkind, db.Box(xr - TAP_W, ybot, xr, ytop), False, skip)
        feol = db.Box(xl, min(ybot, -GATE_EXT), xr, max(ytop, bar.top))
        if kind == "p":
            well = grown(feol, NWELL_OVER)
            rbox(cell, "nwell", well)
            rbox(cell, "hvi", well)                  # HVI encloses the HV well (nwell.9)
        else:
            rbox(cell, "hvi", grown(feol, HVI_OVER))
        return part

    return _cached(ly, name, build)


def res_unit(ly, w, l, implants=True):
    """res_high_po of w x l um (the schematic's values), vertical, poly x 0..w, POLYRES y 0..l."""
    W, Lr = nm(w), nm(l)
    name = f"res_high_po_w{W}_l{Lr}{'' if implants else '_bare'}"

    def build(cell):
        part = Part(cell)
        poly = rect(cell, "poly", 0, -RES_HEAD, W, Lr + RES_HEAD)
        rect(cell, "polyres", 0, 0, W, Lr)
        n = (W - 2 * RES_CUT_BORDER + RES_CUT_SPACE) // (RES_CUT[0] + RES_CUT_SPACE)
        x0 = snap((W - (n * RES_CUT[0] + (n - 1) * RES_CUT_SPACE)) // 2)
        for i in range(n):
            x = x0 + i * (RES_CUT[0] + RES_CUT_SPACE)
            rect(cell, "licon", x, Lr, x + RES_CUT[0], Lr + RES_CUT[1])
            rect(cell, "licon", x, -RES_CUT[1], x + RES_CUT[0], 0)
        for end, (y0, y1) in (("A", (-RES_HEAD, LI_OVER_CUT)), ("B", (Lr - LI_OVER_CUT, Lr + RES_HEAD))):
            rect(cell, "li", 0, y0, W, y1)
            m1 = db.Box(50, y0 + (30 if end == "A" else 25), W - 50, y1 - (25 if end == "A" else 30))
            cut_array(cell, "mcon", m1, CUT, CUT_PITCH - CUT, 60)
            part.add(end, "met1", rbox(cell, "met1", m1))
        if implants:
            rbox(cell, "rpm", grown(poly, RPM_OVER))
            rbox(cell, "psdm", grown(poly, RPSDM_OVER))
            rbox(cell, "npc", grown(poly, RNPC_OVER))
        return part

    return _cached(ly, name, build)


def mim_cap(ly, w, l):
    """cap_mim_m3_1 of w x l um: CAPM x 0..w, y 0..l over a met3 plate, via3 array to a met4 plate."""
    W, Lc = nm(w), nm(l)

    def build(cell):
        part = Part(cell)
        capm = rect(cell, "capm", 0, 0, W, Lc)
        part.add("bot", "met3", rbox(cell, "met3", grown(capm, M3_OVER_CAPM)))
        cut_array(cell, "via3", grown(capm, -CAPM_OVER_V3), 200, MIM_V3_PITCH - 200, 0)
        part.add("top", "met4", rbox(cell, "met4", grown(capm, -M4_IN_CAPM)))
        return part

    return _cached(ly, f"cap_mim_m3_1_w{W}_l{Lc}", build)


RING_TAP = 500     # guard ring tap width
RING_M1 = 400      # its met1: room for a via1 with 0.085 all round


def tap_ring(ly, x0, y0, x1, y1, kind="p", hv=False):
    """Tap ring (p: PSDM tap on the substrate, n: NSDM tap in a well) filling the frame of the box."""
    def build(cell):
        part = Part(cell)
        t = RING_TAP
        sides = [(db.Box(x0, y0, x1, y0 + t), True), (db.Box(x0, y1 - t, x1, y1), True),
                 (db.Box(x0, y0 + t, x0 + t, y1 - t), False), (db.Box(x1 - t, y0 + t, x1, y1 - t), False)]
        for box, horizontal in sides:
            rbox(cell, "tap", box)
            rbox(cell, "psdm" if kind == "p" else "nsdm", grown(box, SDM_OVER))
            c = box.center()
            # li is one frame, 0.33 wide on the licons' centre line (0.08 over them across, li.5)
            if horizontal:
                cbox = db.Box(box.left + 120, c.y - CUT // 2, box.right - 120, c.y + CUT // 2)
                lbox = db.Box(box.left + 85, c.y - 165, box.right - 85, c.y + 165)
                mbox = db.Box(box.left, c.y - RING_M1 // 2, box.right, c.y + RING_M1 // 2)
            else:   # licons kept 0.19 from those of the rows (licon.2)
                e = 190 - (t - CUT) // 2
                cbox = db.Box(c.x - CUT // 2, box.bottom + e, c.x + CUT // 2, box.top - e)
                lbox = db.Box(c.x - 165, box.bottom - t + 85, c.x + 165, box.top + t - 85)
                e = (t - RING_M1) // 2
                mbox = db.Box(c.x - RING_M1 // 2, box.bottom - e, c.x + RING_M1 // 2, box.top + e)
            cut_array(cell, "licon", cbox, CUT, CUT_PITCH - CUT, 0)
            cut_array(cell, "mcon", cbox, CUT, CUT_PITCH - CUT, 0)
            rbox(cell, "li", lbox)
            part.add("B", "met1", rbox(cell, "met1", mbox))
            if hv:
                rbox(cell, "hvi", grown(box, HVI_OVER))
        return part

    # the ring is drawn at absolute coordinates: cached by position as well as size, so that two
    # blocks of one layout (the processor) asking for one size at two places get two cells
    return _cached(ly, f"tap_ring_{kind}{'_hv' if hv else ''}_{x1 - x0}x{y1 - y0}_at_{x0}_{y0}", build)


# ---------------------------------------------------------------------------
# resistor rows: units side by side, each net on one side, straight met2 tracks
# ---------------------------------------------------------------------------
TRACK_W = 320      # met2 track: via1 with 0.085 all round
TRACK_PITCH = 600
STUB_W = 320       # met1 stub from a head to its track


def _sides(units):
    """Each net on one side (0 below, 1 above) so that every unit has one end on each: a 2-colouring."""
    adj = collections.defaultdict(set)
    for u in units:
        if u:
            adj[u[0]].add(u[1])
            adj[u[1]].add(u[0])
    side = {}
    for start in adj:
        if start in side:
            continue
        side[start], todo = 0, [start]
        while todo:
            a = todo.pop()
            for b in adj[a]:
                if b not in side:
                    side[b] = 1 - side[a]
                    todo.append(b)
                elif side[b] == side[a]:
                    raise ValueError(f"nets {a} and {b} would share a side")
    return side


def _tracks(intervals):
    """Left-edge track assignment: {net: (x0, x1)} -> {net: track index}."""
    ends, out = [], {}
    for net, (a, b) in sorted(intervals.items(), key=lambda kv: (kv[1][0], kv[1][1], kv[0])):
        for k, end in enumerate(ends):
            if end + 500 <= a:          # met2 space 0.14 kept at 0.5
                ends[k], out[net] = b, k
                break
        else:
            ends.append(b)
            out[net] = len(ends) - 1
    return out


def res_row(cell, units, w, l, space, ports, x_left, x_right, low=None):
    """Draw resistor units left to right from x=0 (units: (net, net) or None for a dummy), the
    met1 stubs and the met2 tracks of both channels. Ports reach x_left or x_right, whichever is
    nearer; the net low lies below. Returns what the block needs: tracks {net: (side, y, x0, x1)},
    the dummies' heads, the row's poly extent and the channels' extents {side: (y0, y1)}."""
    ly = cell.layout()
    unit = res_unit(ly, w, l, implants=False)
    W, Lr = nm(w), nm(l)
    pitch = W + nm(space)
    side = _sides(units)
    if low is not None and side[low] == 1:     # the net low goes below
        side = {n: 1 - s for n, s in side.items()}
    pins = {0: collections.defaultdict(list), 1: collections.defaultdict(list)}
    dummies = []
    for i, u in enumerate(units):
        p = place(cell, unit, i * pitch, 0)
        heads = {0: p.box("A"), 1: p.box("B")}
        if u is None:
            dummies.append(heads)
            continue
        for net in u:
            pins[side[net]][net].append(heads[side[net]])
    X = len(units) * pitch - nm(space)
    poly = db.Box(0, -RES_HEAD, X, Lr + RES_HEAD)
    rbox(cell, "rpm", grown(poly, RPM_OVER))
    rbox(cell, "psdm", grown(poly, RPSDM_OVER))
    rbox(cell, "npc", grown(poly, RNPC_OVER))
    out = {"tracks": {}, "dummies": dummies, "row": poly, "channel": {}}
    for s in (0, 1):
        head_edge = -RES_HEAD if s == 0 else Lr + RES_HEAD
        iv = {}
        for net, boxes in pins[s].items():
            xs = [b.center().x for b in boxes]
            a, b = min(xs) - STUB_W, max(xs) + STUB_W
            if net in ports:
                if (a + b) // 2 < X // 2:
                    a = x_left
                else:
                    b = x_right
            iv[net] = (a, b)
        k = _tracks(iv)
        n = max(k.values()) + 1 if k else 0
        first = head_edge + (700 if s == 1 else -700)
        ys = [first + (1 if s == 1 else -1) * t * TRACK_PITCH for t in range(n)]
        for net, (a, b) in iv.items():
            y = ys[k[net]]
            rect(cell, "met2", a, y - TRACK_W // 2, b, y + TRACK_W // 2)
            out["tracks"][net] = (s, y, a, b)
            for hb in pins[s][net]:
                xc = hb.center().x
                y_head = hb.top if s == 1 else hb.bottom
                end = y + (TRACK_W // 2 if s == 1 else -TRACK_W // 2)
                rect(cell, "met1", xc - STUB_W // 2, y_head + (-100 if s == 1 else 100), xc + STUB_W // 2, end)
                rect(cell, "via1", xc - 75, y - 75, xc + 75, y + 75)
        lo = min(ys + [head_edge]) - TRACK_W // 2
        hi = max(ys + [head_edge]) + TRACK_W // 2
        out["channel"][s] = (lo, hi)
    return out


def res_block(cell, units, w, l, space, ports, below=0, gnd_net="GND", low=None, extent=None):
    """A resistor row in a p-tap guard ring (GND). below: room in nm kept between the lower
    channel and the ring (the ladder's capacitors); extent: (x0, x1) that the ring must also
    enclose with 1.5 um to spare. Returns res_row's dict plus 'ring' and 'ring_box'."""
    ly = cell.layout()
    W = nm(w)
    pitch = W + nm(space)
    X = len(units) * pitch - nm(space)
    gap_x = 1500 + RING_TAP            # row to the ring's inner edge: poly to diffusion 0.48 (poly.9), RPM kept clear
    x_left, x_right = -gap_x, X + gap_x
    if extent:
        x_left, x_right = min(x_left, extent[0] - 1500), max(x_right, extent[1] + 1500)
    info = res_row(cell, units, w, l, space, ports, x_left, x_right, low)
    lo, hi = info["channel"][0][0], info["channel"][1][1]
    ring_y0 = lo - 1000 - below - RING_TAP
    ring_y1 = hi + 1000 + RING_TAP
    ring = place(cell, tap_ring(ly, x_left, ring_y0, x_right, ring_y1, "p"), 0, 0)
    info["ring"] = ring
    info["ring_box"] = db.Box(x_left, ring_y0, x_right, ring_y1)
    # dummies: both heads strapped in met1 to the nearer side of the ring (shorted, so LVS drops them)
    for heads in info["dummies"]:
        for hb in heads.values():
            yc = snap(hb.center().y)
            if hb.center().x < X // 2:
                rect(cell, "met1", x_left + RING_TAP // 2, yc - 250, hb.right, yc + 250)
            else:
                rect(cell, "met1", hb.left, yc - 250, x_right - RING_TAP // 2, yc + 250)
    # ports: a label on each port's track at the block's edge
    for net in ports:
        if net == gnd_net and net not in info["tracks"]:
            continue
        s, y, a, b = info["tracks"][net]
        x = a if a == x_left else b
        edge = db.Box(x, y - TRACK_W // 2, x + (RING_TAP if x == x_left else -RING_TAP), y + TRACK_W // 2)
        label(cell, "met2", edge, net)
        if net == gnd_net:      # the GND track meets the ring: via1 onto it
            xc = x_left + RING_TAP // 2 if x == x_left else x_right - RING_TAP // 2
            rect(cell, "via1", xc - 75, y - 75, xc + 75, y + 75)
    # GND label on the ring (bottom side)
    gb = ring.box("B", 0)
    label(cell, "met1", db.Box(gb.center().x - 200, gb.bottom, gb.center().x + 200, gb.top), gnd_net)
    return info


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------
def divider(ly):
    """cells/divider.spice: 14 units res_high_po w 2 l 29.52 on one row, a dummy at each end.
    Every resistor of two units has its halves at mirror places about the row's centre, so that
    each has its centroid there: R1 = R4, R2 = R3 (the taps V2P/V2N) and Rclamp P = N (VOCM)
    hold under a linear gradient. Rs P and N, which set only a source resistance, take the two
    centre places."""
    cell = ly.create_cell("divider")
    u = {"S1A": ("V1P", "s1"), "S1B": ("s1", "V2P"), "S2A": ("V2P", "s2"), "S2B": ("s2", "vmid"),
         "S3A": ("vmid", "s3"), "S3B": ("s3", "V2N"), "S4A": ("V2N", "s4"), "S4B": ("s4", "V1N"),
         "RSP": ("V1P", "V1PS"), "RSN": ("V1N", "V1NS"), "CPA": ("V1P", "c1"), "CPB": ("c1", "VOCM"),
         "CNA": ("V1N", "c2"), "CNB": ("c2", "VOCM")}
    # places 0..13; place i and 13 - i hold the two halves of one resistor
    order = ["CPA", "CNA", "S1A", "S4A", "S2A", "S3A", "RSP",
             "RSN", "S3B", "S2B", "S4B", "S1B", "CNB", "CPB"]
    units = [None] + [u[n] for n in order] + [None]
    ports = ["V1P", "V1N", "V2P", "V2N", "V1PS", "V1NS", "VOCM", "GND"]
    res_block(cell, units, 2, 29.52, 1.0, ports, low="s1")
    return cell


def _ladder_order():
    """112 ladder units on one row, mirror-symmetric about its centre. Groups: E 80 (GND..ep,
    series), P 5 (ep..VREF_EXP, parallel), T 3 (VREF_EXP..VTH), L 10 (VTH..VREF_LIN, parallel),
    V 14 (VREF_LIN..VCM). Left half (55 places) E 40, V 7, L 5, P 2, T 1, spread evenly among E;
    the two centre places hold the fifth P and the third T."""
    others = ["V", "L", "V", "P", "V", "L", "T", "V", "L", "V", "P", "L", "V", "L", "V"]
    at = {(2 * j + 1) * 55 // 30: g for j, g in enumerate(others)}     # one every 55/15 places
    half = [at.get(i, "E") for i in range(55)]
    assert half.count("E") == 40 and len(at) == 15, half
    return half + ["P", "T"] + half[::-1]


def ladder(ly):
    """cells/ladder.spice: 112 units res_high_po w 1 l 4.98 on one mirror-symmetric row with two
    dummies at each end, and 12 MIM capacitors 35 x 35 um (4 on each tap) below it."""
    cell = ly.create_cell("ladder")
    order = _ladder_order()
    count = collections.Counter()
    units = []
    for g in order:
        count[g] += 1
        i = count[g]
        if g == "E":
            a = "GND" if i == 1 else f"e{i - 1}"
            b = "ep" if i == 80 else f"e{i}"
            units.append((a, b))
        elif g == "P":
            units.append(("ep", "VREF_EXP"))
        elif g == "T":
            units.append(({1: "VREF_EXP", 2: "t1", 3: "t2"}[i], {1: "t1", 2: "t2", 3: "VTH"}[i]))
        elif g == "L":
            units.append(("VTH", "VREF_LIN"))
        else:
            units.append(("VREF_LIN" if i == 1 else f"v{i - 1}", "VCM" if i == 14 else f"v{i}"))
    units = [None, None] + units + [None, None]
    ports = ["VCM", "VTH", "VREF_LIN", "VREF_EXP", "GND"]
    # capacitors: 6 columns x 2 rows of 35 x 35 um under the row; columns 0-1 VREF_EXP, 2-3 VREF_LIN,
    # 4-5 VTH. Room below the lower channel: the array, 2 um to the ring, and 2.5 um between the
    # array and the lowest track (a met3 pad on a track stays 1.34 um from CAPM: capm.2b, capm.11)
    cap = mim_cap(ly, 35, 35)
    C, GAPC = nm(35), 1200            # CAPM space 0.84 (capm.2a), 1.2 kept
    rows_h = 2 * C + GAPC
    below = rows_h + 2 * M3_OVER_CAPM + 2000 + 2500
    X = len(units) * nm(1.8) - nm(0.8)
    width = 6 * C + 5 * GAPC
    cx0 = snap((X - width) // 2)
    xm = cx0 + width + 1400 + 250     # VTH's met3 drop: 1.34 um from CAPM (capm.11 as Magic has it)
    info = res_block(cell, units, 1, 4.98, 0.8, ports, below=below, low="VREF_EXP",
                     extent=(cx0 - M3_OVER_CAPM, xm + 250))
    ring = info["ring_box"]
    lo = info["channel"][0][0]
    cy1 = lo - 2500 - M3_OVER_CAPM            # top of the upper row's CAPM
    cy0 = cy1 - rows_h
    caps = {}
    for col in range(6):
        for row in range(2):
            x, y = cx0 + col * (C + GAPC), cy0 + row * (C + GAPC)
            caps[col, row] = place(cell, cap, x, y)
    # one met3 plate under all: the bottom plates, GND, down onto the ring with via1/via2 stacks
    plate = db.Box(cx0 - M3_OVER_CAPM, cy0 - M3_OVER_CAPM, cx0 + width + M3_OVER_CAPM, cy1 + M3_OVER_CAPM)
    rbox(cell, "met3", plate)
    rbox(cell, "met3", db.Box(plate.left, ring.bottom, plate.right, plate.bottom))
    rb = info["ring"].box("B", 0)
    for x in range(plate.left + 1000, plate.right - 1000, 5000):
        stack(cell, db.Box(x, rb.bottom, x + 400, rb.top), "met1", "met3")
    # top plates: each column's two caps joined, the two columns of a net joined (met4)
    for col in range(6):
        t0, t1 = caps[col, 0].box("top"), caps[col, 1].box("top")
        xc = t0.center().x
        rect(cell, "met4", xc - 2500, t0.top - 100, xc + 2500, t1.bottom + 100)
    for col in (0, 2, 4):
        a, b = caps[col, 1].box("top"), caps[col + 1, 1].box("top")
        yc = a.center().y
        rect(cell, "met4", a.right - 100, yc - 2500, b.left + 100, yc + 2500)
    # the lower channel's tap nets drop straight down on met4 (via2, via3 at the track)
    for net, col in (("VREF_EXP", 0), ("VREF_LIN", 2)):
        s, y, a, b = info["tracks"][net]
        assert s == 0, (net, s)
        top = caps[col, 1].box("top")
        xc = min(max(top.center().x, a + 1000), b - 1000)
        assert top.left + 1000 < xc < caps[col + 1, 1].box("top").right - 1000, (net, xc)
        pad = db.Box(xc - 250, y - 250, xc + 250, y + 250)
        rbox(cell, "met3", pad)
        cut_array(cell, "via2", db.Box(xc - 250, y - TRACK_W // 2, xc + 250, y + TRACK_W // 2), 200, 200, 60)
        cut_array(cell, "via3", pad, 200, 200, 90)
        rect(cell, "met4", xc - 1000, top.top - 100, xc + 1000, y + 250)
    # VTH is on the upper side: down the right margin on met3, into the VTH caps' met4
    s, y, a, b = info["tracks"]["VTH"]
    assert s == 1 and b == ring.right, ("VTH", s, b)
    topc = caps[5, 1].box("top")
    pad = db.Box(xm - 250, y - 250, xm + 250, y + 250)
    rbox(cell, "met3", pad)
    cut_array(cell, "via2", db.Box(xm - 250, y - TRACK_W // 2, xm + 250, y + TRACK_W // 2), 200, 200, 60)
    ym = topc.center().y
    rect(cell, "met3", xm - 250, ym - 250, xm + 250, y + 250)
    rect(cell, "met4", topc.right - 100, ym - 2500, xm + 250, ym + 2500)
    cut_array(cell, "via3", db.Box(xm - 250, ym - 250, xm + 250, ym + 250), 200, 200, 90)
    return cell


def selftest_mos(ly):
    """Not a product block: the comparator's and level shifter's sizes, to prove the MOS
    primitives (nfet W=1 L=0.5; pfet W=4 L=0.5, body VDD; pfet 2 x W=40 L=1, body on its source)."""
    cell = ly.create_cell("selftest_mos")
    n1 = place(cell, mos(ly, "n", 1, 0.5, taps="b"), 0, 0)
    p1 = place(cell, mos(ly, "p", 4, 0.5, taps="b"), 4000, 0)
    p2 = place(cell, mos(ly, "p", 40, 1, nf=2, taps="lr"), 10000, 0)
    # p1 body to its source (VDD): met1 from the source bar down to the tap bar
    s, bb = p1.box("S", 0), p1.box("B", 0)
    rect(cell, "met1", s.left, bb.bottom, s.left + 300, s.top)
    # p2 body to its source: tap columns joined to the source bar
    s = p2.box("S", 0)
    for _, b in p2.pins["B"]:
        rect(cell, "met1", min(b.left, s.left), s.bottom, max(b.right, s.right), s.top)
    for name, p, pin in (("G1", n1, "G"), ("D1", n1, "D"), ("S1", n1, "S"), ("GND", n1, "B"),
                         ("G2", p1, "G"), ("D2", p1, "D"), ("VDD", p1, "S"),
                         ("G3", p2, "G"), ("D3", p2, "D"), ("S3", p2, "S")):
        metal, b = p.pins[pin][0]
        label(cell, metal, b, name)
    return cell


WELL_GAP = 2000     # HV n-wells on different nets (Magic nwell.8 for HV wells: 2.0)
V1 = 150            # via1 (via.1a)


# ===========================================================================
# preamp (helper L2): MOS strips and rows, resistor arrays, MIM rows
# ===========================================================================
# ---------------------------------------------------------------------------
# MOS rows
# ---------------------------------------------------------------------------
LU_W = 14000        # a strip wider than this needs a tap strip above its gates too: with the
#                     bottom strip alone its top edge would lie W + 0.66 > 15 um from a tap
#                     (LU.2, LU.3); with both, W <= 28.6 um keeps every point within 15 um
DEV_GAP = 1000      # diffusion to diffusion inside a well: 0.3 (HV diff/tap.3) kept at 1.0 so
#                     that neighbouring poly bars, pads and columns keep their own spaces
ROW_TRACK0 = 700    # first channel track's centre from the tap strip or the gate pads
V1_STUB_END = 160   # met1 past a via1's centre at a stub's end: 0.075 + 0.085 (via.5a)


class Strip:
    def __init__(self, kind, w, l, cols, gates, body, name=""):
        assert len(cols) == len(gates) + 1, name
        self.kind, self.W, self.L = kind, nm(w), nm(l)
        self.cols, self.gates, self.body, self.name = list(cols), list(gates), body, name
        self.width = len(gates) * (self.L + SD) + SD
        self.x = 0


class Row:
    def __init__(self, cell):
        self.cell = cell
        self.tracks = []            # (channel, net, y, x0, x1) in the row's coordinates


def _strip_cuts(cell, x0, x1, yc):
    """licons (and nothing else) along a horizontal tap strip, 0.12 inside its ends (licon.7)."""
    cut_array(cell, "licon", db.Box(x0, yc - CUT // 2, x1, yc + CUT // 2), CUT, CUT_PITCH - CUT, 0)


def mos_row(ly, name, kind, devs, dev_gap=DEV_GAP):
    """A row of strips (Strip); see the module text."""
    cell = ly.create_cell(name)
    row = Row(cell)
    pc = PC_N if kind == "n" else PC_P
    sdm = "nsdm" if kind == "n" else "psdm"
    tap_sdm = "psdm" if kind == "n" else "nsdm"
    # wells: consecutive strips on one body net share a well and its tap frame
    groups = []
    for d in devs:
        assert d.kind == kind, d.name
        if groups and groups[-1][0] == d.body:
            groups[-1][1].append(d)
        else:
            groups.append((d.body, [d]))
    if kind == "n":
        assert len({g[0] for g in groups}) == 1, "one p-tap frame a row"
        groups = [(groups[0][0], [d for g in groups for d in g[1]])]
    yb0, yb1 = -TAP_GAP - TAP_W, -TAP_GAP          # bottom tap strip
    sd_conn = collections.defaultdict(list)        # net -> [(x, y_from)] met1 stubs coming down
    g_conn = collections.defaultdict(list)         # net -> [(x, y_from)] met1 stubs going up
    x = 0
    gtop = yb1
    frames = []
    for body, gdevs in groups:
        xl = x
        xd = xl + TAP_W + TAP_GAP
        for d in gdevs:
            d.x = xd
            xd += d.width + dev_gap
        xr = xd - dev_gap + TAP_GAP + TAP_W
        need_top = any(d.W > LU_W for d in gdevs)
        bar_top = max(d.W + pc + CUT + POLY_OVER_PC for d in gdevs)
        if need_top:
            yt0 = max(d.W + pc for d in gdevs) + TOP_TAP
            yt1 = yt0 + TAP_W
            col_top = yt1
        else:
            col_top = bar_top + 200         # the end columns reach the gate pads (dummy ties)
        frames.append((body, xl, xr, col_top, need_top))
        # --- strips
        for d in gdevs:
            _draw_dev(cell, d, kind, pc, sdm, sd_conn, g_conn, body)
        # --- tap frame: bottom strip, two columns, top strip if needed
        rect(cell, "tap", xl, yb0, xr, yb1)
        _strip_cuts(cell, xl + TAP_W + 190, xr - TAP_W - 190, (yb0 + yb1) // 2)
        rect(cell, "li", xl + 60, (yb0 + yb1) // 2 - CUT // 2, xr - 60, (yb0 + yb1) // 2 + CUT // 2)
        if need_top:
            rect(cell, "tap", xl, yt0, xr, yt1)
            _strip_cuts(cell, xl + TAP_W + 190, xr - TAP_W - 190, (yt0 + yt1) // 2)
            rect(cell, "li", xl + 60, (yt0 + yt1) // 2 - CUT // 2, xr - 60, (yt0 + yt1) // 2 + CUT // 2)
        for cx0 in (xl, xr - TAP_W):
            rect(cell, "tap", cx0, yb0, cx0 + TAP_W, col_top)
            cbox = db.Box(cx0 + 60, yb0 + 120, cx0 + 60 + CUT, col_top - 120)
            cut_array(cell, "licon", cbox, CUT, CUT_PITCH - CUT, 0)
            cut_array(cell, "mcon", cbox, CUT, CUT_PITCH - CUT, 0)
            rbox(cell, "li", grown(cbox, 0, LI_OVER_CUT))
            sd_conn[body].append((cx0 + TAP_W // 2, col_top - 60))
        for b in (db.Box(xl, yb0, xr, yb1), db.Box(xl, yb0, xl + TAP_W, col_top), db.Box(xr - TAP_W, yb0, xr, col_top)):
            rbox(cell, tap_sdm, grown(b, SDM_OVER))
        if need_top:
            rect(cell, tap_sdm, xl - SDM_OVER, yt0 - SDM_OVER, xr + SDM_OVER, yt1 + SDM_OVER)
        # dummies: a gate "~" at the well's end joins the tap column in met1
        for d in gdevs:
            for i, g in enumerate(d.gates):
                if g != "~":
                    continue
                pad = d.pads[i]
                if d is gdevs[0] and all(x == "~" for x in d.gates[:i + 1]):
                    rect(cell, "met1", xl, pad.bottom, pad.left + 10, pad.top)
                elif d is gdevs[-1] and all(x == "~" for x in d.gates[i:]):
                    rect(cell, "met1", pad.right - 10, pad.bottom, xr, pad.top)
                else:
                    raise ValueError(f"{d.name}: dummy gate {i} is not at its well's end")
        # wells and markers
        feol = db.Box(xl, min(yb0, -GATE_EXT), xr, col_top)
        if kind == "p":
            well = grown(feol, NWELL_OVER)
            rbox(cell, "nwell", well)
            rbox(cell, "hvi", well)                  # HVI encloses the HV well (nwell.9)
            x = xr + NWELL_OVER + WELL_GAP + NWELL_OVER
        else:
            rbox(cell, "hvi", grown(feol, HVI_OVER))
        gtop = max(gtop, col_top)
    # --- channels: each net its own met2 track (no two nets share one, so any track may be run
    # on to the spine channel at the left); S/D below the row, gates above, in the order of
    # their leftmost stub. Tracks end 0.3 past their outermost via1 (0.085 asked, m2.5)
    def channel(conns, ch, y0, step):
        order = sorted(conns, key=lambda n: min(c[0] for c in conns[n]))
        for k, net in enumerate(order):
            y = y0 + step * k
            xs = [c[0] for c in conns[net]]
            a, b = min(xs) - 300, max(xs) + 300
            rect(cell, "met2", a, y - TRACK_W // 2, b, y + TRACK_W // 2)
            for xc, yf in conns[net]:
                if step < 0:        # stub down from yf to the track
                    rect(cell, "met1", xc - M1_COL // 2, y - V1_STUB_END, xc + M1_COL // 2, yf)
                else:
                    rect(cell, "met1", xc - M1_COL // 2, yf, xc + M1_COL // 2, y + V1_STUB_END)
                rect(cell, "via1", xc - V1 // 2, y - V1 // 2, xc + V1 // 2, y + V1 // 2)
            row.tracks.append((ch, net, y, a, b))
    channel(sd_conn, "sd", yb0 - ROW_TRACK0, -TRACK_PITCH)
    channel(g_conn, "g", gtop + ROW_TRACK0, TRACK_PITCH)
    row.frames = frames             # (body, x0, x1, top of the end columns, top strip?) a well
    return row


def _draw_dev(cell, d, kind, pc, sdm, sd_conn, g_conn, body):
    """One strip at d.x: diffusion, implants, contacted S/D columns (as processor.mos), and its
    gates in groups; records the stubs each net needs in sd_conn and g_conn."""
    W, L, x0 = d.W, d.L, d.x
    pitch = L + SD
    X = d.width
    rect(cell, "diff", x0, 0, x0 + X, W)
    rect(cell, sdm, x0 - SDM_OVER, -SDM_OVER, x0 + X + SDM_OVER, W + SDM_OVER)
    if kind == "n":
        rect(cell, "hvntm", x0 - HVNTM_OVER, -HVNTM_OVER, x0 + X + HVNTM_OVER, W + HVNTM_OVER)
    # S/D columns (as processor.mos)
    nc = (W - 2 * SD_END - CUT) // CUT_PITCH + 1
    span = CUT + (nc - 1) * CUT_PITCH
    y0 = snap((W - span) // 2)
    yc = snap(W // 2)
    for j, net in enumerate(d.cols):
        if net is None:
            continue
        xc = x0 + j * pitch + SD // 2
        cbox = db.Box(xc - CUT // 2, y0, xc + CUT // 2, y0 + span)
        cut_array(cell, "licon", cbox, CUT, CUT_PITCH - CUT, 0)
        cut_array(cell, "mcon", cbox, CUT, CUT_PITCH - CUT, 0)
        rbox(cell, "li", grown(cbox, 0, LI_OVER_CUT))
        top = max(y0 + span + 60, yc + 175)
        sd_conn[net].append((xc, top))
        if net == body:     # the column meets the bottom tap strip: one mcon there
            ys = -TAP_GAP - TAP_W // 2
            rect(cell, "mcon", xc - CUT // 2, ys - CUT // 2, xc + CUT // 2, ys + CUT // 2)
    # gates, grouped by net into poly bars with a licon row and a met1 pad
    d.pads = {}
    i = 0
    n = len(d.gates)
    while i < n:
        j = i
        while j + 1 < n and d.gates[j + 1] == d.gates[i]:
            j += 1
        for k in range(i, j + 1):
            xg = x0 + SD + k * pitch
            rect(cell, "poly", xg, -GATE_EXT, xg + L, W + pc)
        bl, br = x0 + SD + i * pitch, x0 + SD + j * pitch + L
        rect(cell, "poly", bl, W + pc - POLY_OVER_PC, br, W + pc + CUT + POLY_OVER_PC)
        gbox = db.Box(bl + 60, W + pc, br - 60, W + pc + CUT)
        cut_array(cell, "licon", gbox, CUT, CUT_PITCH - CUT, 0)
        cut_array(cell, "mcon", gbox, CUT, CUT_PITCH - CUT, 0)
        nx = (gbox.width() - CUT) // CUT_PITCH + 1
        lw = CUT + (nx - 1) * CUT_PITCH
        lx = snap((bl + br - lw) // 2)
        lic = db.Box(lx, W + pc, lx + lw, W + pc + CUT)
        rbox(cell, "npc", grown(lic, NPC_OVER_PC))
        rbox(cell, "li", grown(lic, 100, 0))
        pad = rbox(cell, "met1", grown(lic, max(60, (420 - lic.width()) // 2 // 5 * 5 + 5), 30))
        for k in range(i, j + 1):
            d.pads[k] = pad
        if d.gates[i] != "~":
            g_conn[d.gates[i]].append((pad.center().x // 5 * 5, pad.top - 60))
        i = j + 1


# ---------------------------------------------------------------------------
# resistor arrays: processor.res_row with each port's track run to the side asked for
# ---------------------------------------------------------------------------
def res_row_r(cell, units, w, l, space, ports, x_left, x_right, low=None):
    """processor.res_row, but ports is {net: "l" | "r"}: the side that the net's track reaches."""
    ly = cell.layout()
    unit = res_unit(ly, w, l, implants=False)
    W, Lr = nm(w), nm(l)
    pitch = W + nm(space)
    side = _sides(units)
    if low is not None and side[low] == 1:
        side = {n: 1 - s for n, s in side.items()}
    pins = {0: collections.defaultdict(list), 1: collections.defaultdict(list)}
    dummies = []
    for i, u in enumerate(units):
        p = place(cell, unit, i * pitch, 0)
        heads = {0: p.box("A"), 1: p.box("B")}
        if u is None:
            dummies.append(heads)
            continue
        for net in u:
            pins[side[net]][net].append(heads[side[net]])
    X = len(units) * pitch - nm(space)
    poly = db.Box(0, -RES_HEAD, X, Lr + RES_HEAD)
    rbox(cell, "rpm", grown(poly, RPM_OVER))
    rbox(cell, "psdm", grown(poly, RPSDM_OVER))
    rbox(cell, "npc", grown(poly, RNPC_OVER))
    out = {"tracks": {}, "dummies": dummies, "row": poly, "channel": {}, "X": X}
    for s in (0, 1):
        head_edge = -RES_HEAD if s == 0 else Lr + RES_HEAD
        iv = {}
        for net, boxes in pins[s].items():
            xs = [b.center().x for b in boxes]
            a, b = min(xs) - STUB_W, max(xs) + STUB_W
            if ports.get(net) == "l":
                a = x_left
            elif ports.get(net) == "r":
                b = x_right
            iv[net] = (a, b)
        k = _tracks(iv)
        n = max(k.values()) + 1 if k else 0
        first = head_edge + (700 if s == 1 else -700)
        ys = [first + (1 if s == 1 else -1) * t * TRACK_PITCH for t in range(n)]
        for net, (a, b) in iv.items():
            y = ys[k[net]]
            rect(cell, "met2", a, y - TRACK_W // 2, b, y + TRACK_W // 2)
            out["tracks"][net] = (s, y, a, b)
            for hb in pins[s][net]:
                xc = hb.center().x
                y_head = hb.top if s == 1 else hb.bottom
                end = y + (TRACK_W // 2 if s == 1 else -TRACK_W // 2)
                rect(cell, "met1", xc - STUB_W // 2, y_head + (-100 if s == 1 else 100), xc + STUB_W // 2, end)
                rect(cell, "via1", xc - 75, y - 75, xc + 75, y + 75)
        lo = min(ys + [head_edge]) - TRACK_W // 2
        hi = max(ys + [head_edge]) + TRACK_W // 2
        out["channel"][s] = (lo, hi)
    return out


def res_array(ly, name, units, w, l, space, ports, low=None):
    """A resistor row (units as in res_row, None a dummy) in a p-tap ring (GND), the dummies'
    heads strapped to the ring, port tracks run to the ring's side asked for ({net: "l"|"r"});
    a GND port's track lands on the ring with a via1. Returns a Row with tracks
    [("r", net, y, x0, x1)] of the ports and the ring's box."""
    cell = ly.create_cell(name)
    X = len(units) * (nm(w) + nm(space)) - nm(space)
    gap_x = 1500 + RING_TAP            # row to the ring's inner edge: poly to diffusion 0.48 (poly.9), RPM kept clear
    x_left, x_right = -gap_x, X + gap_x
    info = res_row_r(cell, units, w, l, space, ports, x_left, x_right, low)
    lo, hi = info["channel"][0][0], info["channel"][1][1]
    ring_y0, ring_y1 = lo - 1000 - RING_TAP, hi + 1000 + RING_TAP
    place(cell, tap_ring(ly, x_left, ring_y0, x_right, ring_y1, "p"), 0, 0)
    for heads in info["dummies"]:       # shorted to GND, so LVS drops them
        for hb in heads.values():
            yc = snap(hb.center().y)
            if hb.center().x < X // 2:
                rect(cell, "met1", x_left + RING_TAP // 2, yc - 250, hb.right, yc + 250)
            else:
                rect(cell, "met1", hb.left, yc - 250, x_right - RING_TAP // 2, yc + 250)
    row = Row(cell)
    for net, side in ports.items():
        s, y, a, b = info["tracks"][net]
        if net == "GND":
            xc = x_left + RING_TAP // 2 if side == "l" else x_right - RING_TAP // 2
            rect(cell, "via1", xc - 75, y - 75, xc + 75, y + 75)
            continue
        row.tracks.append(("r", net, y, a, b))
    row.ring = db.Box(x_left, ring_y0, x_right, ring_y1)
    return row


# ---------------------------------------------------------------------------
# MIM capacitor rows
# ---------------------------------------------------------------------------
CAP_GAP = 1500       # CAPM to CAPM inside a group (capm.2a 0.84)
CAP_GROUP_GAP = 4000  # between groups: their bottom plates (met3) apart, room for the legs
CAP_TRACK0 = 2500    # first channel track below the bottom plates: a met3 pad there stays
#                      more than 1.34 um from CAPM (capm.2b, capm.11 as Magic has them)


def cap_row(ly, name, groups, c=40):
    """MIM capacitors of c x c um side by side; groups [(n, top_net, bottom_net)]: each group
    on one met3 bottom plate with its top plates joined in met4. Each plate net runs down
    (bottom plate: met3 tab; top plate: met4 leg, via3, met3 pad) to a met2 track of its own
    in the channel below the row. Returns a Row."""
    cell = ly.create_cell(name)
    row = Row(cell)
    cap = mim_cap(ly, c, c)
    C = nm(c)
    conns = []          # (net, x, kind)
    x = 0
    for n, top, bot in groups:
        gx0 = x
        caps = []
        for i in range(n):
            caps.append(place(cell, cap, x, 0))
            x += C + CAP_GAP
        gx1 = x - CAP_GAP
        rect(cell, "met3", gx0 - M3_OVER_CAPM, -M3_OVER_CAPM, gx1 + M3_OVER_CAPM, C + M3_OVER_CAPM)
        for a, b in zip(caps, caps[1:]):
            ta, tb = a.box("top"), b.box("top")
            yc = ta.center().y
            rect(cell, "met4", ta.right - 100, yc - 2500, tb.left + 100, yc + 2500)
        # bottom plate tab 2 um in from the group's left end, top plate leg 2 um in from its
        # right end: on met3 they stay far more than 0.3 apart (m3.2), even in a one-cap group
        conns.append((bot, gx0 + 2000, "bot"))
        conns.append((top, gx1 - 2800, "top"))
        x = gx1 + CAP_GROUP_GAP
    nets = []
    for net, _, _ in conns:
        if net not in nets:
            nets.append(net)
    ys = {net: -M3_OVER_CAPM - CAP_TRACK0 - k * TRACK_PITCH for k, net in enumerate(nets)}
    xs = collections.defaultdict(list)
    for net, xc, kind in conns:
        y = ys[net]
        if kind == "bot":     # met3 tab from the plate down to the track, via2 there
            rect(cell, "met3", xc, y - 250, xc + 800, 0)
            cut_array(cell, "via2", db.Box(xc, y - TRACK_W // 2, xc + 800, y + TRACK_W // 2), 200, 200, 60)
        else:                 # met4 leg from the top plate, via3 onto a met3 pad, via2 to the track
            rect(cell, "met4", xc, y - 300, xc + 800, C // 2)
            pad = rect(cell, "met3", xc, y - 300, xc + 800, y + 300)
            cut_array(cell, "via3", pad, 200, 200, 90)
            cut_array(cell, "via2", db.Box(xc, y - TRACK_W // 2, xc + 800, y + TRACK_W // 2), 200, 200, 60)
        xs[net] += [xc, xc + 800]
    for net, y in ys.items():
        a, b = min(xs[net]) - 300, max(xs[net]) + 300
        rect(cell, "met2", a, y - TRACK_W // 2, b, y + TRACK_W // 2)
        row.tracks.append(("c", net, y, a, b))
    return row


# ---------------------------------------------------------------------------
# the preamp
# ---------------------------------------------------------------------------
def _units(pattern, src, drains, gates, dummy="~"):
    """cols and gates of one strip of two-finger units sharing the source net src between
    neighbours (S g D g S ...), with a dummy finger at each end whose outer column is src and
    whose gate is dummy (None: no dummies). pattern: unit letters keyed into drains, gates."""
    cols, gs = ([src, src], [dummy]) if dummy else ([src], [])
    for u in pattern:
        cols += [drains[u], src]
        gs += [gates[u], gates[u]]
    if dummy:
        cols.append(src)
        gs.append(dummy)
    return cols, gs


def _stack_units(pattern, src, mids, drains, gate, dummy="~"):
    """cols and gates of series-stack units src g mid g drain g mid g src (four fingers, one gate
    net), neighbours sharing src, with an end dummy finger at each side (gate dummy)."""
    cols, gs = [src, src], [dummy]
    for u in pattern:
        cols += [mids[u], drains[u], mids[u], src]
        gs += [gate] * 4
    cols.append(src)
    gs.append(dummy)
    return cols, gs


def preamp_rows(ly):
    """The MOS rows of the preamp, top to bottom (see preamp())."""
    P, N = "p", "n"
    rows = []
    # P1: PMOS current sources, unit 40/4 drawn as two halves of 2 x 10/4 (two fingers sharing a
    # drain); every device's halves sit at mirror places about the row's centre (MS2, a single
    # half, takes the centre), so each has its centroid there: the copies of IB hold their
    # ratios under a linear gradient. Dummy fingers at both ends, all terminals on VDD.
    half = ["T", "IB", "T", "L", "T", "N", "T", "K", "T", "T", "T", "T"]    # centre outwards
    order = half[::-1] + ["S"] + half
    cols, gates = _units(order, "VDD", {"T": "tail", "IB": "IB", "L": "vbl", "N": "vbn", "K": "vcn", "S": "vb2"},
                         {u: "IB" for u in "T IB L N K S".split()})
    rows.append(mos_row(ly, "preamp_p_sources", P, [Strip(P, 10, 4, cols, gates, "VDD", "sources")]))
    # pair: 2 x 64 two-finger units of 25/2 (16 x 200/2 a side), ABBA along each row and BAAB in
    # the second row (cross-quad: both halves have their centroid at the array's centre in x
    # and y); dummy fingers at both ends of each row, gate and outer column on tail, which is
    # also the well: LVS drops them. 25 um fingers need tap strips above and below (LU).
    for k, pat in enumerate(("ABBA" * 16, "BAAB" * 16)):
        cols, gates = _units(pat, "tail", {"A": "pa", "B": "pb"}, {"A": "XA", "B": "XB"})
        rows.append(mos_row(ly, f"preamp_p_pair{k + 1}", P, [Strip(P, 25, 2, cols, gates, "tail", f"pair{k + 1}")]))
    # P2: the floating-pair sources MXA/MXB at the centre (ABBA of 2 x 26/16 units, 104/16 a
    # side), the PMOS cascodes, the output PMOS and the class-AB floating PMOS (in wells of their
    # own, body on their source) at mirror places, side A left and side B right; the VB1
    # replicas MR2 (its well on r1) and MR1 at the two ends
    cols_x, gates_x = _units("ABBA", "VDD", {"A": "XPA", "B": "XPB"}, {"A": "IB", "B": "IB"}, dummy=None)
    rows.append(mos_row(ly, "preamp_p_stage2", P, [
        Strip(P, 5, 1, ["vb1", "r1"], ["vb1"], "r1", "MR2"),
        Strip(P, 5, 1, ["YA", "XPA"], ["vb1"], "XPA", "MCPA"),
        Strip(P, 12.5, 1, ["VDD", "V1P", "VDD", "V1P", "VDD"], ["XPA"] * 4, "VDD", "MP2A"),   # 5 x 10/1 as 4 x 12.5/1
        Strip(P, 10, 2, ["pa", "YA", "pa", "YA", "pa"], ["GND"] * 4, "VDD", "MKA"),
        Strip(P, 26, 16, cols_x, gates_x, "VDD", "MXA/MXB"),
        Strip(P, 10, 2, ["pb", "YB", "pb", "YB", "pb"], ["GND"] * 4, "VDD", "MKB"),
        Strip(P, 12.5, 1, ["VDD", "V1N", "VDD", "V1N", "VDD"], ["XPB"] * 4, "VDD", "MP2B"),
        Strip(P, 5, 1, ["r1", "VDD"], ["r1"], "VDD", "MR1"),
        Strip(P, 5, 1, ["XPB", "YB"], ["vb1"], "XPB", "MCPB"),
    ]))
    # P3: the long PMOS of the CMFB: MDP at the centre between the diodes MPD1 and MPD2, then at
    # mirror places the fast injectors, the slow injectors and the 1/40 copies (series stacks of
    # four 1.2/12), side A (and I1) left, side B (and I2) right
    rows.append(mos_row(ly, "preamp_p_cmfb", P, [
        Strip(P, 1.2, 12, ["nsd", None, None, None, "VDD"], ["cd1"] * 4, "VDD", "MSC1"),
        Strip(P, 3, 12, ["VDD", "la"], ["ni"], "VDD", "MISA"),
        Strip(P, 8.4, 12, ["VDD", "la"], ["cd1"], "VDD", "MIJA"),
        Strip(P, 12, 12, ["VDD", "cd1"], ["cd1"], "VDD", "MPD1"),
        Strip(P, 6, 12, ["VDD", "dl"], ["cd1"], "VDD", "MDP"),
        Strip(P, 12, 12, ["cd2", "VDD"], ["cd2"], "VDD", "MPD2"),
        Strip(P, 8.4, 12, ["lb", "VDD"], ["cd1"], "VDD", "MIJB"),
        Strip(P, 3, 12, ["lb", "VDD"], ["ni"], "VDD", "MISB"),
        Strip(P, 1.2, 12, ["VDD", None, None, None, "ni"], ["cd2"] * 4, "VDD", "MSC2"),
    ]))
    # N1: stage-1 NMOS: cascodes, output NMOS and class-AB floating NMOS at mirror places about
    # the CMFB pair (ABBA x 3 of 2 x 10/3, 6 units a side = 120/3; dummies at the ends with D, G,
    # S on ct, so LVS drops them); then the anti-latch followers and the NMOS bias: the vbn
    # mirror (MNBN diode with MCT, MDN, MS1 beside it), the cascode bias and the class-AB replicas
    cols_c, gates_c = _units("ABBA" * 3, "ct", {"A": "cd1", "B": "cd2"}, {"A": "cms", "B": "VCM"}, dummy="ct")
    rows.append(mos_row(ly, "preamp_n_stage1", N, [
        Strip(N, 5, 1, ["YA", "XPA"], ["vb2"], "GND", "MCNA"),
        Strip(N, 11.25, 2, ["GND", "V1P", "GND", "V1P", "GND"], ["YA"] * 4, "GND", "MN2A"),   # 3 x 15/2 as 4 x 11.25/2
        Strip(N, 10, 2, ["la", "YA", "la", "YA", "la"], ["vcn"] * 4, "GND", "MNKA"),
        Strip(N, 10, 3, cols_c, gates_c, "GND", "MC1/MC2"),
        Strip(N, 10, 2, ["lb", "YB", "lb", "YB", "lb"], ["vcn"] * 4, "GND", "MNKB"),
        Strip(N, 11.25, 2, ["GND", "V1N", "GND", "V1N", "GND"], ["YB"] * 4, "GND", "MN2B"),
        Strip(N, 5, 1, ["YB", "XPB"], ["vb2"], "GND", "MCNB"),
        Strip(N, 10, 1, ["YA", "VDD", "YB"], ["dl", "dl"], "GND", "MALA/MALB"),
        Strip(N, 2, 6, ["GND", "vcn"], ["vcn"], "GND", "MNCN"),
        Strip(N, 7.2, 2, ["nbl", "vbl"], ["vcn"], "GND", "MNBK"),
        Strip(N, 3.2, 4, ["GND", "dl"], ["vbn"], "GND", "MDN"),
        Strip(N, 4, 4, ["GND", "ct", "GND"], ["vbn", "vbn"], "GND", "MCT"),       # 8/4 as 2 x 4/4
        Strip(N, 4, 4, ["GND", "vbn"], ["vbn"], "GND", "MNBN"),
        Strip(N, 2, 4, ["GND", "vb1"], ["vbn"], "GND", "MS1"),
        Strip(N, 7.5, 2, ["GND", "r3"], ["r3"], "GND", "MR3"),
        Strip(N, 5, 1, ["r3", "vb2"], ["vb2"], "GND", "MR4"),
    ]))
    # N2..N6: fixed loads, 320/32 a side as series stacks (MLF upper over MLF2 lower, 20/16
    # fingers): units GND g lsx g lx g lsx g GND, 4 a row, ABBA / BAAB / BAAB / ABBA so that both
    # sides have their centroid at the array's centre; GND dummies at the row ends. Their
    # replica (58/32 as two stack units of 14.5/16, the vbl diode) takes the middle row, at the
    # array's centre too, between the slow path's NMOS mirror stacks (three 1/20 in series)
    loads = []
    for k, pat in enumerate(("ABBA", "BAAB", "BAAB", "ABBA")):
        cols, gates = _stack_units(pat, "GND", {"A": "lsa", "B": "lsb"}, {"A": "la", "B": "lb"}, "vbl")
        loads.append(mos_row(ly, f"preamp_n_load{k + 1}", N, [Strip(N, 20, 16, cols, gates, "GND", f"load{k + 1}")]))
    cols = ["GND", "nbs", "nbl", "nbs", "GND", "nbs", "nbl", "nbs", "GND"]
    replica = mos_row(ly, "preamp_n_replica", N, [
        Strip(N, 1, 20, ["nsd", None, None, "GND"], ["nsd"] * 3, "GND", "MSN1"),
        Strip(N, 14.5, 16, cols, ["vbl"] * 8, "GND", "MNBL"),
        Strip(N, 1, 20, ["GND", None, None, "ni"], ["nsd"] * 3, "GND", "MSN2"),
    ])
    rows += loads[:2] + [replica] + loads[2:]
    return rows


ROW_SPACE = 800     # between the rows' outermost tracks
SPINE_W = 400       # met3 spine: via2 0.2 + 0.065 each side (m3.4) and more
SPINE_PITCH = 900   # met3 space 0.3 (m3.2) and more
PORT_PITCH = 2000   # the ports' spines, for the level above's wires
STRAP_W = 500       # met4 strap between a net's two spines: via3 0.2 + 0.065 each side (m4.3)
STRAP_PITCH = 1200


def preamp(ly):
    """cells/preamp.spice (143 devices). Floorplan, left to right: the resistor arrays (a
    column, each in its own GND ring), their spine channel, the right column's spine channel,
    and the right column: the MOS rows of preamp_rows() (PMOS sources, the pair's two rows,
    stage-2 PMOS, CMFB PMOS, stage-1 and bias NMOS, the loads' four rows with their replica in
    the middle) and two rows of MIM capacitors. Every net leaves an element on met2 tracks; a
    net on more than one track has a met3 spine in a channel, which its tracks reach with a
    via2; a net on both sides has a spine in each channel, joined by a met4 strap. A p-tap
    ring (GND, met1) frames the block; VDD is a met2 rail inside its top side; INP, INN, VCM,
    V1P, V1N and IB are met3 spines that end at the top edge, 2 um apart."""
    cell = ly.create_cell("preamp")
    right = preamp_rows(ly)
    right.append(cap_row(ly, "preamp_caps_a", [(4, "cca1", "YA"), (1, "XA", "V1N"), (2, "ni", "VDD")]))
    right.append(cap_row(ly, "preamp_caps_b", [(4, "ccb1", "YB"), (1, "XB", "V1P"), (2, "ni", "GND")]))
    # resistor arrays: Rin A/B and Rf A/B (16 units of 5 k) interleaved so that all four have
    # their centroid at the row's centre (gain = Rf/Rin a unit ratio, A = B); Rb (10 units of
    # 12.5 k) A/B interleaved; CMFB sense (8 units of 25 k) ABBA ABBA; the two zero resistors.
    # Dummies at both ends of every row.
    chain = {"IA": ["INP", "ria1", "ria2", "ria3", "XA"], "FA": ["XA", "rfa1", "rfa2", "rfa3", "V1N"],
             "IB": ["INN", "rib1", "rib2", "rib3", "XB"], "FB": ["XB", "rfb1", "rfb2", "rfb3", "V1P"],
             "BA": ["XA", "rba1", "rba2", "rba3", "rba4", "GND"], "BB": ["XB", "rbb1", "rbb2", "rbb3", "rbb4", "GND"],
             "CA": ["V1P", "rca1", "rca2", "rca3", "cms"], "CB": ["V1N", "rcb1", "rcb2", "rcb3", "cms"],
             "ZA": ["V1P", "cca1"], "ZB": ["V1N", "ccb1"]}

    def units(order):
        used = collections.Counter()
        out = [None]
        for g in order:
            k = used[g]
            used[g] += 1
            out.append((chain[g][k], chain[g][k + 1]))
        return out + [None]

    left = [
        res_array(ly, "preamp_r_in_fb", units("IA FA IB FB FB IB FA IA".split() * 2), 2, 29.52, 1.0,
                  {"INP": "r", "INN": "r", "XA": "r", "XB": "r", "V1P": "r", "V1N": "r"}, low="INP"),
        res_array(ly, "preamp_r_b", units("BA BB BB BA BB BA BA BB BB BA".split()), 2, 75.65, 1.0,
                  {"XA": "r", "XB": "r", "GND": "r"}, low="XA"),
        res_array(ly, "preamp_r_cm", units("CA CB CB CA CA CB CB CA".split()), 1, 75.68, 1.0,
                  {"V1P": "r", "V1N": "r", "cms": "r"}, low="V1P"),
        res_array(ly, "preamp_r_z", units(["ZA", "ZB"]), 2, 4.92, 1.0,
                  {"V1P": "r", "V1N": "r", "cca1": "r", "ccb1": "r"}, low="V1P"),
    ]
    # --- right column: rows stacked downwards, left edges at x = 0
    tr_right = collections.defaultdict(list)      # net -> [(y, a, b)] in the top cell
    y = 0
    for r in right:
        bb = r.cell.bbox()
        if r.cell.name.startswith("preamp_caps"):
            y -= 1500       # a bottom plate 1.2 um from foreign met3 above it (capm.2b)
        dy = y - bb.top
        place(cell, Part(r.cell), 0, dy)
        for ch, net, ty, a, b in r.tracks:
            tr_right[net].append((ty + dy, a, b))
        y = dy + bb.bottom - ROW_SPACE
    # --- nets and spines
    ports_top = ["VCM", "V1P", "V1N", "IB"]       # on the right channel's spines
    ports_left = ["INP", "INN"]                    # on the left channel's spines
    left_nets = {t[1] for r in left for t in r.tracks}
    need_r = [n for n in tr_right if len(tr_right[n]) > 1 or n in left_nets or n in ports_top or n in ("VDD", "GND")]
    # spines in the right channel, from its right edge leftwards: the supplies (wide), the
    # ports, then the rest by name
    width = {"VDD": 1200, "GND": 1200}
    spine_x = {}
    x = -2500          # the channel's right edge: met3 1.34 um from CAPM (capm.11), 1.2 from a bottom plate (capm.2b)
    for n in sorted(need_r, key=lambda n: (n not in ("VDD", "GND"), n not in ports_top, n)):
        w = width.get(n, SPINE_W)
        x -= w
        spine_x[n] = (x, x + w)
        x -= (PORT_PITCH if n in ports_top else SPINE_PITCH) - SPINE_W
    right_channel_left = x
    # --- left column: arrays stacked downwards, right ring edges at x_lc
    inl = ports_left + [n for n in sorted(left_nets) if n not in ports_left]
    x_lc = right_channel_left - 1500 - len(ports_left) * PORT_PITCH - (len(inl) - len(ports_left)) * SPINE_PITCH - 1500
    lspine_x = {}
    xs = x_lc + 1500
    for n in inl:
        lspine_x[n] = (xs, xs + SPINE_W)
        xs += PORT_PITCH if n in ports_left else SPINE_PITCH
    tr_left = collections.defaultdict(list)
    y = 0
    ring_boxes = []
    for r in left:
        bb = r.cell.bbox()
        dx, dy = x_lc - r.ring.right, y - bb.top
        place(cell, Part(r.cell), dx, dy)
        ring_boxes.append(r.ring.moved(dx, dy))
        for ch, net, ty, a, b in r.tracks:
            tr_left[net].append((ty + dy, a + dx, b + dx))
        y = dy + bb.bottom - ROW_SPACE

    def spine_rect(xr, ys):
        rect(cell, "met3", xr[0], min(ys) - 300, xr[1], max(ys) + 300)

    # right tracks to their spines
    spine_ys = collections.defaultdict(list)
    for n, tl in tr_right.items():
        if n not in spine_x:
            continue
        x0, x1 = spine_x[n]
        xc = (x0 + x1) // 2
        for ty, a, b in tl:
            rect(cell, "met2", x0 - 200, ty - TRACK_W // 2, a + 10, ty + TRACK_W // 2)
            rect(cell, "via2", xc - 100, ty - 100, xc + 100, ty + 100)
            spine_ys[n].append(ty)
    # left tracks to their spines
    lspine_ys = collections.defaultdict(list)
    for n, tl in tr_left.items():
        if n not in lspine_x:
            continue
        x0, x1 = lspine_x[n]
        xc = (x0 + x1) // 2
        for ty, a, b in tl:
            rect(cell, "met2", b - 10, ty - TRACK_W // 2, x1 + 200, ty + TRACK_W // 2)
            rect(cell, "via2", xc - 100, ty - 100, xc + 100, ty + 100)
            lspine_ys[n].append(ty)
    # straps: nets on both sides
    shared = [n for n in inl if n in spine_x]
    ys_l = [lspine_ys[n] for n in shared]
    y_s = min(max(v) for v in ys_l) if ys_l else 0
    for k, n in enumerate(shared):
        ys = y_s - k * STRAP_PITCH
        lx, rx = lspine_x[n], spine_x[n]
        rect(cell, "met4", lx[0] - 100, ys - STRAP_W // 2, rx[1] + 100, ys + STRAP_W // 2)
        for x0, x1 in (lx, rx):
            xc = (x0 + x1) // 2
            rect(cell, "via3", xc - 100, ys - 100, xc + 100, ys + 100)
        spine_ys[n].append(ys)
        lspine_ys[n].append(ys)
    for n in inl:
        if n not in shared and n not in ports_left and len(lspine_ys[n]) < 2:
            raise ValueError(f"left net {n} has nowhere to go")
    # --- frame: GND ring around everything, 2 um clear
    bbox = cell.bbox()
    top_y = bbox.top + 2000 + 1500          # room for the VDD rail
    fr = db.Box(bbox.left - 2000 - RING_TAP, bbox.bottom - 2000 - RING_TAP, bbox.right + 2000 + RING_TAP, top_y + 1000 + RING_TAP)
    place(cell, tap_ring(ly, fr.left, fr.bottom, fr.right, fr.top, "p"), 0, 0)
    # VDD rail (met2) along the top inside the ring; its spine meets it
    vdd_y = top_y
    rect(cell, "met2", fr.left + RING_TAP + 500, vdd_y - 500, fr.right - RING_TAP - 500, vdd_y + 500)
    spine_ys["VDD"].append(vdd_y + 200)
    x0, x1 = spine_x["VDD"]
    cut_array(cell, "via2", db.Box(x0, vdd_y - 500, x1, vdd_y + 500), 200, 200, 100)
    label(cell, "met2", db.Box(fr.right - RING_TAP - 1500, vdd_y - 500, fr.right - RING_TAP - 500, vdd_y + 500), "VDD")
    # GND spine down onto the ring's bottom side
    gb = fr.bottom + RING_TAP // 2
    spine_ys["GND"].append(gb)
    x0, x1 = spine_x["GND"]
    stack(cell, db.Box(x0, gb - 200, x1, gb + 200), "met1", "met3")
    label(cell, "met1", db.Box(fr.center().x - 500, fr.bottom, fr.center().x + 500, fr.bottom + RING_TAP), "GND")
    # resistor rings to the frame's left side in met1
    for rb in ring_boxes:
        yc = rb.bottom + RING_TAP // 2
        rect(cell, "met1", fr.left + RING_TAP // 2, yc - 200, rb.left + RING_TAP // 2, yc + 200)
    # ports: their spines run up to the frame's outer edge, 2 um apart, labelled there on met3
    for spines, ys, names in ((spine_x, spine_ys, ports_top), (lspine_x, lspine_ys, ports_left)):
        for n in names:
            ys[n].append(fr.top - 300)
            x0, x1 = spines[n]
            label(cell, "met3", db.Box(x0, fr.top - 600, x1, fr.top), n)
    for n, (x0, x1) in spine_x.items():
        spine_rect((x0, x1), spine_ys[n])
    for n, (x0, x1) in lspine_x.items():
        spine_rect((x0, x1), lspine_ys[n])
    return cell


# ---------------------------------------------------------------------------
# test cell (not a product block): one row of each kind, to check the row primitive
# ---------------------------------------------------------------------------
def _label_tracks(row):
    for ch, net, y, a, b in row.tracks:
        label(row.cell, "met2", db.Box(a, y - TRACK_W // 2, a + 400, y + TRACK_W // 2), net)


def selftest_prow(ly):
    """Not a product block: a PMOS row with a pair (dummies at both ends), a series stack, a
    wide strip (tap above and below) and a strip in a well on its own body net."""
    p = mos_row(ly, "selftest_prow", "p", [
        Strip("p", 4, 1, ["tl", "tl", "pa", "tl", "pb", "tl", "tl"], ["~", "XA", "XA", "XB", "XB", "~"], "tl", "pair"),
        Strip("p", 1.2, 12, ["nsd", None, "VDD"], ["cd1", "cd1"], "VDD", "stack"),
        Strip("p", 16, 2, ["VDD", "q", "VDD"], ["IB", "IB"], "VDD", "wide"),
        Strip("p", 5, 1, ["vb1", "r1"], ["vg"], "r1", "mr2"),
    ])
    _label_tracks(p)
    return p.cell


def selftest_nrow(ly):
    """Not a product block: an NMOS row, a wide strip and a stack."""
    n = mos_row(ly, "selftest_nrow", "n", [
        Strip("n", 20, 4, ["GND", "la", "GND"], ["vbl", "vbl"], "GND", "load"),
        Strip("n", 1, 20, ["nsd", None, "GND"], ["ng", "ng"], "GND", "nstack"),
    ])
    _label_tracks(n)
    return n.cell


def selftest_ndum(ly):
    """Not a product block: NMOS pair whose end dummies have D, G and S on the pair's source
    net and the body on GND (does LVS drop them?)."""
    n = mos_row(ly, "selftest_ndum", "n", [
        Strip("n", 4, 1, ["ct", "ct", "c1", "ct", "c2", "ct", "ct"], ["ct", "A", "A", "B", "B", "ct"], "GND", "pair"),
    ])
    ys = [t[2] for t in n.tracks if t[1] == "ct"]
    xs = min(t[3] for t in n.tracks if t[1] == "ct")
    xs -= 1000
    rect(n.cell, "met3", xs, min(ys) - 200, xs + 400, max(ys) + 200)
    for t in n.tracks:
        if t[1] == "ct":
            rect(n.cell, "met2", xs - 200, t[2] - TRACK_W // 2, t[3] + 10, t[2] + TRACK_W // 2)
            rect(n.cell, "via2", xs + 100, t[2] - 100, xs + 300, t[2] + 100)
    n.tracks = [t for t in n.tracks if not (t[0] == "g" and t[1] == "ct")]
    _label_tracks(n)
    return n.cell


# ===========================================================================
# level shifter and multiplexers (helper L3): logic rows, switches, resistor bank
# ===========================================================================
# ---------------------------------------------------------------------------
# wiring dimensions (nm)
# ---------------------------------------------------------------------------
V1_M2 = (260, 320)     # met2 around a via1: 0.055 all round, 0.085 on the two ends along the drop (via.4a/5a)
V1_M1 = (320, 260)     # met1 around a gate's via1: the gate bar is 0.23 high, so the 0.085 ends lie along it
V2 = 200               # via2 (via2.1a)
V2_M2 = (280, 370)     # met2 around a via2: 0.04 all round, 0.085 on the two ends along the drop (via2.4/5)
V2_M3 = 340            # met3 around a via2: 0.065 all round (m3.4) -> 0.33, 0.34 kept; also the track width
DROP_W = 160           # met2 drop (m2.1 0.14); beside a 0.28 via2 pad of a pin 0.395 um away it keeps 0.175 (m2.2 0.14)
TRACK_PITCH3 = 700     # met3 tracks: 0.34 wide, 0.36 apart (m3.2 0.3); their via2 pads on met2 keep 0.33
TRACK_END = 170        # met3 past the last via2 of a track (0.065 needed)
TRACK_SPACE = 400      # two nets on one track keep 0.4 (m3.2 0.3)
CONFLICT = 380         # opposite drops closer than this in x may not overlap in y: a 0.16 drop beside a
#                        0.28 pad needs 0.36 between centres (m2.2 0.14); pins 0.395 apart pass each other
CH_MARGIN = 450        # first/last track centre to the rows' highest met2 pad: 0.185 pad + 0.14 space, kept 0.45
RAIL_H = 480           # met1 rail over a tap strip (0.29 tap), wide for current
RING_CLEAR = 1200      # p-tap ring to an n-well: 0.13 (diff/tap.11); to an N tap 0.76 (diff/tap.20): 1.2 kept
GAP = 600              # diffusion to diffusion between neighbouring devices of a row: 0.3 (diff/tap.15a);
#                        0.6 keeps their S/D columns' met2 pads 0.56 apart
EXIT_GAP = 1000        # a gap that lets a drop pass through a row: drop 0.16 centred, 0.28 pads 0.56 away


def via1_pad(cell, x, y, m1=None):
    """via1 at (x, y) with its met2 pad; m1=(w, h) adds a met1 pad too (gate bars)."""
    h = V1 // 2
    rect(cell, "via1", x - h, y - h, x + h, y + h)
    rect(cell, "met2", x - V1_M2[0] // 2, y - V1_M2[1] // 2, x + V1_M2[0] // 2, y + V1_M2[1] // 2)
    if m1:
        rect(cell, "met1", x - m1[0] // 2, y - m1[1] // 2, x + m1[0] // 2, y + m1[1] // 2)


def via2_pad(cell, x, y):
    h = V2 // 2
    rect(cell, "via2", x - h, y - h, x + h, y + h)
    rect(cell, "met2", x - V2_M2[0] // 2, y - V2_M2[1] // 2, x + V2_M2[0] // 2, y + V2_M2[1] // 2)
    rect(cell, "met3", x - V2_M3 // 2, y - V2_M3 // 2, x + V2_M3 // 2, y + V2_M3 // 2)


# ---------------------------------------------------------------------------
# row elements
# ---------------------------------------------------------------------------
class Dev:
    """One schematic device drawn as nf fingers of w x l (um): g its gate net, cols the nets of its
    nf + 1 S/D columns from the left, body its bulk (GND for "n", the well's net for "p").
    wired=False: its columns get no drops (the caller straps them, as for the mux switches);
    gate_right: its gate pin over the last finger (the gate bar joins them all)."""

    def __init__(self, name, kind, w, l, g, cols, nf=1, body=None, wired=True, gate_right=False):
        assert len(cols) == nf + 1, name
        self.name, self.kind, self.w, self.l, self.g, self.cols, self.nf = name, kind, w, l, g, list(cols), nf
        self.body = body or ("GND" if kind == "n" else "VDD")
        self.wired = wired
        self.gate_right = gate_right          # the gate's pin on the last finger instead of the first
        self.width = nf * (nm(l) + SD) + SD
        self.pc = PC_N if kind == "n" else PC_P


class Gap:
    """Space in a row, width nm. exits [(net, dx)]: a drop from the net's track through the row,
    at x0 + dx, to the block's edge (bottom row: the bottom edge; top row: the top edge)."""

    def __init__(self, width, exits=()):
        self.width, self.exits = width, list(exits)


class Ext:
    """A pin the caller draws: a met2 landing at (x, y), reached from below ("n") or above ("p").
    y is absolute, or ("P", dy) for dy relative to the top row's diffusion tops (Yp)."""

    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


Pin = collections.namedtuple("Pin", "net x y side kind")


def _columns(p):
    """The S/D columns of a placed mos, left to right (met1 boxes)."""
    return sorted([b for _, b in p.pins["S"]] + [b for _, b in p.pins["D"]], key=lambda b: b.left)


def _xs(row):
    out, x = [], 0
    for e in row:
        out.append((e, x))
        x += e.width
    return out, x


def _segments(row, merge):
    """Runs of devices with one (kind, body): [kind, body, x0, x1, [devs]]; gaps up to merge nm
    between two runs of one (kind, body) are bridged."""
    segs = []
    for e, x0 in row:
        if not isinstance(e, Dev):
            continue
        if segs and segs[-1][:2] == [e.kind, e.body] and x0 - segs[-1][3] <= merge:
            segs[-1][3] = x0 + e.width
            segs[-1][4].append((e, x0))
        else:
            segs.append([e.kind, e.body, x0, x0 + e.width, [(e, x0)]])
    return segs


def logic_block(cell, bottom, top, ports=None, exts=(), n_ext=(0, 0), p_ext=(0, 0), margin=(0, 0),
                gnd="GND", ring=True):
    """The NMOS row `bottom` (diffusion bottoms on y = 0, gates up), the row `top` mirrored above
    it (diffusion tops on Yp, gates down), the channel between and a GND tap ring around all.
    ports {net: "left" | "right" | "bottom" | "top" | "left2"}: labelled at that edge of the ring,
    on met3 (a track run out), met2 (an exit) or, for "left2", met2 under the track's end. exts: the caller's pins. n_ext (y0, y1): the extent
    of the caller's parts in the bottom row; p_ext (dy0, dy1): that of its top-row parts, from Yp.
    margin: room (nm) inside the ring, left and right of the rows.
    Returns {box, Yp, tracks {net: (y, x0, x1)}, rails {net: [met1 box]}, ring, ...}."""
    ly = cell.layout()
    ports = dict(ports or {})
    brow, bx = _xs(bottom)
    trow, tx = _xs(top)
    xmin, xmax = 0, max(bx, tx)
    x_left = xmin - margin[0] - NWELL_OVER - RING_CLEAR - RING_TAP
    x_right = xmax + margin[1] + NWELL_OVER + RING_CLEAR + RING_TAP

    # ---- terminals of each net, and the joins between neighbours (series stacks)
    terms = collections.Counter()
    for row in (bottom, top):
        for e in row:
            if isinstance(e, Dev):
                terms[e.g] += 1
                for c in e.cols:
                    terms[c] += 1
            elif isinstance(e, Gap):
                for net, _ in e.exits:
                    terms[net] += 1
    for e in exts:
        terms[e.net] += 1
    for net in ports:
        terms[net] += 1

    def neighbours(row):
        """[(left dev, right dev)] of devices with no more than a plain gap of EXIT_GAP between."""
        out, prev = [], None
        for e, x0 in row:
            if isinstance(e, Dev):
                if prev is not None:
                    out.append((prev, e))
                prev = e
            elif not (isinstance(e, Gap) and not e.exits and e.width <= EXIT_GAP):
                prev = None
        return out

    def joins(row):
        """{(id(left dev), id(right dev))} of neighbours whose facing columns share a net."""
        return {(id(a), id(b)) for a, b in neighbours(row) if a.cols[-1] == b.cols[0]
                and a.cols[-1] not in (a.body, b.body) and a.kind == b.kind}

    bj, tj = joins(brow), joins(trow)
    pins = collections.defaultdict(list)
    rail_cols = collections.defaultdict(list)       # rail net -> [(x, y, side)] of columns on it
    nonrail = collections.Counter()                 # terminals of a net that do not sit on its rail

    def collect(row, jn, side, y_of):
        for i, (e, x0) in enumerate(row):
            if isinstance(e, Gap):
                for net, dx in e.exits:
                    pins[net].append(Pin(net, x0 + dx, None, side, "exit"))
                    nonrail[net] += 1
                continue
            if not isinstance(e, Dev):
                continue
            W, L = nm(e.w), nm(e.l)
            pitch = L + SD
            gdy = W + e.pc + CUT // 2                   # gate licon centre from the diffusion's far edge
            xg = x0 + SD + L // 2 + ((e.nf - 1) * pitch if e.gate_right else 0)
            pins[e.g].append(Pin(e.g, xg, y_of(gdy), side, "gate"))
            nonrail[e.g] += 1
            jl = any(b is e and (id(a), id(b)) in jn for a, b in neighbours(row))
            jr = any(a is e and (id(a), id(b)) in jn for a, b in neighbours(row))
            for j, net in enumerate(e.cols):
                xc = x0 + j * pitch + SD // 2
                if net == e.body:
                    rail_cols[net].append((xc, y_of(snap(W // 2)), side))
                    continue
                nonrail[net] += 1
                if not e.wired:
                    continue
                if j == 0 and jl:
                    continue
                if j == len(e.cols) - 1 and jr and terms[net] <= 2:
                    continue
                pins[net].append(Pin(net, xc, y_of(snap(W // 2)), side, "col"))

    # landings: a column's at half its width, a gate's on its licon row; measured up from the
    # bottom row's diffusion bottoms, and down from the top row's diffusion tops (Yp)
    collect(brow, bj, "n", lambda d: d)
    collect(trow, tj, "p", lambda d: ("P", -d))
    for e in exts:
        pins[e.net].append(Pin(e.net, e.x, e.y, e.side, "ext"))
        nonrail[e.net] += 1
    for net, cols in rail_cols.items():
        if nonrail[net] > 0 or net in ports:
            x, y, side = cols[0]
            pins[net].append(Pin(net, x, y, side, "rail"))

    nets = sorted(n for n in pins if len(pins[n]) >= 2 or n in ports)
    span = {}
    for n in nets:
        xs = [p.x for p in pins[n]]
        a, b = min(xs) - V2_M3 // 2 - TRACK_END, max(xs) + V2_M3 // 2 + TRACK_END
        if ports.get(n) in ("left", "left2"):
            a = x_left
        if ports.get(n) == "right":
            b = x_right
        span[n] = (a, b)
    # a drop from below at x and one from above near x: the lower one's track must lie lower
    below = collections.defaultdict(set)
    for a in nets:
        for b in nets:
            if a != b and any(pa.side == "n" and pb.side == "p" and abs(pa.x - pb.x) < CONFLICT
                              for pa in pins[a] for pb in pins[b]):
                below[b].add(a)
    order, done = [], set()
    while len(order) < len(nets):
        ready = [n for n in nets if n not in done and below[n] <= done]
        if not ready:
            rest = [n for n in nets if n not in done]
            for n in rest:
                print(n, [(p.x, p.side, p.kind) for p in pins[n]], file=sys.stderr)
            raise ValueError("tracks: cycle among " + "; ".join(f"{n} above {sorted(below[n] - done)}" for n in rest))
        # nets reached mostly from below go low
        ready.sort(key=lambda n: (-sum(p.side == "n" for p in pins[n]) / len(pins[n]), n))
        order.append(ready[0])
        done.add(ready[0])
    track, occupied = {}, collections.defaultdict(list)
    for n in order:
        k = max([track[m] + 1 for m in below[n]] + [0])
        a, b = span[n]
        while any(not (b + TRACK_SPACE <= c or d + TRACK_SPACE <= a) for c, d in occupied[k]):
            k += 1
        track[n] = k
        occupied[k].append((a, b))
    ntracks = max(track.values()) + 1 if track else 1

    # ---- bottom row
    bplaced = {}
    ntop = n_ext[1]
    for e, x0 in brow:
        if isinstance(e, Dev):
            assert e.kind == "n", e.name
            p = place(cell, mos(ly, e.kind, e.w, e.l, nf=e.nf, taps="", straps=False), x0, 0)
            bplaced[id(e)] = (p, _columns(p))
            ntop = max(ntop, nm(e.w) + e.pc + CUT // 2 + V1_M2[1] // 2)
    y0 = ntop + CH_MARGIN
    ys = [y0 + k * TRACK_PITCH3 for k in range(ntracks)]
    ch_top = ys[-1] + CH_MARGIN
    reach = max([nm(e.w) + e.pc + CUT // 2 + V1_M2[1] // 2 for e, _ in trow if isinstance(e, Dev)] + [-p_ext[0]])
    Yp = ch_top + reach
    tplaced = {}
    for e, x0 in trow:
        if isinstance(e, Dev):
            p = place(cell, mos(ly, e.kind, e.w, e.l, nf=e.nf, taps="", straps=False), x0, Yp, mirror=True)
            tplaced[id(e)] = (p, _columns(p))

    # ---- rails: tap strips under the bottom row and over the top row's segments
    dummy = Part(cell)
    b_rail = -TAP_GAP - TAP_W // 2               # strip centre, where mos() puts taps "b"
    t_rail = Yp + TAP_GAP + TAP_W // 2
    rails = collections.defaultdict(list)
    bsegs = _segments(brow, EXIT_GAP + 10)
    tsegs = _segments(trow, 2500)
    for kind, net, a, b, devs in bsegs:
        _tap_strip(cell, dummy, "p", db.Box(a, b_rail - TAP_W // 2, b, b_rail + TAP_W // 2), True)
        rails[net].append(rect(cell, "met1", a, b_rail - RAIL_H // 2, b, b_rail + RAIL_H // 2))
    well_top = t_rail + TAP_W // 2 + NWELL_OVER
    for i, (kind, net, a, b, devs) in enumerate(tsegs):
        _tap_strip(cell, dummy, "n" if kind == "p" else "p", db.Box(a, t_rail - TAP_W // 2, b, t_rail + TAP_W // 2), True)
        rails[net].append(rect(cell, "met1", a, t_rail - RAIL_H // 2, b, t_rail + RAIL_H // 2))
        if kind == "p":
            low = Yp - max(nm(e.w) + e.pc + CUT + POLY_OVER_PC for e, _ in devs) - NWELL_OVER
            rect(cell, "nwell", a - NWELL_OVER, low, b + NWELL_OVER, well_top)
        if i:
            pk, pnet, pa, pb, _ = tsegs[i - 1]
            need = WELL_GAP + 2 * NWELL_OVER if kind == pk == "p" else 2000
            assert a - pb >= need, (f"top row: {pnet} and {net} runs {a - pb} nm apart, need {need}")
    for segs, placed, yr, up in ((bsegs, bplaced, b_rail, False), (tsegs, tplaced, t_rail, True)):
        for kind, net, a, b, devs in segs:
            for e, x0 in devs:
                p, cols = placed[id(e)]
                for c, n in zip(cols, e.cols):
                    if n == e.body:        # a column on the rail: met1 straight to it
                        if up:
                            rect(cell, "met1", c.left, c.top - 10, c.right, yr - RAIL_H // 2 + 10)
                        else:
                            rect(cell, "met1", c.left, yr + RAIL_H // 2 - 10, c.right, c.bottom + 10)
    for row, jn, placed in ((brow, bj, bplaced), (trow, tj, tplaced)):
        for a, b in neighbours(row):
            if (id(a), id(b)) in jn:       # facing columns on one net: joined in met1 across the gap
                ca, cb = placed[id(a)][1][-1], placed[id(b)][1][0]
                rect(cell, "met1", ca.left, max(ca.bottom, cb.bottom), cb.right, min(ca.top, cb.top))

    # ---- ring
    ring_y0 = min(b_rail - TAP_W // 2 - 1000, n_ext[0] - 1000) - RING_TAP
    ring_y1 = max(well_top + RING_CLEAR, Yp + p_ext[1] + 1000) + RING_TAP
    box = db.Box(x_left, ring_y0, x_right, ring_y1)

    # ---- tracks and drops
    tracks, exits = {}, {}
    for n in nets:
        yt = ys[track[n]]
        a, b = span[n]
        rect(cell, "met3", a, yt - V2_M3 // 2, b, yt + V2_M3 // 2)
        tracks[n] = (yt, a, b)
        last = None
        for p in sorted(pins[n], key=lambda p: p.x):
            y = p.y
            if isinstance(y, tuple):
                y = Yp + y[1]
            if y is None:
                y = ring_y0 if p.side == "n" else ring_y1
            if last is not None and p.x - last < 600:
                # a second pin of the net within 0.6 um: no second via2 (via2.2 0.2), met2 joins the pads
                rect(cell, "met2", last, yt - V2_M2[1] // 2, p.x, yt + V2_M2[1] // 2)
                rect(cell, "met2", p.x - V2_M2[0] // 2, yt - V2_M2[1] // 2, p.x + V2_M2[0] // 2, yt + V2_M2[1] // 2)
            else:
                via2_pad(cell, p.x, yt)
                last = p.x
            if p.kind in ("gate", "col", "rail"):
                via1_pad(cell, p.x, y, V1_M1 if p.kind == "gate" else None)
            rect(cell, "met2", p.x - DROP_W // 2, min(y, yt), p.x + DROP_W // 2, max(y, yt))
            if p.kind == "exit":
                exits[n] = p.x
            if p.kind == "exit" and ports.get(n) in ("bottom", "top"):
                e = db.Box(p.x - DROP_W // 2, y if p.side == "n" else y - RING_TAP,
                           p.x + DROP_W // 2, y + RING_TAP if p.side == "n" else y)
                label(cell, "met2", e, n)
        if ports.get(n) in ("left", "right"):
            x = a if ports[n] == "left" else b - RING_TAP
            label(cell, "met3", db.Box(x, yt - V2_M3 // 2, x + RING_TAP, yt + V2_M3 // 2), n)
        if ports.get(n) == "left2":        # a supply: down to met2 over the ring, labelled there
            via2_pad(cell, a + RING_TAP + 700, yt)
            m2 = rect(cell, "met2", a, yt - V2_M2[1] // 2, a + RING_TAP + 700, yt + V2_M2[1] // 2)
            label(cell, "met2", db.Box(a, m2.bottom, a + RING_TAP, m2.top), n)

    # ---- HVI over the whole block: every device, tap and well here is 5 V (nwell.9, hvi)
    rbox(cell, "hvi", box)
    info = {"box": box, "Yp": Yp, "tracks": tracks, "rails": rails, "b_rail": b_rail, "t_rail": t_rail,
            "x_left": x_left, "x_right": x_right, "tsegs": tsegs, "bsegs": bsegs, "ys": ys,
            "tplaced": tplaced, "bplaced": bplaced, "well_top": well_top, "exits": exits, "bx": bx}
    if ring:
        r = place(cell, tap_ring(ly, x_left, ring_y0, x_right, ring_y1, "p", hv=True), 0, 0)
        info["ring"] = r
        # bottom strips to the ring's bottom side, every 10 um, in met1 (exits cross them in met2)
        for kind, net, a, b, devs in bsegs:
            for x in list(range(a, b - 400, 10000)) + [b - 400]:
                rect(cell, "met1", x, ring_y0 + RING_TAP // 2, x + 400, b_rail)
        # top-row GND strips (NMOS in the top row) to the ring's top side
        for kind, net, a, b, devs in tsegs:
            if net == gnd:
                for x in list(range(a, b - 400, 10000)) + [b - 400]:
                    rect(cell, "met1", x, t_rail, x + 400, ring_y1 - RING_TAP // 2)
        gb = r.box("B", 0)
        label(cell, "met1", db.Box(gb.center().x - 200, gb.bottom, gb.center().x + 200, gb.top), gnd)
    return info


# ---------------------------------------------------------------------------
# supplies brought to a block's edge
# ---------------------------------------------------------------------------
SUPPLY = (-600, 1400)  # met2 supply rail over a top-row tap strip, from its centre: 2 um, from 0.205 above the
#                        diffusion tops (the top row's met2 bars and pads end 0.25 below them) to 0.275 short
#                        of the ring (0.28 inside it after RING_CLEAR)


def supply_rail(cell, rail, x0, x1, net=None):
    """met2 over a top-row met1 rail (via1 every 0.5 um) running on to x0 .. x1 (the block's edges,
    over the GND ring's met1); labelled net at both ends when given. Returns the met2 box."""
    yc = rail.center().y
    m2 = rect(cell, "met2", x0, yc + SUPPLY[0], x1, yc + SUPPLY[1])
    for x in range(rail.left + 200, rail.right - 350, 500):
        rect(cell, "via1", x, yc - V1 // 2, x + V1, yc + V1 // 2)
    if net:
        label(cell, "met2", db.Box(x0, m2.bottom, x0 + RING_TAP, m2.top), net)
        label(cell, "met2", db.Box(x1 - RING_TAP, m2.bottom, x1, m2.top), net)
    return m2


def info_of(ly):
    """Positions (ring box, tracks, rails, buses) of the sub-blocks drawn in ly, by cell name."""
    if getattr(ly, "_l3_info", None) is None:
        ly._l3_info = {}
    return ly._l3_info


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------
DET_PITCH = 1300       # detector stack: device to device; gate poly bar (0.905 above a P diffusion) to the
#                        next device's gate end (0.13 below its diffusion) 0.265 (poly.2 0.21)
DET_NP = 2000          # the NMOS pair's top diffusion to the PMOS's: N diff to well 0.34 (diff/tap.9) and
#                        P diff in well 0.33 (diff/tap.17), the NMOS's gate bar outside the well


def detector(cell, x0):
    """The DVDD-presence detector of levelshift: MND2, MND1 (nfet 0.42/20) and MPD4 .. MPD1 (pfet
    0.42/20) stacked at DET_PITCH, each drawn as mos() draws every device here (channel along x,
    width along y), from y = 0 (the bottom row's diffusion line) at x0. The series chain GND-MND2-PDN-MND1-PDR-MPD4-PDM3-MPD3-PDM2-
    MPD2-PDM1-MPD1-VDD zigzags: each link a met1 jumper between facing end columns (left and right
    ends in turn), 0.145 clear of the gate bars' met1 (m1.2 0.14). All gates (DVDD) are joined by a
    met2 spine with a via1 on each gate bar; the PMOS's well has its n-tap strip (VDD) above MPD1.
    Returns (exts, width, top, GND rail): the Ext pins DVDD, PDR and VDD for the channel, the
    stack's width and top (its well's), and the met1 rail of its p-tap strip."""
    ly = cell.layout()
    stack_ = [("MND2", "n", ["GND", "PDN"]), ("MND1", "n", ["PDR", "PDN"]),
              ("MPD4", "p", ["PDR", "PDM3"]), ("MPD3", "p", ["PDM2", "PDM3"]),
              ("MPD2", "p", ["PDM2", "PDM1"]), ("MPD1", "p", ["VDD", "PDM1"])]
    y, placed = 0, []
    for k, (name, kind, nets) in enumerate(stack_):
        if k and kind != stack_[k - 1][1]:
            y += DET_NP - DET_PITCH
        p = place(cell, mos(ly, kind, 0.42, 20, taps="", straps=False), x0, y)
        placed.append((name, kind, nets, p, _columns(p), y))
        y += DET_PITCH
    X = nm(20) + 2 * SD                            # 0.42/20, one finger: 20 + 2 x 0.29 of S/D
    # jumpers: consecutive devices' facing end columns on one net
    for (na, ka, ca, pa, cola, ya), (nb, kb, cb, pb, colb, yb) in zip(placed, placed[1:]):
        for side in (0, 1):
            if ca[side] == cb[side]:
                a, b = cola[side], colb[side]
                # 0.275 of the 0.29 column: 0.145 from the gate bar's met1 (m1.2)
                xl, xr = (a.left, a.right - 10) if side == 0 else (a.left + 15, a.right)
                rect(cell, "met1", xl, a.bottom, xr, b.top)
    # the PMOS's n-tap strip above MPD1, as mos() puts taps "t": 0.405 above the gate licon's edge
    top_dev = placed[-1]
    y_strip = top_dev[5] + nm(0.42) + PC_P + TOP_TAP
    sbox = db.Box(x0, y_strip, x0 + X, y_strip + TAP_W)
    _tap_strip(cell, Part(cell), "n", sbox, True)
    yc = sbox.center().y
    # (the strip keeps its own 0.23 met1: a wider rail would come within 0.1 of MPD1's gate pad)
    c = top_dev[4][0]                               # MPD1's VDD column up to the strip
    rect(cell, "met1", c.left, c.bottom, c.right - 10, yc)
    p_low = [d for d in placed if d[1] == "p"][0][5]
    rect(cell, "nwell", x0 - NWELL_OVER, p_low - GATE_EXT - NWELL_OVER, x0 + X + NWELL_OVER, sbox.top + NWELL_OVER)
    # MND2's GND column down to a p-tap strip on the row's strip line
    b_rail = -TAP_GAP - TAP_W // 2
    _tap_strip(cell, Part(cell), "p", db.Box(x0, b_rail - TAP_W // 2, x0 + X, b_rail + TAP_W // 2), True)
    grail = rect(cell, "met1", x0, b_rail - RAIL_H // 2, x0 + X, b_rail + RAIL_H // 2)
    c = placed[0][4][0]
    rect(cell, "met1", c.left, grail.top - 10, c.right - 10, c.top)
    # DVDD: a via1 on every gate bar and a met2 spine through them, at the middle of the gates
    xg = x0 + SD + 10000
    gys = []
    for name, kind, nets, p, cols, yd in placed:
        gy = yd + nm(0.42) + (PC_N if kind == "n" else PC_P) + CUT // 2
        via1_pad(cell, xg, gy, V1_M1)
        gys.append(gy)
    rect(cell, "met2", xg - DROP_W // 2, gys[0], xg + DROP_W // 2, gys[-1])
    # PDR: a via1 on MPD4's left column, where the channel's drop starts
    c = placed[2][4][0]
    xp, yp = c.center().x, snap(c.center().y)
    via1_pad(cell, xp, yp)
    # VDD: a via1 on the strip's rail near its right end
    xv = x0 + X - 1000
    via1_pad(cell, xv, yc, V1_M1)
    exts = [Ext("DVDD", xg, gys[-1], "n"), Ext("PDR", xp, yp, "n"), Ext("VDD", xv, yc, "n")]
    return exts, X, sbox.top + NWELL_OVER, grail


def levelshift(ly):
    """cells/levelshift.spice: 22 devices. The bottom row holds the NMOS of the input inverter, the
    latch and the output inverters and, at its right, the detector's six 0.42/20 devices stacked
    (detector()); the top row the PMOS, the input inverter's (body DVDD) in its own well at the left,
    2.0 um from the VDD well. IN leaves at the left edge and OUT, OUTB at the right on met3; DVDD
    (left) and VDD (right) on met2 rails over their tap strips."""
    cell = ly.create_cell("levelshift")
    bottom = [
        Dev("MNI", "n", 1, 0.5, "IN", ["GND", "INB"]), Gap(GAP),
        Dev("MNA", "n", 8, 0.5, "IN", ["GND", "XS"]), Gap(GAP),
        Dev("MNEN", "n", 8, 0.5, "PDB", ["XS", "X"]), Gap(GAP),
        Dev("MNO", "n", 2, 0.5, "X", ["OUT", "GND"]), Gap(GAP),
        Dev("MNB", "n", 4, 0.5, "INB", ["GND", "Y"]), Gap(GAP),
        Dev("MNPD", "n", 4, 0.5, "PD", ["Y", "GND"]), Gap(GAP),
        Dev("MNOB", "n", 2, 0.5, "Y", ["GND", "OUTB"]), Gap(GAP),
        Dev("MNP1", "n", 0.42, 2, "PDR", ["GND", "PDB"]), Gap(GAP),
        Dev("MNP2", "n", 0.42, 0.5, "PDB", ["PD", "GND"]),
    ]
    x_det = sum(e.width for e in bottom) + 2000    # the detector's well 1.3 um from MNP2 (N diff to well 0.34)
    exts, det_w, det_top, grail = detector(cell, x_det)
    bottom += [Gap(2000), Gap(det_w)]
    top = [
        Dev("MPI", "p", 3, 0.5, "IN", ["DVDD", "INB"], body="DVDD"), Gap(WELL_GAP + 2 * NWELL_OVER),
        Dev("MPA", "p", 1, 1, "Y", ["X", "VDD"]), Gap(GAP),
        Dev("MPO", "p", 5, 0.5, "X", ["OUT", "VDD"]), Gap(GAP),
        Dev("MPB", "p", 1, 1, "X", ["VDD", "Y"]), Gap(GAP),
        Dev("MPOB", "p", 5, 0.5, "Y", ["VDD", "OUTB"]), Gap(GAP),
        Dev("MPP1", "p", 0.42, 2, "PDR", ["VDD", "PDB"]), Gap(GAP),
        Dev("MPP2", "p", 1, 0.5, "PDB", ["PD", "VDD"]),
    ]
    info = logic_block(cell, bottom, top, ports={"IN": "left", "OUT": "right", "OUTB": "right"},
                       exts=exts, n_ext=(0, det_top))
    # the detector's GND strip: to the row's strip and down to the ring
    box = info["box"]
    rect(cell, "met1", x_det - 2000, grail.bottom, x_det, grail.top)
    for x in (grail.left + 1000, grail.right - 1400):
        rect(cell, "met1", x, box.bottom + RING_TAP // 2, x + 400, grail.bottom)
    # supplies: met2 over the rails, DVDD's (the input inverter's well, leftmost) out to the left
    # edge and VDD's (the rest of the top row) out to the right edge, labelled there
    (rd,), (rv,) = info["rails"]["DVDD"], info["rails"]["VDD"]
    m2d = supply_rail(cell, rd, box.left, rd.right)
    m2v = supply_rail(cell, rv, rv.left, box.right)
    label(cell, "met2", db.Box(box.left, m2d.bottom, box.left + RING_TAP, m2d.top), "DVDD")
    label(cell, "met2", db.Box(box.right - RING_TAP, m2v.bottom, box.right, m2v.top), "VDD")
    info["m2_DVDD"], info["m2_VDD"] = [m2d], [m2v]
    info_of(ly)["levelshift"] = info
    return cell


def switch_straps(cell, info, dev, y_top, pitch=2500, strap=1200):
    """IN and OUT of a transmission gate's device (drawn with wired=False, columns alternating
    OUT, IN, ... from the left, in the top row): a met2 bar on each half of the diffusion (OUT on
    the half by the gate, IN on the half by the tap strip) with via1 on its own columns, and met3
    straps from each bar up to y_top[net], OUT and IN in turn every pitch (2.5 um: against 5 um it
    took 0.4 ohm off mux3's on-resistance in an rc extraction). Returns {net: [strap boxes]}."""
    Yp = info["Yp"]
    p, cols = info["tplaced"][id(dev)]
    W = nm(dev.w)
    half = snap(W // 2)
    bars = {"OUT": db.Box(cols[0].left, Yp - W + 250, cols[-1].right, Yp - half - 250),
            "IN": db.Box(cols[0].left, Yp - half + 250, cols[-1].right, Yp - 250)}
    for net, bar in bars.items():
        rbox(cell, "met2", bar)
        for c, n in zip(cols, dev.cols):
            if n == net:
                cut_array(cell, "via1", c & bar, 150, 170, 70)   # via1 0.15 in the 0.29 column: 0.07 across
    X = cols[-1].right - cols[0].left
    n = max(2, X // pitch)
    strap = min(strap, X // n - 400) // 10 * 10           # neighbouring straps 0.4 apart (m3.2 0.3)
    assert strap >= 400, (dev.name, strap)           # room for a via2 with 0.1 of met3 round it
    straps = collections.defaultdict(list)
    for i in range(n):
        net = ("OUT", "IN")[i % 2]
        xc = snap(cols[0].left + (2 * i + 1) * X // (2 * n))
        bar = bars[net]
        sb = rect(cell, "met3", xc - strap // 2, bar.bottom, xc + strap // 2, y_top[net])
        cut_array(cell, "via2", sb & bar, 200, 200, 100)          # via2 0.2 (via2.1a), met3 over it 0.065 (m3.4)
        straps[net].append(sb)
    return straps


def mux_sw(ly, name, big):
    """cells/mux2.spice mux2_sw (big=False) or cells/mux3.spice mux3_sw (big=True). Top row, from
    the left: the switch NMOS (its own p-tap strip, GND), the switch PMOS and MPW1 in the switched
    well (WELL), then the drivers' PMOS and MPW2 (VDD well); the drivers' NMOS in the bottom row
    under their PMOS, at the right end, where A and F leave at the bottom edge (met2) towards the
    mux's decode. The switches' gate pins sit on their last fingers, next to the drivers. IN on a
    met3 bus and OUT on a met4 bus above the top edge, fed by met3 straps from bars over the
    switch devices. Every device is drawn as mos() draws it: one orientation."""
    cell = ly.create_cell(name)
    if big:
        # drivers: fingers of at most 12 um so the rows stay within the 14 um switch height;
        # the sum of the fingers is the schematic's W x m (netgen merges parallel devices)
        ni1, pi1, ng, pg, ni2, pi2, ngb, pgb = (3, 1), (8, 1), (6, 2), (10, 3), (6, 1), (7.5, 2), (6, 4), (12, 5)
        sw_n, sw_p, pw = (14, 25), (14, 75), 2      # switch NMOS 25 x 14 = 350, PMOS 75 x 14 = 1050 (3 x 350)
    else:
        ni1, pi1, ng, pg, ni2, pi2, ngb, pgb = (1, 1), (2.5, 1), (1, 1), (2.5, 1), (1, 1), (2.5, 1), (2, 1), (5, 1)
        sw_n, sw_p, pw = (10, 2), (10, 6), 1        # switch NMOS 2 x 10 = 20, PMOS 6 x 10 = 60

    def alt(a, b, nf):
        return [a if j % 2 == 0 else b for j in range(nf + 1)]

    mns = Dev("MNS", "n", sw_n[0], 0.5, "G", alt("OUT", "IN", sw_n[1]), nf=sw_n[1], wired=False,
              gate_right=True)
    # the PMOS's last column is IN, joined in met1 to MPW1's IN column beside it
    mps = Dev("MPS", "p", sw_p[0], 0.5, "GB", alt(*(("OUT", "IN") if sw_p[1] % 2 else ("IN", "OUT")), sw_p[1]),
              nf=sw_p[1], body="WELL", wired=False, gate_right=True)
    top = [
        mns,
        Gap(2000),                    # the NMOS's p-tap to the WELL well: 0.76 (diff/tap.20), N diff to well 0.34
        mps, Gap(GAP),
        Dev("MPW1", "p", pw, 0.5, "GB", ["IN", "WELL"], body="WELL"),
        Gap(WELL_GAP + 2 * NWELL_OVER),   # WELL's well to the VDD well (nwell.8)
    ]
    x_drv = sum(e.width for e in top)
    top += [
        Dev("MPW2", "p", pw, 0.5, "G", ["WELL", "VDD"]), Gap(GAP),
        Dev("MPGB", "p", pgb[0], 0.5, "N2", alt("GB", "VDD", pgb[1]), nf=pgb[1]), Gap(GAP),
        Dev("MPF", "p", 4, 0.5, "GB", ["F", "VDD"]), Gap(GAP),
        Dev("MPG", "p", pg[0], 0.5, "N1", alt("VDD", "G", pg[1]), nf=pg[1]), Gap(GAP),
        Dev("MPI2", "p", pi2[0], 0.5, "N1", alt("VDD", "N2", pi2[1]), nf=pi2[1]), Gap(GAP),
        Dev("MPI1", "p", pi1[0], 0.5, "A", alt("VDD", "N1", pi1[1]), nf=pi1[1]),
    ]
    bottom = [
        Gap(x_drv),                   # the drivers' NMOS under their PMOS
        Dev("MNGB", "n", ngb[0], 0.5, "N2", alt("GND", "GB", ngb[1]), nf=ngb[1]), Gap(GAP),
        Dev("MNF", "n", 0.42, 1, "GB", ["GND", "F"]),
        Gap(EXIT_GAP, exits=[("F", EXIT_GAP // 2)]),
        Dev("MNG", "n", ng[0], 0.5, "N1", alt("GND", "G", ng[1]), nf=ng[1]), Gap(GAP),
        Dev("MNI2", "n", ni2[0], 0.5, "N1", alt("GND", "N2", ni2[1]), nf=ni2[1]), Gap(GAP),
        Dev("MNI1", "n", ni1[0], 0.5, "A", alt("GND", "N1", ni1[1]), nf=ni1[1]),
        Gap(EXIT_GAP, exits=[("A", EXIT_GAP // 2)]),
    ]
    info = logic_block(cell, bottom, top, ports={"A": "bottom", "F": "bottom"})
    box = info["box"]
    # VDD: met2 over the drivers' rail, on to both edges (the mux places these cells side by side)
    info["m2_VDD"] = supply_rail(cell, info["rails"]["VDD"][0], box.left, box.right, "VDD")
    # IN and OUT: straps over the ring to a met4 OUT bus, then a met3 IN bus above it
    # OUT bus, met4: in mux3 it joins three switches and carries their current to the resistors
    # under the last one (up to about 250 um): 5 um high keeps that near 2 ohm (met4 0.047 ohm/sq);
    # in mux2, 2 um
    hob = 5000 if big else 2000
    y_ob = box.top + 1000
    hib = 4000 if big else 2000           # IN bus, met3, above the OUT bus; OUT straps stop 1 um below it
    y_ib = y_ob + hob + 1000
    straps = collections.defaultdict(list)
    for dev in (mns, mps):
        for net, boxes in switch_straps(cell, info, dev, {"OUT": y_ob + hob, "IN": y_ib + hib}).items():
            straps[net] += boxes
    outs = straps["OUT"]
    x0 = min(b.left for b in outs) - 500
    x1 = max(b.right for b in outs) + 500
    ob = rect(cell, "met4", x0, y_ob, x1, y_ob + hob)
    for sb in outs:
        cut_array(cell, "via3", db.Box(sb.left, y_ob, sb.right, y_ob + hob), 200, 200, 90)
    ins = straps["IN"]
    ib = rect(cell, "met3", min(b.left for b in ins), y_ib, max(b.right for b in ins), y_ib + hib)
    label(cell, "met4", db.Box(ob.left, ob.bottom, ob.left + 1000, ob.top), "OUT")
    label(cell, "met3", db.Box(ib.left, ib.bottom, ib.left + 1000, ib.top), "IN")
    info["out_bus"], info["in_bus"] = ob, ib
    info_of(ly)[name] = info
    return cell


def res_bank(cell, x0, y0, n, w, l, a_net, b_net, space=1.0):
    """n res_high_po w x l (um) in parallel on one row from (x0, y0), with a shorted dummy at each
    end, in a p-tap ring (GND). Heads A (below) joined by a bar (a_net), heads B (above) by another
    (b_net): met2 and met3 over the heads' met1, via1 and via2 over each head. Returns
    {a_net: bar, b_net: bar, "ring": box}, the bars' boxes (met2 = met3)."""
    ly = cell.layout()
    unit = res_unit(ly, w, l, implants=False)
    W, Lr = nm(w), nm(l)
    pitch = W + nm(space)
    heads = []
    for i in range(n + 2):
        p = place(cell, unit, x0 + i * pitch, y0)
        heads.append((p.box("A"), p.box("B")))
    X = (n + 2) * pitch - nm(space)
    poly = db.Box(x0, y0 - RES_HEAD, x0 + X, y0 + Lr + RES_HEAD)
    rbox(cell, "rpm", grown(poly, RPM_OVER))          # one RPM, PSDM and NPC over the row (rpm.2 space 0.84)
    rbox(cell, "psdm", grown(poly, RPSDM_OVER))
    rbox(cell, "npc", grown(poly, RNPC_OVER))
    # bars: met2 and met3 over the real units' heads and 1 um beyond them; a met1 bar alone (1 um
    # by 34 um, 0.125 ohm/sq) measured 2.3 to 3.1 ohm from the far unit to the exit in an rc
    # extraction, against the 26 ohm of the five units
    a0, a1 = heads[1][0], heads[n][0]
    b0, b1 = heads[1][1], heads[n][1]
    bar_a = db.Box(a0.left, a0.bottom - 1000, a1.right, a0.top)
    bar_b = db.Box(b0.left, b0.bottom, b1.right, b0.top + 1000)
    for bar in (bar_a, bar_b):
        rbox(cell, "met2", bar)
        rbox(cell, "met3", bar)
    for hd in heads[1:n + 1]:
        for hb in hd:
            cut_array(cell, "via1", hb, 150, 170, 85)
            cut_array(cell, "via2", hb, 200, 200, 100)
    # ring: poly to the ring's diffusion 1.5 um at the sides (poly.9 0.48, RPM kept clear), 1 um past the bars
    rx0, rx1 = x0 - 1500 - RING_TAP, x0 + X + 1500 + RING_TAP
    ry0, ry1 = bar_a.bottom - 1000 - RING_TAP, bar_b.top + 1000 + RING_TAP
    r = place(cell, tap_ring(ly, rx0, ry0, rx1, ry1, "p"), 0, 0)
    # dummies: both heads to the ring's nearer side in met1 (shorted: LVS drops them)
    for hd, side in ((heads[0], rx0 + RING_TAP // 2), (heads[-1], rx1 - RING_TAP // 2)):
        for hb in hd:
            yc = snap(hb.center().y)
            rect(cell, "met1", min(side, hb.left), yc - 250, max(side, hb.right), yc + 250)
    return {a_net: bar_a, b_net: bar_b, "ring": db.Box(rx0, ry0, rx1, ry1), "ring_part": r}


def _ring_bridges(cell, inner, outer_y, xs, up):
    """met1 from a sub-block's ring side (inner box's top if up, else bottom) to the parent's ring
    side at outer_y, 0.4 um wide at each x: the GND rings joined."""
    for x in xs:
        if up:
            rect(cell, "met1", x, inner.top - RING_TAP // 2, x + 400, outer_y)
        else:
            rect(cell, "met1", x, outer_y, x + 400, inner.bottom + RING_TAP // 2)


def mux_block(ly, name, ls, sw, dec_bottom, dec_top, sw_name, dec_after, resistors=None):
    """A multiplexer. Top row: switch cells (sw [(IN, A, F)], one layout, one orientation, abutted)
    with the decode's PMOS after the first dec_after of them; bottom row: the level shifters
    (ls [(IN, OUT, OUTB)]) side by side, ending where the decode's NMOS start, under its PMOS, so
    that the level shifters' outputs and the decode's own nets stay short and the switches' A and
    F (at each cell's right end) reach the decode from both sides. One channel between the rows.
    The level shifters' side ports come into the gaps beside them in met3 and reach the channel
    there; their VDD and DVDD rails drop to it in met2. The switches' VDD rails and OUT buses
    (met4) are joined over the decode; resistors: (n, w, l, OUT net) puts a resistor bank between
    that bus (the net OUTS) and the OUT port at the right."""
    cell = ly.create_cell(name)
    lsc = ly.cell("levelshift") or levelshift(ly)
    swc = ly.cell(sw_name) or mux_sw(ly, sw_name, sw_name == "mux3_sw")
    li, si = info_of(ly)["levelshift"], info_of(ly)[sw_name]
    lbox, sbox = li["box"], si["box"]
    sw_top = swc.bbox().top                         # the IN bus, above the switch cell's ring
    # ---- top row: switch cells, the decode's PMOS after dec_after of them
    D = 9000                                        # switch cells' bottoms this far below Yp: below any decode PMOS pad
    GV = NWELL_OVER + RING_CLEAR + 2500             # switch ring to the decode's well, the VDD entry 1 um from the ring
    GV2 = NWELL_OVER + RING_CLEAR + 1000            # the decode's well to the next switch ring
    top, sw_at = [], []
    x, x_dec = 0, None
    for k in range(len(sw) + 1):
        if k == dec_after:
            x_dec = x + GV
            top += [Gap(GV)] + dec_top
            x = x_dec + sum(e.width for e in dec_top)
            if k < len(sw):
                top.append(Gap(GV2))
                x += GV2
        if k < len(sw):
            sw_at.append(x)
            top.append(Gap(sbox.width()))
            x += sbox.width()                        # neighbours' rings abut (overlapping, their cuts would merge)
    xv = x_dec - GV + 1000
    vy = si["m2_VDD"].center().y - sbox.bottom - D   # the switches' VDD rail, from Yp
    exts = [Ext("VDD", xv, ("P", vy), "p")]
    for k, (sin, a, f) in enumerate(sw):
        for net, local in ((a, "A"), (f, "F")):
            exts.append(Ext(net, sw_at[k] - sbox.left + si["exits"][local], ("P", -D), "p"))
    # ---- bottom row: each level shifter with a gap for its input before it and for its outputs after
    ENTRY = 700                                     # entries 0.7 apart: 0.34 met3 pads, 0.28 met2 pads
    group, ls_at, entries = [], [], []
    x = 0
    for i, (sin, sout, soutb) in enumerate(ls):
        if i == 0:                                  # the first one's input, in a gap of its own
            gw = 1000 + ENTRY + 1000
            entries.append((sin, x + 1000 + ENTRY // 2, 0, "r"))
            group.append(Gap(gw))
            x += gw
        ls_at.append(x)
        group.append(Gap(lbox.width()))
        x += lbox.width()
        ents = [(sout, i, "l"), (soutb, i, "l")] + ([(ls[i + 1][0], i + 1, "r")] if i + 1 < len(ls) else [])
        gw = 1000 + len(ents) * ENTRY + 1000
        for k, (net, j, side) in enumerate(ents):
            entries.append((net, x + 1000 + k * ENTRY + ENTRY // 2, j, side))
        group.append(Gap(gw))
        x += gw
    shift = max(0, x_dec - x)                        # the decode's NMOS under its PMOS
    bottom = [Gap(shift)] + group + dec_bottom
    ls_at = [a + shift for a in ls_at]
    y_ls = -TAP_GAP - TAP_W                          # level shifters' ring bottoms on the strips' bottom
    dy_ls = y_ls - lbox.bottom
    for net, xe, i, side in entries:
        xe += shift
        port = ("OUT", "OUTB")[ls[i][1:].index(net)] if side == "l" else "IN"
        yt, a, b = li["tracks"][port]
        y = yt + dy_ls
        edge = ls_at[i] + (lbox.width() if side == "l" else 0)
        rect(cell, "met3", min(edge, xe), y - V2_M3 // 2, max(edge, xe), y + V2_M3 // 2)
        via2_pad(cell, xe, y)
        exts.append(Ext(net, xe, y, "n"))
    for i in range(len(ls)):
        dx = ls_at[i] - lbox.left
        for net in ("VDD", "DVDD"):
            m2, r1 = li["m2_" + net][0], li["rails"][net][0]    # drop from the middle of the strip's rail
            exts.append(Ext(net, snap(r1.center().x + dx), m2.center().y + dy_ls, "n"))
    ports = {s_[0]: "left" for s_ in ls}
    ports["DVDD"] = "left2"
    info = logic_block(cell, bottom, top, ports=ports, exts=exts,
                       n_ext=(y_ls, y_ls + lbox.height()), p_ext=(-D, sw_top - sbox.bottom - D),
                       margin=(0, 0))
    Yp, box = info["Yp"], info["box"]
    # ---- place the sub-blocks
    for i in range(len(ls)):
        place(cell, Part(lsc), ls_at[i] - lbox.left, dy_ls)
        lb = db.Box(ls_at[i], y_ls, ls_at[i] + lbox.width(), y_ls + lbox.height())
        _ring_bridges(cell, lb, box.bottom + RING_TAP // 2, range(lb.left + 2000, lb.right - 2000, 20000), False)
    sy = Yp - D - sbox.bottom
    for k in range(len(sw)):
        place(cell, Part(swc), sw_at[k] - sbox.left, sy)
        sb = db.Box(sw_at[k], Yp - D, sw_at[k] + sbox.width(), Yp - D + sbox.height())
        _ring_bridges(cell, sb, box.top - RING_TAP // 2, [sb.left + 100, sb.right - 500], True)
        if k and sw_at[k] == sw_at[k - 1] + sbox.width():
            # abutting ring sides: their met1 (0.4 of 0.5) would stand 0.1 apart (m1.2): filled
            rect(cell, "met1", sb.left - RING_TAP + 50, sb.bottom, sb.left + RING_TAP - 50, sb.top)
    # VDD: the switches' rails, out to the left edge (port), across the decode and to its entry
    vr = si["m2_VDD"]
    yv0, yv1 = vr.bottom + sy, vr.top + sy
    rect(cell, "met2", box.left, yv0, sw_at[0], yv1)
    for k in range(1, len(sw)):
        rect(cell, "met2", sw_at[k - 1] + sbox.width() - 10, yv0, sw_at[k] + 10, yv1)
    if dec_after == len(sw):
        rect(cell, "met2", sw_at[-1] + sbox.width(), yv0, xv + V2_M2[0] // 2, yv1)
    label(cell, "met2", db.Box(box.left, yv0, box.left + RING_TAP, yv1), "VDD")
    # IN of each switch: its met3 bus up through the ring to the top edge
    ib = si["in_bus"]
    for k, (sin, a, f) in enumerate(sw):
        dx = sw_at[k] - sbox.left
        x0 = snap(ib.center().x + dx) - 2000        # from the bus's middle, 4 um wide
        rect(cell, "met3", x0, ib.bottom + sy, x0 + 4000, box.top)
        label(cell, "met3", db.Box(x0, box.top - RING_TAP, x0 + 4000, box.top), sin)
    # OUT buses joined (met4)
    ob = si["out_bus"]
    y0, y1 = ob.bottom + sy, ob.top + sy
    xo1 = sw_at[-1] - sbox.left + ob.right
    rect(cell, "met4", sw_at[0] - sbox.left + ob.left, y0, xo1, y1)
    if resistors is None:
        # OUT: down to met3 at the right end of the bus, on to the right edge
        xe = max(xo1, sw_at[-1] - sbox.left + si["in_bus"].right) + 1000    # right of the last IN strap
        rect(cell, "met4", xo1 - 100, y0, xe + 1000, y1)
        cut_array(cell, "via3", db.Box(xe, y0, xe + 1000, y1), 200, 200, 90)
        rect(cell, "met3", xe, y0, box.right, y1)
        label(cell, "met3", db.Box(box.right - RING_TAP, y0, box.right, y1), "OUT")
        info_of(ly)[name] = info
        return cell
    n, w, l, out = resistors
    # resistor bank inside the ring, in the bottom row's free right end (the top row, three switches
    # wide, is the longer): heads' bars OUT (below) and OUTS (above); OUTS rises on met4 over the
    # last switch cell to the OUT bus, OUT leaves at the right edge on met2
    W = (n + 2) * (nm(w) + 1000) - 1000
    rx = box.right - RING_TAP - 1500 - RING_TAP - 1500 - W     # bank ring 1.5 um inside the block's ring
    ry = box.bottom + RING_TAP + 1500 + RING_TAP + 1000 + 700 + RES_HEAD   # its ring about 1.2 um over the block's
    assert rx - 1500 - RING_TAP > info["bx"] + 3000, "no room for the resistor bank in the bottom row"
    rb = res_bank(cell, rx, ry, n, w, l, out, "OUTS")
    ring = rb["ring"]
    assert ring.top + 1000 < info["ys"][0], "the resistor bank reaches the channel"
    # rings joined: met1 down to the block's ring
    for xx in (ring.left + 1000, ring.right - 1400):
        rect(cell, "met1", xx, box.bottom + RING_TAP // 2, xx + 400, ring.bottom + RING_TAP // 2)
    bs = rb["OUTS"]
    xs0 = snap(bs.center().x) - 4000
    st = db.Box(xs0, bs.bottom, xs0 + 8000, bs.top)
    cut_array(cell, "via3", st, 200, 200, 90)
    rect(cell, "met4", st.left, st.bottom, st.right, y1)       # 8 um of met4 up to the OUT bus: about 0.3 ohm
    rect(cell, "met4", min(st.left, xo1 - 100), y0, max(st.right, xo1), y1)
    bo = rb[out]
    for m in ("met2", "met3"):                                  # OUT: the bar's met2 and met3 on to the edge
        rect(cell, m, bo.right - 1000, bo.bottom, box.right, bo.top)
    label(cell, "met2", db.Box(box.right - RING_TAP, bo.bottom, box.right, bo.top), out)
    info_of(ly)[name] = info
    return cell


def _dec(kind, w, rows):
    """Decode devices of one kind: rows [(name, gate, [nets])], each w/0.5, a plain gap between."""
    out = []
    for name, g, cols in rows:
        if out:
            out.append(Gap(GAP))
        out.append(Dev(name, kind, w[name] if isinstance(w, dict) else w, 0.5, g, cols))
    return out


def mux3(ly):
    """cells/mux3.spice: two level shifters, the decode (NOR2 x 2, NOR4 x 3), three mux3_sw and
    five res_high_po 5.73/1 in parallel from OUTS to OUT."""
    nb = _dec("n", 1, [
        ("MN1A", "EB", ["GND", "SE"]), ("MN1B", "C", ["SE", "GND"]),
        ("MN2A", "CB", ["GND", "SC"]), ("MN2B", "E", ["SC", "GND"]),
        ("MN3A", "EB", ["GND", "AE"]), ("MN3B", "C", ["AE", "GND"]),
        ("MN3C", "FL", ["GND", "AE"]), ("MN3D", "FC", ["AE", "GND"]),
        ("MN4A", "CB", ["GND", "AC"]), ("MN4B", "E", ["AC", "GND"]),
        ("MN4C", "FL", ["GND", "AC"]), ("MN4D", "FE", ["AC", "GND"]),
        ("MN5A", "SE", ["GND", "AL"]), ("MN5B", "SC", ["AL", "GND"]),
        ("MN5C", "FE", ["GND", "AL"]), ("MN5D", "FC", ["AL", "GND"])])
    w = collections.defaultdict(lambda: 8, {"MP1A": 4, "MP1B": 4, "MP2A": 4, "MP2B": 4})
    pt = _dec("p", w, [
        ("MP1A", "EB", ["VDD", "SEM"]), ("MP1B", "C", ["SEM", "SE"]),
        ("MP2A", "CB", ["VDD", "SCM"]), ("MP2B", "E", ["SCM", "SC"]),
        ("MP3A", "EB", ["VDD", "AE1"]), ("MP3B", "C", ["AE1", "AE2"]),
        ("MP3C", "FL", ["AE2", "AE3"]), ("MP3D", "FC", ["AE3", "AE"]),
        ("MP4A", "CB", ["VDD", "AC1"]), ("MP4B", "E", ["AC1", "AC2"]),
        ("MP4C", "FL", ["AC2", "AC3"]), ("MP4D", "FE", ["AC3", "AC"]),
        ("MP5A", "SE", ["VDD", "AL1"]), ("MP5B", "SC", ["AL1", "AL2"]),
        ("MP5C", "FE", ["AL2", "AL3"]), ("MP5D", "FC", ["AL3", "AL"])])
    return mux_block(ly, "mux3", [("SEL_EXP", "E", "EB"), ("SEL_CLAMP", "C", "CB")],
                     [("IN_CLAMP", "AC", "FC"), ("IN_EXP", "AE", "FE"), ("IN_LIN", "AL", "FL")],
                     nb, pt, "mux3_sw", 2, resistors=(5, 5.73, 1, "OUT"))


def mux2(ly):
    """cells/mux2.spice: one level shifter, the decode (NOR2 x 2) and two mux2_sw."""
    nb = _dec("n", 1, [("MNAA", "S", ["GND", "AA"]), ("MNAB", "FB", ["AA", "GND"]),
                       ("MNBA", "SB", ["GND", "AB"]), ("MNBB", "FA", ["AB", "GND"])])
    pt = _dec("p", 4, [("MPAA", "S", ["VDD", "AA1"]), ("MPAB", "FB", ["AA1", "AA"]),
                       ("MPBA", "SB", ["VDD", "AB1"]), ("MPBB", "FA", ["AB1", "AB"])])
    return mux_block(ly, "mux2", [("SEL", "S", "SB")], [("IN_A", "AA", "FA"), ("IN_B", "AB", "FB")],
                     nb, pt, "mux2_sw", 2)


# ===========================================================================
# comparator (helper L4)
#
# input_pair() is the four-finger PMOS pair with its dummies, which mos() can't draw (mos() joins
# every gate of a device in one poly bar); via, drop, stub, v1, tap_via are small wiring helpers.
#
# Floorplan (x = 0 is the mirror axis of the matched devices; y up):
#
#     chan 1  over the pair: IN (met2, to the left edge), TH (met2, to the right edge)
#     middle  MKI (VDD well) | the input pair IN TH TH IN with dummies (tail well) | MKT, MPT,
#             MPB (VDD well) and above them the DVDD inverter MI2N / MI2P (DVDD well);
#             dip, dtp and tail as met2 bars across the pair
#     chan 2  met2 tracks di, dt (an empty pitch between)
#     row B   M10 M3 M6 | M7 M4 M11 (NMOS, L 2, gates up) on a p-tap strip
#     chan 3  met2 tracks o2, d10
#     row B2  M12 | M13 MI1P (VDD well) | MI1N, gates up, on the VDD rail (met2)
#
# Mirrored about x = 0: the pair (IN TH TH IN; its common centroid on the axis), the cascodes
# MKI/MKT, the loads M3/M4 and M6/M7 and the copies M10/M11. Routing: horizontal met2 tracks;
# gates reach them on met1 stubs, drains on met3 drops (via2 on the device's met2 drain bar).
# Nothing else uses met3, so a drop crosses any track; o3 goes up the right side on met3.
#
# Why the mirror stage and first inverter sit under the latch and not beside the output: in
# the extracted netlist the decision delay (benches/blocks/cmp_delay.sp, tt) was 77 ns with
# M12/M13/MI1P above the pair (45 um of met3 on o2 and d10), 64.7 ns in this arrangement, and
# 49.9 ns on the schematic. What is left (runs with single wiring capacitors removed from the
# extracted netlist, tt): the latch nodes' capacitance to GND (4.9 / 4.3 fF) 5.4 ns, di to dt
# (0.76 fF, mostly inside M6 and M7) 1.8 ns, o2 (3.4 fF) 2.8 ns, the two dummies 2.7 ns (Magic
# gives the dummy whose source and drain are both dip the whole dip diffusion as source area,
# as 49.3 um2 and ps 343 um, more than is drawn).
# ===========================================================================
VIA_PAD = 500        # via1 / via2 landing: met 0.5 x 0.5 (via2 0.2 + 0.085 each way, m3.6 area 0.24)
LANE_W = 400         # met3 drop: 0.3 minimum (m3.1), 0.4 kept
STUB = 320           # met1 stub: via1 0.15 + 0.085 each side (via.5a)
TRACK = 320          # met2 track: via1 0.15 + 0.085 each side (m2.5), as TRACK_W
PITCH = 600          # track pitch: met2 space 0.14 (m2.2) with room for the 0.5 via2 pads


# ---------------------------------------------------------------------------
# small wiring helpers (all in nm, centred boxes)
# ---------------------------------------------------------------------------
def cbox(x, y, w, h=None):
    h = w if h is None else h
    return db.Box(x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def via(cell, x, y, lo, hi, w=VIA_PAD, h=None):
    """Cuts and metal pads lo..hi centred at (x, y)."""
    return stack(cell, cbox(x, y, w, h), lo, hi)


def vwire(cell, metal, x, y0, y1, w):
    return rect(cell, metal, x - w // 2, min(y0, y1), x + w // 2, max(y0, y1))


def hwire(cell, metal, x0, x1, y, w):
    return rect(cell, metal, min(x0, x1), y - w // 2, max(x0, x1), y + w // 2)


def drop(cell, x, y_from, y_to):
    """A met3 drop at x between two met2 landings (via2 at both ends)."""
    via(cell, x, y_from, "met2", "met3")
    via(cell, x, y_to, "met2", "met3")
    vwire(cell, "met3", x, y_from, y_to, LANE_W)


def stub(cell, x, y_pin, y_track):
    """A met1 stub from a met1 pin at y_pin to a met2 track at y_track, via1 at the track."""
    end = y_track + (TRACK // 2 if y_track > y_pin else -TRACK // 2)
    vwire(cell, "met1", x, y_pin, end, STUB)
    rect(cell, "via1", x - 75, y_track - 75, x + 75, y_track + 75)


# ---------------------------------------------------------------------------
# the input pair
# ---------------------------------------------------------------------------
def input_pair(ly, w=40, l=1):
    """Four PMOS fingers of w x l um on one diffusion, IN TH TH IN, with a dummy finger at each
    end, centred on x = 0, diffusion y 0..w; n-tap columns left and right on the body (tail).

    Columns from the left: c0 dip, c1 dip, c2 tail, c3 dtp, c4 tail, c5 dip, c6 dip; gates g0
    (dummy) g1 IN g2 TH g3 TH g4 IN g5 (dummy). Each IN finger has a TH finger as its mirror
    image about x = 0 and the two sides share their centroid on the axis. The drains sit
    outside (IN) and in the middle (TH), so each side has one finger conducting left and one
    right. The dummies continue the diffusion and the poly pitch past the outer IN fingers;
    gate, source and drain are all on dip (LVS drops them as shorted); they add to dip the
    capacitance of two off 40/1 gates and two more drain columns that dtp does not see.
    Heads: IN gates one contact each on top (met1 pads, joined by the block's IN track), TH
    gates joined in poly over c3 (met1 bar), dummies contacted below. pins: c0..c6 (met1
    columns), IN (two pads), TH (bar), B (the tap columns, met1)."""
    W, L = nm(w), nm(l)

    def build(cell):
        part = Part(cell)
        pitch = L + SD
        X = 6 * pitch + SD
        x0 = -(X // 2)
        rect(cell, "diff", x0, 0, x0 + X, W)
        # S/D columns as in mos(): licon, li, mcon, met1 over the width
        nc = (W - 2 * SD_END - CUT) // CUT_PITCH + 1
        span = CUT + (nc - 1) * CUT_PITCH
        y0 = snap((W - span) // 2)
        cols = []
        for j in range(7):
            xc = x0 + j * pitch + SD // 2
            cb = db.Box(xc - CUT // 2, y0, xc + CUT // 2, y0 + span)
            cut_array(cell, "licon", cb, CUT, CUT_PITCH - CUT, 0)
            cut_array(cell, "mcon", cb, CUT, CUT_PITCH - CUT, 0)
            rbox(cell, "li", grown(cb, 0, LI_OVER_CUT))
            cols.append(db.Box(xc - M1_COL // 2, y0 - 60, xc + M1_COL // 2, y0 + span + 60))
        head = PC_P + CUT + POLY_OVER_PC          # poly past the diffusion where a gate is contacted
        gates = []
        for i in range(6):
            xg = x0 + SD + i * pitch
            lo = -head if i in (0, 5) else -GATE_EXT
            hi = W + head if i in (1, 2, 3, 4) else W + GATE_EXT
            gates.append(rect(cell, "poly", xg, lo, xg + L, hi))
        # TH gates g2, g3 joined in poly above c3 (as mos() joins its gates)
        bar = rect(cell, "poly", gates[2].left, W + PC_P - POLY_OVER_PC, gates[3].right, W + head)
        gb = db.Box(bar.left + 60, W + PC_P, bar.right - 60, W + PC_P + CUT)
        cut_array(cell, "licon", gb, CUT, CUT_PITCH - CUT, 0)
        cut_array(cell, "mcon", gb, CUT, CUT_PITCH - CUT, 0)
        lic = db.Region(cell.shapes(layer(ly, "licon"))).interacting(db.Region(bar)).bbox()
        rbox(cell, "npc", grown(lic, NPC_OVER_PC))
        rbox(cell, "li", grown(lic, 100, 0))
        part.add("TH", "met1", rbox(cell, "met1", grown(lic, 60, 30)))

        def contact(xc, yl):
            """One gate contact: licon at (xc, yl..yl+0.17), li 0.1 past it along x (li.5, li.6),
            met1 pad 0.5 x 0.3 (m1.6 area 0.083 and room for a via1)."""
            c = rect(cell, "licon", xc - CUT // 2, yl, xc + CUT // 2, yl + CUT)
            rbox(cell, "mcon", c)
            rbox(cell, "npc", grown(c, NPC_OVER_PC))
            rbox(cell, "li", grown(c, 100, 0))
            return rbox(cell, "met1", db.Box(xc - 250, yl - 65, xc + 250, yl + CUT + 65))

        for i in (1, 4):                          # IN heads on top
            part.add("IN", "met1", contact(gates[i].center().x, W + PC_P))
        # dummies: contact below, strapped in met1 to the two dip columns beside them
        for i, (a, b) in ((0, (0, 1)), (5, (5, 6))):
            pad = contact(gates[i].center().x, -PC_P - CUT)
            cols[a].bottom = cols[b].bottom = pad.bottom
            rect(cell, "met1", cols[a].left, pad.bottom, cols[b].right, pad.top)
        for j, c in enumerate(cols):
            part.add(f"c{j}", "met1", rbox(cell, "met1", c))
        rect(cell, "psdm", x0 - SDM_OVER, -SDM_OVER, x0 + X + SDM_OVER, W + SDM_OVER)
        # n-tap columns on the body, 0.66 from the diffusion (as mos()); as tall as the poly
        xl, xr = x0 - TAP_GAP - TAP_W, x0 + X + TAP_GAP
        for xt in (xl, xr):
            _tap_strip(cell, part, "n", db.Box(xt, -head, xt + TAP_W, W + head), False)
        well = grown(db.Box(xl, -head, xr + TAP_W, W + head), NWELL_OVER)
        rbox(cell, "nwell", well)
        rbox(cell, "hvi", well)
        return part

    return _cached(ly, f"pfet_g5v0d10v5_pair_w{W}_l{L}", build)


# ---------------------------------------------------------------------------
# the comparator
# ---------------------------------------------------------------------------
def _flip(parent, part, x, y):
    """Place a mos() part upside down (gates below the diffusion, taps above), reference at y."""
    return place(parent, part, x, y, 0, True)


def _mirror(parent, part, x, y):
    """Place a part mirrored about a vertical line: part x 0 lands at x, the part extends left."""
    return place(parent, part, x, y, 180, True)


def _dbar(p):
    """The met2 drain bar of a placed mos()."""
    return [b for m, b in p.pins["D"] if m == "met2"][0]


def _mcols(p, pin):
    """The met1 columns of a placed mos() pin (S: after the source bar, D: after the met2 bar)."""
    return [b for m, b in p.pins[pin][1:] if m == "met1"]


def _sbar(p):
    return p.pins["S"][0][1]


def v1(cell, x, y):
    """One via1 at (x, y): a 0.29 um met1 column encloses it by 0.07 across (via.4a 0.055) and
    the met2 bar over it by 0.085 or more along (via.5a)."""
    rect(cell, "via1", x - 75, y - 75, x + 75, y + 75)


def tap_via(cell, col, y):
    """via1 on a 0.23 um tap column: its met1 widened to 0.32 x 0.5 there."""
    xc = col.center().x
    rect(cell, "met1", xc - 160, y - 250, xc + 160, y + 250)
    v1(cell, xc, y)


def comparator(ly):
    """cells/comparator.spice: 20 devices (see the module text for the floorplan)."""
    cell = ly.create_cell("comparator")

    # ---- middle: the pair, centred on x = 0, diffusion y 0..40 um -------------------------
    pair = place(cell, input_pair(ly), 0, 0)
    pw = pair.bbox                                # its n-well (tail), the part's outline
    c = {j: pair.box(f"c{j}") for j in range(7)}
    # cascodes beside it, sources facing the pair, their wells 2.0 um from the tail well
    kp = mos(ly, "p", 10, 1, taps="b")
    xk = pw.right + WELL_GAP + NWELL_OVER         # MKT's diffusion starts here
    mkt = place(cell, kp, xk, 0)
    mki = _mirror(cell, kp, -xk, 0)
    # MPT (14 um as 2 x 7) above MKT, MPB (10 as 2 x 5) above it upside down: the two gate bars
    # (IB) face each other and join in met1; MPT's tap row 0.45 um above MKT's gate bar (met1
    # space 0.14, the two rows' poly and tap apart)
    tp = mos(ly, "p", 7, 1, nf=2, taps="b")
    yt = mkt.box("G").top + 445 + 920
    mpt = place(cell, tp, xk, yt)
    bp = mos(ly, "p", 5, 1, nf=2, taps="b")
    g_t = mpt.box("G")
    yb = g_t.top + 500 + 5000 + 435               # MPB's gate bar 0.5 um above MPT's
    mpb = _flip(cell, bp, xk, yb)

    # ---- right column, above MPB: the DVDD inverter, MI2N gates up, MI2P upside down -----------
    # MI2N's p-tap row 1.0 um over MPB's well; MI2P's well (DVDD) 1.5 um over MI2N's diffusion;
    # their gate bars face each other (o3), their drains on one line (OUT)
    pi2 = mos(ly, "p", 4, 0.5, taps="b")
    ni2 = mos(ly, "n", 2, 0.5, taps="b")
    y_n2 = mpb.bbox.top + 1000 + 950
    mi2n = place(cell, ni2, xk, y_n2)
    mi2p = _flip(cell, pi2, xk, y_n2 + 2000 + 1500 + 4000 + 815)

    # ---- bottom: row B (the loads), a p-tap strip, channel 3, row B2 (the mirror stage) -------
    # channel 2: di, dt under the cascodes' tap rows (met1 down to -0.92 um), an empty pitch
    # between them (their coupling counts twice in the latch's differential capacitance)
    ch2 = [-1300 - k * 2 * PITCH for k in range(2)]
    t_di, t_dt = ch2
    # row B's gate bars (up to W + 0.39 um) under the lower track with 0.14 to spare
    yB = ch2[-1] - TRACK // 2 - 140 - (1540 + 390)
    # order M10 M3 M6 | M7 M4 M11: the cross-coupled pair in the middle, so that di (left) and
    # dt (right) overlap over 3.6 um of track only (their coupling and length set the latch's
    # regeneration time, C / ((alpha - 1) gm)); 1.0 um between diffusions (diff/tap.3 0.27)
    XB = nm(2) + 2 * SD                           # diffusion width of an L = 2 finger
    nB = {}
    xB = 500
    for name, w in (("7", 1.54), ("4", 1.25), ("11", 0.5)):
        part = mos(ly, "n", w, 2, taps="")
        nB[name] = place(cell, part, xB, yB)
        nB[{"4": "3", "7": "6", "11": "10"}[name]] = _mirror(cell, part, -xB, yB)
        xB += XB + 1000
    xB_right = xB - 1000                          # M11's diffusion edge
    # channel 3 under row B's tap strip (its met1 down to yB - 0.92): o2, d10 (o3 stays out:
    # it is o2 inverted, and any overlap of the two is multiplied by the inverter's gain)
    ch3 = [yB - 920 - 140 - TRACK // 2 - k * PITCH for k in range(2)]
    t_o2, t_d10 = ch3
    # row B2, gates up: M12 under M10; M13 and MI1P in one VDD well, MI1N (mirrored) at the
    # right end, 1.5 um from that well. d10 (M12, M13's gate) ends where o2 (M13's drain, the
    # inverter's gates, M11's drain) begins: the two tracks never run side by side (d10 to o2
    # is M13's gate to drain, a capacitance its gain multiplies); gate bars 0.14 under channel 3
    p12 = mos(ly, "p", 4, 1, taps="b")
    pi1 = mos(ly, "p", 1, 0.5, taps="b")
    ni1 = mos(ly, "n", 0.5, 0.5, taps="b")
    y2 = ch3[-1] - TRACK // 2 - 140 - 4435
    mi1n = _mirror(cell, ni1, xB_right, ch3[-1] - TRACK // 2 - 140 - 890)
    x1p = xB_right - 1080 - 1500 - NWELL_OVER - 1080
    mi1p = place(cell, pi1, x1p, y2)
    m13 = place(cell, p12, x1p - 1000 - 1580, y2)
    m12 = place(cell, p12, -xB_right + 500, y2)
    vw = mi1p.bbox + m13.bbox                     # one well over MI1P and M13, no notch
    rbox(cell, "nwell", vw)
    rbox(cell, "hvi", vw)

    # ---- channel 1 over the pair: IN (through the IN heads), TH ---------------------------------
    ins = [b for m, b in pair.pins["IN"]]
    yin = ins[0].center().y
    ch1 = [yin + k * PITCH for k in range(2)]

    # ---- the ring (GND): p-taps, 0.66 um from row B's diffusion, 1.0 um from every n-well ------
    wells = [mki.bbox, mi2p.bbox, m12.bbox, vw, mpt.bbox, mpb.bbox, pw, mi2n.bbox]
    right = max(xB_right + TAP_GAP, max(b.right for b in wells) + 1000)
    left = min(-xB_right - TAP_GAP, min(b.left for b in wells) - 1000) - RING_TAP
    bottom = min(m12.bbox.bottom, mi1n.bbox.bottom) - 1000 - RING_TAP
    top = max(ch1[-1] + TRACK // 2 + 300, pw.top + 1000) + RING_TAP
    ring = place(cell, tap_ring(ly, left, bottom, right + RING_TAP, top, "p", hv=True), 0, 0)
    rl, rr, rb, rt = (ring.box("B", i) for i in (2, 3, 0, 1))
    # row B's p-tap strip, 0.66 um under its diffusion (as mos() taps), joined to the ring's left
    # side (tap and met1) and ending 0.3 um short of the VDD strap on the right
    xs = snap((max(mpt.bbox.right, m13.bbox.right) + rr.left) // 2)   # the VDD strap
    strip = db.Box(left + RING_TAP, yB - TAP_GAP - TAP_W, xs - 200 - 300, yB - TAP_GAP)
    _tap_strip(cell, Part(cell), "p", strip, True)
    rbox(cell, "hvi", grown(strip, HVI_OVER))     # an HV tap, as the ring's (diff/tap.3 LV to MV)
    rect(cell, "met1", rl.center().x, strip.center().y - 115, strip.left + 200, strip.center().y + 115)
    rect(cell, "li", rl.center().x, strip.center().y - CUT // 2, strip.left + 200, strip.center().y + CUT // 2)
    ys = strip.center().y

    # ---- VDD: strap down the right side, bar under the pair, rail under row B2 ----------------
    ybr = m13.box("B").center().y                 # the rail: on row B2's tap rows (met2)
    vwire(cell, "met1", xs, ybr - 250, mpb.box("B").top, 400)
    for p in (mpt, mpb, m12, m13, mi1p):
        # source bar to the tap row (both VDD), at the first source column
        bb, s, sb = p.box("B"), _mcols(p, "S")[0], _sbar(p)
        rect(cell, "met1", s.left, min(bb.center().y, sb.center().y), s.right, max(bb.center().y, sb.center().y))
    for p in (mkt, mpt, mpb):                     # tap rows out to the strap (MKT: body only)
        bb = p.box("B")
        rect(cell, "met1", bb.left, bb.bottom, xs, bb.top)
    # MKI's body: a VDD bar on MKI's and MKT's tap rows' level, under the pair
    kb = mki.box("B")
    rect(cell, "met1", kb.left, kb.bottom, mkt.box("B").right, kb.top)
    rail = hwire(cell, "met2", m12.box("B").left, right + RING_TAP, ybr, 500)
    for p in (m12, mi1p, m13):                    # via1 on each tap row, at its drain end
        bb = p.box("B")
        via(cell, bb.right - 250, ybr, "met1", "met2", 320, 320)
    via(cell, xs, ybr, "met1", "met2", 400, 400)
    label(cell, "met2", db.Box(right, rail.bottom, right + RING_TAP, rail.top), "VDD")

    # ---- DVDD: MI2P's source to its tap row, a met2 rail to the right edge ---------------------
    bb = mi2p.box("B")
    s = _mcols(mi2p, "S")[0]
    rect(cell, "met1", s.left, bb.center().y, s.right, _sbar(mi2p).center().y)
    yd = bb.center().y
    xv = bb.right - 250                           # at the drain end: the source bridge is at the other
    via(cell, xv, yd, "met1", "met2", 320, 320)
    d2 = hwire(cell, "met2", xv - 160, right + RING_TAP, yd, 500)
    label(cell, "met2", db.Box(right, d2.bottom, right + RING_TAP, d2.top), "DVDD")

    # ---- GND: row B sources to the strip, MI2N and MI1N taps to the ring, cascode gates -------
    for p in nB.values():
        s = _mcols(p, "S")[0]
        rect(cell, "met1", s.left, ys, s.right, _sbar(p).top)
    for p, to in ((mi2n, "right"), (mi1n, "bottom")):  # source to its tap row, the row to the ring
        bb = p.box("B")
        s = _mcols(p, "S")[0]
        rect(cell, "met1", s.left, bb.center().y, s.right, _sbar(p).center().y)
        if to == "right":
            rect(cell, "met1", bb.left, bb.bottom, rr.center().x, bb.top)
        else:
            xc = bb.center().x
            rect(cell, "met1", xc - 200, rb.center().y, xc + 200, bb.top)
    for p, edge in ((mkt, rr), (mki, rl)):
        g = p.box("G")
        yg = g.center().y
        via(cell, g.center().x, yg, "met1", "met2", 400, 320)
        via(cell, edge.center().x, yg, "met1", "met2", 320, 320)
        hwire(cell, "met2", g.center().x, edge.center().x, yg, 320)
    label(cell, "met1", db.Box(rb.center().x - 200, rb.bottom, rb.center().x + 200, rb.top), "GND")

    # ---- pair straps: dip and dtp at the cascodes' mid-height, tail at MPT's drain ----------
    yk = mkt.box("D").center().y                 # 5 um
    y_dip, y_dtp = yk + 1000, yk - 1000
    s_ki, s_kt = _mcols(mki, "S")[0], _mcols(mkt, "S")[0]
    hwire(cell, "met2", s_ki.left, c[6].right, y_dip, 500)
    for b in (s_ki, c[0], c[1], c[5], c[6]):
        v1(cell, b.center().x, y_dip)
    # dtp's bar is dip's mirror image (it runs on to c0 with no via there): the same met2 over
    # the pair on both sides
    hwire(cell, "met2", c[0].left, s_kt.right, y_dtp, 500)
    for b in (c[3], s_kt):
        v1(cell, b.center().x, y_dtp)
    taps = [b for m, b in pair.pins["B"]]
    dt_bar = _dbar(mpt)
    y_tail = dt_bar.center().y
    hwire(cell, "met2", min(b.center().x for b in taps) - 250, dt_bar.right, y_tail, 500)
    for b in taps:
        tap_via(cell, b, y_tail)
    for b in (c[2], c[4]):
        v1(cell, b.center().x, y_tail)

    # ---- IB: MPT and MPB gate bars joined, MPB's drain onto them, met2 to the right edge --------
    g_b = mpb.box("G")
    ib = rect(cell, "met1", min(g_t.left, g_b.left), g_t.bottom, max(g_t.right, g_b.right), g_b.top)
    dcol = _mcols(mpb, "D")[0]
    rect(cell, "met1", dcol.left, ib.top - 10, dcol.right, dcol.bottom + 10)
    yi = ib.center().y
    via(cell, ib.right - 300, yi, "met1", "met2", 400, 400)
    i2 = hwire(cell, "met2", ib.right - 300, right + RING_TAP, yi, 400)
    label(cell, "met2", db.Box(right, i2.bottom, right + RING_TAP, i2.top), "IB")
    # tail: MPT's drain bar is on the tail strap already (same met2)

    # ---- channel 2 and row B ------------------------------------------------------------------
    track = {n: [] for n in ("di", "dt", "d10", "o2")}
    ty = {"di": t_di, "dt": t_dt, "d10": t_d10, "o2": t_o2}
    # diodes: gate bar extended over the drain column and joined to it (M3, M4, M12)
    for p in (nB["3"], nB["4"], m12):
        g, d = p.box("G"), _mcols(p, "D")[0]
        rect(cell, "met1", min(g.left, d.left), g.bottom, max(g.right, d.right), g.top)
        rect(cell, "met1", d.left, d.top - 10, d.right, g.bottom + 10)
    for n, net_g, net_d in (("3", "di", None), ("6", "dt", "di"), ("10", "di", "d10"),
                            ("4", "dt", None), ("7", "di", "dt"), ("11", "dt", "o2")):
        p = nB[n]
        g = p.box("G")
        stub(cell, g.center().x, g.center().y, ty[net_g])
        track[net_g].append(g.center().x)
        if net_d:                                 # up to channel 2, or down to channel 3
            d = _dbar(p)
            xd = d.center().x
            drop(cell, xd, d.center().y, ty[net_d])
            track[net_d].append(xd)
    # the cascodes' drains drop to di / dt from the lower end of their drain columns (via1,
    # via2 there), not from the drain bar 5 um up: 4.5 um less met3 on each latch node
    for p, net in ((mki, "di"), (mkt, "dt")):
        d = _mcols(p, "D")[0]
        xd, yd = d.center().x, d.bottom + VIA_PAD // 2
        via(cell, xd, yd, "met1", "met2")
        drop(cell, xd, yd, ty[net])
        track[net].append(xd)

    # ---- row B2 and channel 3 -----------------------------------------------------------------
    for p, net_g, net_d in ((m12, "d10", None), (m13, "d10", "o2"), (mi1p, "o2", None), (mi1n, "o2", None)):
        g = p.box("G")
        stub(cell, g.center().x, g.center().y, ty[net_g])
        track[net_g].append(g.center().x)
        if net_d:
            d = _dbar(p)
            drop(cell, d.center().x, d.center().y, ty[net_d])
            track[net_d].append(d.center().x)
    # o3: MI1P's and MI1N's drain bars joined in met2 under channel 3, out to a met3 lane on
    # the VDD strap's line (the strap is met1 and ends under the DVDD inverter), up to the
    # DVDD inverter's gates
    d1p, d1n = _dbar(mi1p), _dbar(mi1n)
    xm = (vw.right + mi1n.bbox.left) // 2 // 5 * 5
    hwire(cell, "met2", d1p.left, xm + 160, d1p.center().y, TRACK)
    vwire(cell, "met2", xm, d1p.center().y - 160, d1n.center().y + 160, TRACK)
    hwire(cell, "met2", xm - 160, xs + 250, d1n.center().y, TRACK)
    g2n, g2p = mi2n.box("G"), mi2p.box("G")
    xg2 = g2n.center().x
    vwire(cell, "met1", xg2, g2n.bottom, g2p.top, STUB)          # the gate bars joined
    y_o3 = (g2n.top + g2p.bottom) // 2 // 5 * 5
    drop(cell, xs, d1n.center().y, y_o3)
    via(cell, xs, y_o3, "met1", "met2")
    hwire(cell, "met1", xg2, xs + 250, y_o3, STUB)

    # ---- OUT: the DVDD inverter's drain bars joined in met2, out to the right edge -------------
    dn, dp = _dbar(mi2n), _dbar(mi2p)
    vwire(cell, "met2", dn.center().x, dn.bottom, dp.top, dn.width())
    o = hwire(cell, "met2", dn.left, right + RING_TAP, dn.center().y, TRACK)
    label(cell, "met2", db.Box(right, o.bottom, right + RING_TAP, o.top), "OUT")

    # ---- the tracks ----------------------------------------------------------------------------
    def run(y, xs_, x_lo=None):
        a = min(xs_ + ([x_lo] if x_lo is not None else [])) - 250
        return hwire(cell, "met2", a, max(xs_) + 250, y, TRACK)

    for net, xs_ in track.items():
        if xs_:
            run(ty[net], xs_)
    # IN: the track through the two IN head pads, out to the left edge
    for b in ins:
        v1(cell, b.center().x, b.center().y)
    t_in = hwire(cell, "met2", left, ins[1].right, yin, TRACK)
    label(cell, "met2", db.Box(left, t_in.bottom, left + RING_TAP, t_in.top), "IN")
    # TH: a stub from the TH bar up to the second track, out to the right edge
    th = pair.box("TH")
    stub(cell, th.center().x, th.center().y, ch1[1])
    t_th = hwire(cell, "met2", th.center().x - 250, right + RING_TAP, ch1[1], TRACK)
    label(cell, "met2", db.Box(right, t_th.bottom, right + RING_TAP, t_th.top), "TH")
    return cell


# ===========================================================================
# the processor (helper L5): the top cell
#
# Floorplan, bottom to top (x = 0 at the left edge, where INP, INN, IB1, VCM and the four select
# lines leave; the outputs V3P, V3N, REF, CMP_P, CMP_N, the comparators' bias inputs and CM_SEL
# leave at the right edge):
#     preamp            its ports (met3 spines) end on its top edge, so it sits at the bottom
#     channel A         met2 tracks: the preamp's ports, V1P and V1N to row 1, the comparators'
#                       ports to the right edge; the VDD bus (met4) over them
#     row 1             ladder | cmp_p | cmp_n | divider | mux2, bottoms aligned; met3 lanes in
#                       the gaps between them carry every pin of row 1 up or down
#     channel B         met2 tracks: VREF_LIN, VREF_EXP to mux2's inputs (on its top edge), the
#                       divider's outputs to the right channel; the DVDD bus (met4) over them
#     mux_n, channel C  the mux3's inputs are on its top edge: channel C above it carries them
#     mux_p, channel D  the same for mux_p
# The comparators are mirror images about the centre line of the gap between them, their
# right-edge pins facing each other there: TH, VDD and DVDD cross the gap as one met2 line each.
# The two mux3 are one cell in one orientation, at one x (every switch of both muxes drawn the
# same way), with a right channel beside them (met3 lanes from channel B up to C and D).
LANE = 400         # met3 lane (vertical): 0.3 minimum (m3.1), 0.4 kept
HTRACK = 400       # met2 track (horizontal) in a channel: 0.14 minimum (m2.1), 0.4 for the level above's wire lengths
PAD = VIA_PAD      # via stack landing, 0.5 x 0.5 on each metal (via2 0.2 + 0.085; via3 0.2 + 0.09; met3 area 0.24)
LPITCH = 1000      # lanes 1 um apart: 0.5 pads keep 0.5 (m3.2 0.3), a lane beside a pad 0.55
TPITCH = 1000      # tracks 1 um apart: a 0.5 pad beside a 0.4 track keeps 0.55 (m2.2 0.14)
CH_FIRST = 1500    # a channel's first track centre from the block edge below (its ring, pins' pads)
CH_TOP = 1000      # last track centre to the block edge above (its ring's met1, its pins' met2 and met3)
SUP_W = 2000       # met4 supply trunks (VDD, DVDD) along the left edge: 2 um, about 0.05 ohm per 100 um
BUS_H = 1000       # met4 supply buses across a channel (a few uA to each comparator and mux2)
GAP_LAD_CMP = 4000     # ladder | cmp_p: lanes VREF_EXP, VCM, V1N at 1, 2, 3 um
GAP_CMP = 7000         # cmp_p | cmp_n: lanes IB2, CMP_P at 1, 2; VDD/DVDD/VTH at 3.5; CMP_N, IB3 at 5, 6
GAP_CMP_DIV = 5000     # cmp_n | divider: lanes V1P, V1N, V2N, V1PS at 1, 2, 3, 4
GAP_DIV_MUX2 = 7500    # divider | mux2: lanes VOCM, V2P, V1NS at 1, 2, 3; DVDD, VDD met4 at 4.4, 5.4; CM_SEL at 6.4
LEFT = 5500            # left channel: VDD trunk 0..2, DVDD trunk 2.5..4 (met4, 0.5 apart: m4.2 0.3), VREF_LIN
#                        lane at 3.25 (met3); the ladder's CAPM (1.8 um inside its edge) stays 4 um from that lane


def block_pins(cell):
    """{port: [(metal, box)]} from the labels in a block's top cell (the text and its pin shape)."""
    ly = cell.layout()
    pins = collections.defaultdict(list)
    for metal in METALS[1:]:
        num = LAYERS[metal][0]
        li_t, li_p = ly.find_layer(num, LABEL), ly.find_layer(num, PIN)
        if li_t is None or li_p is None:
            continue
        shapes = [s.box for s in cell.shapes(li_p).each() if s.is_box()]
        for s in cell.shapes(li_t).each():
            if s.is_text():
                p = db.Point(s.text.x, s.text.y)
                for b in shapes:
                    if b.contains(p):
                        pins[s.text.string].append((metal, b))
                        break
    return pins


class Inst:
    """A placed block: its transformation, outline and pins in the top cell's coordinates."""
    def __init__(self, top, cell, left, bottom, mirror_y=False):
        bb = cell.bbox()
        if mirror_y:     # mirrored about a vertical line: x -> -x + dx
            t = db.Trans(2, True, left + bb.right, bottom - bb.bottom)
        else:
            t = db.Trans(0, False, left - bb.left, bottom - bb.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), t))
        self.box = bb.transformed(t)
        self.pins = {n: [(m, b.transformed(t)) for m, b in v] for n, v in block_pins(cell).items()}

    def pin(self, name, metal=None):
        for m, b in self.pins[name]:
            if metal is None or m == metal:
                return b
        raise KeyError(name)


def _vl(cell, metal, x, y0, y1, w=LANE):
    """Vertical wire from pad centre y0 to pad centre y1 (ends covered by the pads)."""
    return rect(cell, metal, x - w // 2, min(y0, y1) - PAD // 2, x + w // 2, max(y0, y1) + PAD // 2)


def _hl(cell, metal, x0, x1, y, w=HTRACK):
    return rect(cell, metal, min(x0, x1) - PAD // 2, y - w // 2, max(x0, x1) + PAD // 2, y + w // 2)


def pin_to_lane(cell, box, x, metal="met2"):
    """A block's edge pin (met2, or met3 for metal="met3") run straight in x to a met3 lane at x,
    with the cuts there: returns the pin's centre y."""
    y = box.center().y
    h = min(box.height(), 340) if metal == "met3" else min(box.height(), HTRACK)
    rect(cell, metal, min(x - PAD // 2, box.left), y - h // 2, max(x + PAD // 2, box.right), y + h // 2)
    via(cell, x, y, "met2" if metal == "met2" else "met3", "met3")
    return y


def _assign(nets):
    """Left-edge track assignment: {net: (x0, x1)} -> {net: index}; 1 um kept between two nets on one track."""
    ends, out = [], {}
    for net, (a, b) in sorted(nets.items(), key=lambda kv: (kv[1][0], kv[1][1], kv[0])):
        for k, end in enumerate(ends):
            if end + 1000 + PAD <= a:
                ends[k], out[net] = b, k
                break
        else:
            ends.append(b)
            out[net] = len(ends) - 1
    return out


class Channel:
    """A horizontal routing channel: each net a met2 track between the lanes (met3) that meet it."""
    def __init__(self):
        self.xs = collections.defaultdict(list)     # net -> lane x's meeting the track
        self.edge = {}                               # net -> x of the top cell's edge it runs to

    def add(self, net, x):
        self.xs[net].append(x)

    def span(self, net):
        xs = self.xs[net] + ([self.edge[net]] if net in self.edge else [])
        return min(xs), max(xs)

    def plan(self):
        self.k = _assign({n: self.span(n) for n in self.xs})
        self.n = max(self.k.values()) + 1
        return CH_FIRST + (self.n - 1) * TPITCH + CH_TOP      # the channel's height

    def draw(self, cell, y0):
        """Tracks from y0 + CH_FIRST up; returns {net: y}."""
        ys = {}
        for net, k in self.k.items():
            y = y0 + CH_FIRST + k * TPITCH
            ys[net] = y
            a, b = self.span(net)
            if net in self.edge:
                e = self.edge[net]
                rect(cell, "met2", a - (0 if a == e else PAD // 2), y - HTRACK // 2, b + (0 if b == e else PAD // 2),
                     y + HTRACK // 2)
                label(cell, "met2", db.Box(e if e == a else e - 500, y - HTRACK // 2, e + 500 if e == a else e,
                                           y + HTRACK // 2), net)
            else:
                _hl(cell, "met2", a, b, y)
            for x in self.xs[net]:
                via(cell, x, y, "met2", "met3")
        return ys


def _met1_at(cell, x, y0, y1):
    """The met1 (merged, all levels) in a 0.4 um wide strip at x between y0 and y1, as boxes: the
    GND ring's side that a bridge ends on."""
    ly = cell.layout()
    r = db.Region(cell.begin_shapes_rec_touching(layer(ly, "met1"), db.Box(x - 200, y0, x + 200, y1))).merged()
    r &= db.Region(db.Box(x - 200, y0, x + 200, y1))
    return [p.bbox() for p in r.each()]


def gnd_bridge(cell, x, lower, upper):
    """met1 0.4 wide from the top side of lower's GND ring to the bottom side of upper's at x."""
    a = _met1_at(cell, x, lower.box.top - 700, lower.box.top)
    b = _met1_at(cell, x, upper.box.bottom, upper.box.bottom + 700)
    assert a and b, ("no ring met1 at", x, lower.box, upper.box)
    y0 = max(q.bottom for q in a)
    y1 = min(q.top for q in b)
    rect(cell, "met1", x - 200, y0, x + 200, y1)


def processor(ly):
    """cells/processor.spice: the preamp at the bottom; above it channel A, then row 1 (ladder,
    cmp_p, cmp_n mirrored, divider, mux2), channel B, mux_n, channel C, mux_p, channel D.
    Horizontal wires are met2 tracks in the channels, vertical ones met3 lanes in the gaps
    between blocks and in the right channel beside the mux3 pair; VDD and DVDD are met4 trunks
    along the left edge with met4 buses across channels A (VDD) and B (DVDD); GND is every
    block's p-tap ring, joined by met1 bridges across the channels and gaps."""
    pre_c = preamp(ly)
    div_c, lad_c = divider(ly), ladder(ly)
    cmp_c = comparator(ly)
    mux3_c = mux3(ly)
    mux2_c = mux2(ly)
    top = ly.create_cell("processor")
    W = {c.name: c.bbox().width() for c in (pre_c, div_c, lad_c, cmp_c, mux3_c, mux2_c)}

    # ---- x of row 1, left to right
    x_lad = LEFT
    x_cp = x_lad + W["ladder"] + GAP_LAD_CMP
    x_cn = x_cp + W["comparator"] + GAP_CMP
    x_div = x_cn + W["comparator"] + GAP_CMP_DIV
    x_m2 = x_div + W["divider"] + GAP_DIV_MUX2
    X_R = max(x_m2 + W["mux2"], W["preamp"]) + 500          # the right edge: 0.5 um past mux2's ring
    g1, gc, g2, g3 = x_lad + W["ladder"], x_cp + W["comparator"], x_cn + W["comparator"], x_div + W["divider"]
    # lanes in the gaps (see GAP_*): the first 1 um from the block on the left, then LPITCH apart;
    # each pin runs in met2 (met3 for a met3 pin) straight to its lane
    lane = {"g1_VREF_EXP": g1 + 1000, "g1_VCM": g1 + 2000, "g1_V1N": g1 + 3000,
            "gc_IB2": gc + 1000, "gc_CMP_P": gc + 2000, "gc_mid": gc + 3500, "gc_CMP_N": gc + 5000, "gc_IB3": gc + 6000,
            "g2_V1P": g2 + 1000, "g2_V1N": g2 + 2000, "g2_V2N": g2 + 3000, "g2_V1PS": g2 + 4000,
            "g3_VOCM": g3 + 1000, "g3_V2P": g3 + 2000, "g3_V1NS": g3 + 3000,
            "g3_DVDD": g3 + 4400, "g3_VDD": g3 + 5400, "g3_CM_SEL": g3 + 6400,
            "VREF_LIN": 3250}
    # right channel lanes (beside the mux3 pair, which ends 60 um short of the right edge): 1 um
    # apart, the first 3 um inside the edge; they start in channel B, above mux2
    right = {n: X_R - 3000 - k * LPITCH for k, n in enumerate(["VOCM", "V1PS", "V2P", "V1NS", "V2N"])}
    # mux3 inputs (x of the pins, from the cell) and mux2's, known before the y's
    m3p = block_pins(mux3_c)
    m3dx = LEFT - mux3_c.bbox().left
    m2p = block_pins(mux2_c)
    m2dx = x_m2 - mux2_c.bbox().left
    pre_p = block_pins(pre_c)
    pdx = -pre_c.bbox().left

    def px(pins, name, dx):
        return pins[name][0][1].center().x + dx

    # ---- channel A (preamp | row 1)
    A = Channel()
    for n in ("INP", "INN", "IB1", "VCM"):          # ports on the left edge
        A.edge[n] = 0
    A.add("INP", px(pre_p, "INP", pdx))
    A.add("INN", px(pre_p, "INN", pdx))
    A.add("IB1", px(pre_p, "IB", pdx))
    A.add("VCM", px(pre_p, "VCM", pdx))
    A.add("VCM", lane["g1_VCM"])
    A.add("V1P", px(pre_p, "V1P", pdx))
    A.add("V1P", lane["g2_V1P"])
    A.add("V1N", px(pre_p, "V1N", pdx))
    A.add("V1N", lane["g1_V1N"])
    A.add("V1N", lane["g2_V1N"])
    for n in ("IB2", "CMP_P", "CMP_N", "IB3"):
        A.add(n, lane["gc_" + n])
        A.edge[n] = X_R
    hA = A.plan()
    # ---- channel B (row 1 | mux_n)
    B = Channel()
    B.add("VREF_LIN", lane["VREF_LIN"])
    B.add("VREF_LIN", px(m2p, "IN_A", m2dx))
    B.add("VREF_EXP", lane["g1_VREF_EXP"])
    B.add("VREF_EXP", px(m2p, "IN_B", m2dx))
    for n, g in (("V2N", "g2"), ("V1PS", "g2"), ("VOCM", "g3"), ("V2P", "g3"), ("V1NS", "g3")):
        B.add(n, lane[f"{g}_{n}"])
        B.add(n, right[n])
    hB = B.plan()
    # ---- channels C (mux_n | mux_p) and D (over mux_p)
    C, D = Channel(), Channel()
    for ch, nets in ((C, (("VOCM", "IN_CLAMP"), ("V1PS", "IN_EXP"), ("V2P", "IN_LIN"))),
                     (D, (("VOCM", "IN_CLAMP"), ("V1NS", "IN_EXP"), ("V2N", "IN_LIN")))):
        for n, p in nets:
            ch.add(n, px(m3p, p, m3dx))
            ch.add(n, right[n])
    hC, hD = C.plan(), D.plan()

    # ---- y: stack the rows
    H = {c.name: c.bbox().height() for c in (pre_c, div_c, lad_c, cmp_c, mux3_c, mux2_c)}
    yA = H["preamp"]
    R1 = yA + hA
    yB = R1 + H["ladder"]
    y_mn = yB + hB
    yC = y_mn + H["mux3"]
    y_mp = yC + hC
    yD = y_mp + H["mux3"]
    Y_T = yD + hD

    pre = Inst(top, pre_c, 0, 0)
    lad = Inst(top, lad_c, x_lad, R1)
    cmpp = Inst(top, cmp_c, x_cp, R1)
    cmpn = Inst(top, cmp_c, x_cn, R1, mirror_y=True)     # mirror image of cmp_p about the gap's centre line
    div = Inst(top, div_c, x_div, R1)
    mx2 = Inst(top, mux2_c, x_m2, R1)
    muxn = Inst(top, mux3_c, LEFT, y_mn)
    muxp = Inst(top, mux3_c, LEFT, y_mp)                  # one orientation for every mux switch

    ysA = A.draw(top, yA)
    ysB = B.draw(top, yB)
    ysC = C.draw(top, yC)
    ysD = D.draw(top, yD)

    # ---- preamp ports: met3 up from the pins to their tracks
    for n, net in (("INP", "INP"), ("INN", "INN"), ("IB", "IB1"), ("VCM", "VCM"), ("V1P", "V1P"), ("V1N", "V1N")):
        b = pre.pin(n)
        xc = b.center().x
        rect(top, "met3", xc - LANE // 2, b.bottom, xc + LANE // 2, ysA[net] + PAD // 2)

    # ---- row 1, gap ladder | cmp_p
    y = pin_to_lane(top, lad.pin("VCM"), lane["g1_VCM"])
    _vl(top, "met3", lane["g1_VCM"], y, ysA["VCM"])
    y = pin_to_lane(top, lad.pin("VREF_EXP"), lane["g1_VREF_EXP"])
    _vl(top, "met3", lane["g1_VREF_EXP"], y, ysB["VREF_EXP"])
    y = pin_to_lane(top, cmpp.pin("IN"), lane["g1_V1N"])
    _vl(top, "met3", lane["g1_V1N"], y, ysA["V1N"])
    # VTH: met2 from the ladder's pin over the free space above cmp_p, down a met3 lane in the
    # comparators' gap to a met2 line across it joining both TH pins
    vth = lad.pin("VTH")
    yv = vth.center().y
    xm = lane["gc_mid"]
    rect(top, "met2", vth.left, yv - HTRACK // 2, xm + PAD // 2, yv + HTRACK // 2)
    via(top, xm, yv, "met2", "met3")
    th_p, th_n = cmpp.pin("TH"), cmpn.pin("TH")
    yt = th_p.center().y
    rect(top, "met2", th_p.left, yt - 160, th_n.right, yt + 160)
    via(top, xm, yt, "met2", "met3")
    _vl(top, "met3", xm, yt, yv)
    # ---- comparators' gap: IB2, CMP_P (cmp_p), CMP_N, IB3 (cmp_n) down to channel A
    for inst, pin, net in ((cmpp, "IB", "IB2"), (cmpp, "OUT", "CMP_P"), (cmpn, "OUT", "CMP_N"), (cmpn, "IB", "IB3")):
        y = pin_to_lane(top, inst.pin(pin), lane["gc_" + net])
        _vl(top, "met3", lane["gc_" + net], y, ysA[net])
    # VDD and DVDD of both comparators: one met2 line across the gap each, met4 to the buses
    for pin in ("VDD", "DVDD"):
        a, b = cmpp.pin(pin), cmpn.pin(pin)
        yc = a.center().y
        rect(top, "met2", a.left, yc - 250, b.right, yc + 250)
    y_cvdd = cmpp.pin("VDD").center().y
    y_cdvdd = cmpp.pin("DVDD").center().y
    # ---- gap cmp_n | divider
    y = pin_to_lane(top, cmpn.pin("IN"), lane["g2_V1P"])
    y2 = pin_to_lane(top, div.pin("V1P"), lane["g2_V1P"])
    _vl(top, "met3", lane["g2_V1P"], max(y, y2), ysA["V1P"])
    y = pin_to_lane(top, div.pin("V1N"), lane["g2_V1N"])
    _vl(top, "met3", lane["g2_V1N"], y, ysA["V1N"])
    for n in ("V2N", "V1PS"):
        y = pin_to_lane(top, div.pin(n), lane["g2_" + n])
        _vl(top, "met3", lane["g2_" + n], y, ysB[n])
    # ---- gap divider | mux2
    for n in ("VOCM", "V2P", "V1NS"):
        y = pin_to_lane(top, div.pin(n), lane["g3_" + n])
        _vl(top, "met3", lane["g3_" + n], y, ysB[n])
    # mux2's supplies: met2 from the pin to a met4 drop (VDD from channel A, DVDD from channel B)
    for n in ("DVDD", "VDD"):
        b = mx2.pin(n)
        x = lane["g3_" + n]
        yc = b.center().y
        rect(top, "met2", x - PAD // 2, yc - 160, b.right, yc + 160)
        via(top, x, yc, "met2", "met4")
    # CM_SEL: met3 from the pin to a via3, met4 straight over mux2 (its met4 lies higher) to the right edge
    b = mx2.pin("SEL")
    x = lane["g3_CM_SEL"]
    yc = b.center().y
    rect(top, "met3", x - PAD // 2, yc - 170, b.right, yc + 170)
    via(top, x, yc, "met3", "met4")
    rect(top, "met4", x, yc - 250, X_R, yc + 250)
    label(top, "met4", db.Box(X_R - 500, yc - 250, X_R, yc + 250), "CM_SEL")
    # REF: mux2's OUT (met3) on to the right edge
    b = mx2.pin("OUT")
    rect(top, "met3", b.left, b.bottom, X_R, b.top)
    label(top, "met3", db.Box(X_R - 500, b.bottom, X_R, b.top), "REF")
    # mux2's inputs: met3 up from its pins to channel B
    for p, net in (("IN_A", "VREF_LIN"), ("IN_B", "VREF_EXP")):
        b = mx2.pin(p)
        xc = b.center().x
        rect(top, "met3", xc - 500, b.bottom, xc + 500, ysB[net] + PAD // 2)
    # ---- left channel: VREF_LIN lane
    y = pin_to_lane(top, lad.pin("VREF_LIN"), lane["VREF_LIN"])
    _vl(top, "met3", lane["VREF_LIN"], y, ysB["VREF_LIN"])
    # ---- right channel: lanes from channel B up to C and D
    for n in ("VOCM", "V1PS", "V2P", "V1NS", "V2N"):
        ys = [ysB[n]] + [c[n] for c in (ysC, ysD) if n in c]
        _vl(top, "met3", right[n], min(ys), max(ys))
    # ---- mux3 inputs: met3 up from the pins to channels C and D
    for inst, ys in ((muxn, ysC), (muxp, ysD)):
        for p, net in (("IN_CLAMP", "VOCM"), ("IN_EXP", "V1PS" if inst is muxn else "V1NS"),
                       ("IN_LIN", "V2P" if inst is muxn else "V2N")):
            b = inst.pin(p)
            xc = b.center().x
            rect(top, "met3", xc - 500, b.bottom, xc + 500, ys[net] + PAD // 2)
    # ---- mux3 outputs: met2 on to the right edge; selects: met3 on to the left edge
    for inst, out, sel in ((muxn, "V3N", "SELN_"), (muxp, "V3P", "SELP_")):
        b = inst.pin("OUT", "met2")
        rect(top, "met2", b.left, b.bottom, X_R, b.top)
        label(top, "met2", db.Box(X_R - 500, b.bottom, X_R, b.top), out)
        for p in ("SEL_EXP", "SEL_CLAMP"):
            b = inst.pin(p)
            rect(top, "met3", 0, b.bottom, b.right, b.top)
            label(top, "met3", db.Box(0, b.bottom, 500, b.top), sel + p[4:])

    # ---- supplies: met4 trunks on the left edge, buses across channels A (VDD) and B (DVDD)
    xv, xd = SUP_W // 2, 2500 + 750          # trunk centres: VDD 0..2, DVDD 2.5..4
    # VDD onto the preamp's rail (met2 along its top, inside its ring)
    pr = pre.pin("VDD")
    y_pv = pr.center().y
    via(top, 1550, y_pv, "met2", "met4")
    # mux3 supplies: VDD met2 from the pin to the trunk; DVDD met2 out, down 1.2 um (clear of the
    # select lines' met3 above it), onto the DVDD trunk
    tops = {}
    for inst in (muxn, muxp):
        b = inst.pin("VDD")
        yc = b.center().y
        rect(top, "met2", xv - PAD // 2, yc - 500, b.right, yc + 500)
        via(top, xv, yc, "met2", "met4")
        tops["VDD"] = yc
        b = inst.pin("DVDD")
        yc = b.center().y
        rect(top, "met2", xd - PAD // 2, b.bottom, b.right, b.top)
        rect(top, "met2", xd - PAD // 2, yc - 1200 - PAD // 2, xd + PAD // 2, b.top)
        via(top, xd, yc - 1200, "met2", "met4")
        tops["DVDD"] = yc - 1200
    y_busA = yA + CH_FIRST                  # met4 over the first track's met2
    y_busB = yB + CH_FIRST
    rect(top, "met4", 0, y_pv - PAD // 2, SUP_W, tops["VDD"] + PAD // 2)
    # DVDD's trunk runs on past mux_p's VDD (where the VDD trunk ends) and turns to the left edge
    y_dl = Y_T - CH_TOP - 500
    rect(top, "met4", 2500, y_busB - BUS_H // 2, 4000, y_dl + 500)
    rect(top, "met4", 0, y_dl - 500, 4000, y_dl + 500)
    label(top, "met4", db.Box(0, y_pv - 250, 500, y_pv + 250), "VDD")
    label(top, "met4", db.Box(0, y_dl - 500, 500, y_dl + 500), "DVDD")
    rect(top, "met4", 0, y_busA - BUS_H // 2, lane["g3_VDD"] + 300, y_busA + BUS_H // 2)
    rect(top, "met4", 2500, y_busB - BUS_H // 2, lane["g3_DVDD"] + 300, y_busB + BUS_H // 2)
    # drops from the buses: comparators (VDD up, DVDD down at the gap's middle), mux2
    via(top, xm, y_cvdd, "met2", "met4")
    rect(top, "met4", xm - 500, y_busA, xm + 500, y_cvdd + PAD // 2)
    via(top, xm, y_cdvdd, "met2", "met4")
    rect(top, "met4", xm - 500, y_cdvdd - PAD // 2, xm + 500, y_busB)
    yc = mx2.pin("VDD").center().y
    rect(top, "met4", lane["g3_VDD"] - 300, y_busA, lane["g3_VDD"] + 300, yc + PAD // 2)
    yc = mx2.pin("DVDD").center().y
    rect(top, "met4", lane["g3_DVDD"] - 300, yc - PAD // 2, lane["g3_DVDD"] + 300, y_busB)

    # ---- GND: the rings joined in met1 across the channels and gaps
    for lo, hi, xs in ((pre, lad, (20000, 110000, 200000)), (pre, cmpp, (x_cp + 12000,)), (pre, cmpn, (x_cn + 12000,)),
                       (pre, div, (x_div + 25000,)), (pre, mx2, (x_m2 + 30000,)),
                       (lad, muxn, (20000, 110000, 200000)), (muxn, muxp, (20000, 110000, 200000, 330000))):
        for x in xs:
            gnd_bridge(top, x, lo, hi)
    b = pre.pin("GND")
    label(top, "met1", b, "GND")
    return top


BLOCKS = {"divider": divider, "ladder": ladder, "preamp": preamp, "comparator": comparator,
          "levelshift": levelshift, "mux2": mux2, "mux3": mux3, "processor": processor}
# sub-cells drawn alone on request (not by default): the muxes' switch cells
SUBCELLS = {"mux3_sw": lambda ly: mux_sw(ly, "mux3_sw", True), "mux2_sw": lambda ly: mux_sw(ly, "mux2_sw", False)}
# not product blocks, not drawn by default: cells that prove primitives by DRC and LVS against
# small schematics kept with the run, outside the project's sources
SELFTESTS = {"selftest_mos": selftest_mos, "selftest_prow": selftest_prow, "selftest_nrow": selftest_nrow,
             "selftest_ndum": selftest_ndum}


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__.split("\n\n")[0] + "\n\nusage: processor.py OUTDIR [CELL ...]")
    out, names = argv[1], argv[2:] or list(BLOCKS)
    os.makedirs(out, exist_ok=True)
    known = {**BLOCKS, **SUBCELLS, **SELFTESTS}
    for name in names:
        build = known.get(name)
        if build is None:
            sys.exit(f"unknown cell {name}; known: {', '.join(known)}")
        ly = db.Layout()
        ly.dbu = 0.001
        top = build(ly)
        for n, gap in (("hvi", 700), ("hvntm", 700), ("nsdm", 380), ("psdm", 380), ("npc", 270), ("rpm", 840)):
            close_gaps(top, n, gap)
        ly.write(os.path.join(out, f"{name}.gds"))
        print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    main(sys.argv)
