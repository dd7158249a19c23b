* mux3: three transmission gates into OUT (IN_LIN, IN_EXP, IN_CLAMP), at VDD.
* SEL_EXP and SEL_CLAMP (DVDD level) pass through the cell's own level shifters.
* Decode at VDD: sE = E & ~C, sC = C & ~E, linear = NOR(sE, sC), so exactly one
* switch is selected in every state (both selects high, or DVDD absent: linear, R6).
* Break-before-make: a switch may close only while the other two report open (their
* F outputs low); F goes low only after the switch's PMOS gate is back near VDD.
* Switch (mux3_sw): NMOS 350/0.5 and PMOS 1050/0.5 with a switched well (well to IN
* while on, to VDD while off), which removes the PMOS body effect: at ss, -40 C,
* VDD 3.0 a tied-well gate of this kind peaks near 1.7 V at about 3.4x its end values.
.subckt mux3 IN_LIN IN_EXP IN_CLAMP OUT SEL_EXP SEL_CLAMP VDD DVDD GND

* level shifters: OUT low (linear) while DVDD < 1 V
XLSE SEL_EXP E EB VDD DVDD GND levelshift
XLSC SEL_CLAMP C CB VDD DVDD GND levelshift

* sE = NOR(EB, C) and sC = NOR(CB, E): only for the linear switch's NOR
* N 1/0.5 each, P 4/0.5 in series (2 in series, about 2x for mobility): one gate load
XMN1A SE EB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B SE C GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1A SEM EB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1B SE C SEM VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A SC CB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B SC E GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2A SCM CB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B SC E SCM VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enables with break-before-make, NOR4 each: N 1/0.5 (parallel), P 8/0.5 (4 in series,
* so 4x wider and 2x for mobility, about a balanced edge into the switch's first inverter)
* AE = NOR(EB, C, FL, FC): expanded input
XMN3A AE EB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3B AE C GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3C AE FL GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3D AE FC GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3A AE1 EB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3B AE2 C AE1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3C AE3 FL AE2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3D AE FC AE3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* AC = NOR(CB, E, FL, FE): clamp input (same sizes)
XMN4A AC CB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4B AC E GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4C AC FL GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4D AC FE GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4A AC1 CB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4B AC2 E AC1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4C AC3 FL AC2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4D AC FE AC3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* AL = NOR(SE, SC, FE, FC): the linear switch, high whenever neither other select is
XMN5A AL SE GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5B AL SC GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5C AL FE GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5D AL FC GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5A AL1 SE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5B AL2 SC AL1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5C AL3 FE AL2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5D AL FC AL3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the three switches, into the common node OUTS
XSWL IN_LIN OUTS AL FL VDD GND mux3_sw
XSWE IN_EXP OUTS AE FE VDD GND mux3_sw
XSWC IN_CLAMP OUTS AC FC VDD GND mux3_sw

* series resistor OUTS-OUT: five res_high_po 5.73/1 in parallel, about 26 ohm (tt; 29 at
* slow, 23 at fast). The gates alone give 7-14 ohm that varies by up to 6.4 ohm over
* 0.8-2.5 V at slow (86 % of their minimum); this flat part brings the total near the
* 50 ohm that Ri = 9.95 kohm assumes and keeps the total within 20 % of its minimum.
* It does not reduce the absolute variation. Separate instances, so mismatch averages.
XR1 OUTS OUT GND sky130_fd_pr__res_high_po w=5.73 l=1
XR2 OUTS OUT GND sky130_fd_pr__res_high_po w=5.73 l=1
XR3 OUTS OUT GND sky130_fd_pr__res_high_po w=5.73 l=1
XR4 OUTS OUT GND sky130_fd_pr__res_high_po w=5.73 l=1
XR5 OUTS OUT GND sky130_fd_pr__res_high_po w=5.73 l=1
.ends mux3

* mux3_sw: one transmission gate of mux3 with its drivers; A high closes it; F high
* while it may conduct (follows the PMOS gate, the last to open).
.subckt mux3_sw IN OUT A F VDD GND
* first inverter: N 3/0.5, P 8/0.5, drives the two pre-drivers
XMNI1 N1 A GND GND sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPI1 N1 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS gate driver G = A: N 12, P 2 x 15 (0.5 um): aimed at about 1.5 ns into the 350 um gate (~0.7 pF, estimated)
XMNG G N1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPG G N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 m=2 mult=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* pre-driver for GB: N 6, P 15 (0.5 um), a fan-out of about 4 into the GB driver
XMNI2 N2 N1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPI2 N2 N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS gate driver GB = not A: N 2 x 12, P 3 x 20 (0.5 um; the kit's bins stop at 20 um here): aimed at about 1.5 ns into the 1050 um gate (~2 pF, estimated)
XMNGB GB N2 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=12 L=0.5 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPGB GB N2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
* F = not GB, skewed high-trip (weak N 0.42/1, P 4/0.5): F falls only once GB is near
* VDD, i.e. after the PMOS is off for any signal up to 2.5 V
XMNF F GB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPF F GB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the gate: N 350/0.5 carries the low end (0.8 V: 1.2 V of overdrive at slow), P 1050/0.5
* as 3 x 350 (3x for mobility; the kit's bins stop near 1 mm) the high end; together <= 50 ohm with flat-ish middle at slow
XMNS OUT G IN GND sky130_fd_pr__nfet_g5v0d10v5 W=350 L=0.5 ad=101.5 as=101.5 pd=700.58 ps=700.58
XMPS OUT GB IN WELL sky130_fd_pr__pfet_g5v0d10v5 W=350 L=0.5 m=3 mult=3 ad=101.5 as=101.5 pd=700.58 ps=700.58
* well to IN while on (gate GB): 2/0.5, carries only the well's junction charge
XMPW1 WELL GB IN WELL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* well to VDD while off (gate G): 2/0.5 in its own VDD well, so its p+ never forward-biases
XMPW2 WELL G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mux3_sw
