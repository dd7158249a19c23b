* levelshift: DVDD-level IN to VDD-level OUT/OUTB (OUT follows IN).
* Cross-coupled PMOS loads, NMOS pull-downs driven by IN and by INB (an inverter
* on DVDD). No static current in the latch. R6: while DVDD is under about 1 V a
* DVDD-presence detector (PDR) holds Y low and blocks the X pull-down, so the latch
* rests in OUT = 0, OUTB = 1 whatever IN does. The detector's only static current is
* the long pull-up MPD1-4's, which flows only while DVDD is present (nA).
*
* Nodes: INB (DVDD inverter), X/Y latch (OUT = not X, OUTB = not Y),
*        PDR (high = DVDD absent), PDB (its inverse), PD (buffered PDR), XS (X stack).
.subckt levelshift IN OUT OUTB VDD DVDD GND

* --- input inverter on DVDD: 5 V devices see only 1.62 V at slow, so P is 3x N
* N: 1/0.5, about 0.6 V of overdrive at ss -40 C, drives one latch gate
XMNI INB IN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P: 3/0.5, |Vth| 1.15 V at ss -40 C leaves about 0.45 V: wider for a balanced edge
XMPI INB IN DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- latch: NMOS must overpower the PMOS loads with DVDD (1.62 V) gate drive
* X pull-down by IN, 8/0.5 in series with the enable MNEN (two in series, so twice wider)
XMNA XS IN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* enable: 8/0.5, on (gate PDB = VDD) only while DVDD is present; blocks X's pull-down otherwise
XMNEN X PDB XS GND sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Y pull-down by INB: 4/0.5, one device, same strength as the X stack
XMNB Y INB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads: 1/1 (long and narrow) so the 1.62 V NMOS wins by about 10x at every corner
XMPA X Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB Y X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* default: 4/0.5, gate PD = VDD without DVDD, holds Y low against MPB (1/1) with margin
XMNPD Y PD GND GND sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- output inverters at VDD: each loads X or Y equally; drive the mux's decode gates
* N 2/0.5, P 5/0.5: about 2.5x for the PMOS's lower mobility, sub-ns into about 50 fF
XMNO OUT X GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO OUT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNOB OUTB Y GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOB OUTB Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- DVDD-presence detector: PDR high when DVDD < about 1 V
* pull-up: four 0.42/20 in series (the kit's longest bin is 20 um) with the gate on DVDD:
* fully on (gate 0) without DVDD, and only Vsg = VDD - DVDD with it, so the one static
* current of the cell (VDD to GND through MND while DVDD is present) stays in the nA
XMPD1 PDM1 DVDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2 PDM2 DVDD PDM1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD3 PDM3 DVDD PDM2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD4 PDR DVDD PDM3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense: two 0.42/20 in series, gate DVDD; the stack (body effect on the upper one) and
* the length put the trip where it carries MPD's current, above 1.0 V at every corner
XMND1 PDR DVDD PDN GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND2 PDN DVDD GND GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PDB = not PDR: minimum-size inverter (slow DVDD edges only), long N so a half-low PDR
* near the trip does not pass much crowbar current
XMNP1 PDB PDR GND GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP1 PDB PDR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PD = not PDB: minimum size, drives only MNPD's gate
XMNP2 PD PDB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP2 PD PDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends levelshift
