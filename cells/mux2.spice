* mux2: the common-mode select, at VDD. OUT = IN_A (VREF_LIN) while SEL is low,
* IN_B (VREF_EXP) while high. SEL (DVDD level) passes through the cell's own level
* shifter, whose OUT is low while DVDD < 1 V, so without DVDD OUT takes IN_A (R6).
* Break-before-make as in mux3: a switch closes only while the other reports open.
* OUT drives only MOS gates and IN_A/IN_B are ladder taps with about 10 pF, so the
* switches are small (Ron some hundred ohm); the driver chain has mux3's stage count
* and fan-outs, so REF moves together with the mux3 outputs.
.subckt mux2 IN_A IN_B OUT SEL VDD DVDD GND

* level shifter: S follows SEL, SB its inverse; S low without DVDD
XLS SEL S SB VDD DVDD GND levelshift

* AA = NOR(S, FB): IN_A closes when SEL is low and the B switch is open
* N 1/0.5 parallel, P 4/0.5 (2 in series, 2x for mobility)
XMNAA AA S GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAB AA FB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAA AA1 S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPAB AA FB AA1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* AB = NOR(SB, FA): IN_B closes when SEL is high and the A switch is open (same sizes)
XMNBA AB SB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBB AB FA GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBA AB1 SB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBB AB FA AB1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

XSWA IN_A OUT AA FA VDD GND mux2_sw
XSWB IN_B OUT AB FB VDD GND mux2_sw
.ends mux2

* mux2_sw: one transmission gate of mux2 with its drivers; A high closes it; F high
* while it may conduct (follows the PMOS gate, the last to open).
.subckt mux2_sw IN OUT A F VDD GND
* first inverter: N 1/0.5, P 2.5/0.5 (2.5x for mobility), two small pre-driver loads
XMNI1 N1 A GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI1 N1 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* NMOS gate driver G = A: N 1, P 2.5, into the 20 um gate (about 40 fF)
XMNG G N1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG G N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* pre-driver for GB: N 1, P 2.5
XMNI2 N2 N1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 N2 N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
* PMOS gate driver GB = not A: N 2, P 5, into the 60 um gate (about 120 fF)
XMNGB GB N2 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPGB GB N2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* F = not GB, skewed high-trip (weak N 0.42/1, P 4/0.5): falls once GB is near VDD
XMNF F GB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF F GB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the gate: N 20/0.5, P 60/0.5 (3x for mobility); signals 1.36-1.41 V, gates-only load
XMNS OUT G IN GND sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPS OUT GB IN WELL sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* well to IN while on (gate GB): 1/0.5, carries only the well's junction charge
XMPW1 WELL GB IN WELL sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* well to VDD while off (gate G): 1/0.5 in its own VDD well
XMPW2 WELL G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mux2_sw
