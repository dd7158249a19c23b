* preamp: fully differential 0 dB preamplifier of the Rebrail processor (supply VDD)
*
* V1P = vocm + u, V1N = vocm - u with u = (V(INP) - V(INN))/2, vocm held at VCM.
* Inverting halves: INP -Rin- XA -Rf- V1N and INN -Rin- XB -Rf- V1P, Rin = Rf = 20 k.
* Rb = 62.5 k from XA and XB to GND puts the summing nodes (the PMOS pair's input CM)
* at 1.65 V x 62.5/82.5 = 1.25 V (R4); the pins INP/INN are AC coupled, so they sit
* at the summing-node DC.
* Op-amp: PMOS pair (body on its own source node) into NMOS current-source loads;
* class-AB output stage per side (MP2, MN2) with a floating class-AB control pair
* (MCP, MCN) biased by replica stacks, so each output sources about 300 uA and sinks
* about 200 uA into the channel's loads (u = 0.85 V) from about 100 uA of quiescent current.
* Miller compensation from each output to its stage-1 node through a zero resistor; Cf across
* each Rf cancels the pole of the pair's gate capacitance at the summing node.
* CMFB: V1P and V1N sensed on their own unloaded resistor pair (R3), NMOS pair against
* VCM, trimming the stage-1 load current through small PMOS injectors (fast path) and
* through slow injectors driven by an integrator of the pair's current imbalance (slow path:
* at DC the CM error is the pair's own offset); an anti-latch (current comparator on the
* CMFB) frees the amplifier from the both-outputs-high state.
* IB: the constant-gm bias cell sinks about 10 uA from this pin at tt (7.3 uA at slow, 13.9 uA at fast,
* bench bias_start); MPB closes it as a PMOS diode from VDD
* and every PMOS current source mirrors it (unit: W/L = 40/4 um at 10 uA; at 10/1 the units'
* mismatch moved the CMFB's balance by microamps: 21 mV of CM error sigma in pre_ac, 5 samples).
*
.subckt preamp INP INN VCM V1P V1N IB VDD GND

*** input, feedback and input-CM resistors: unit 5 k (w 2 um, l 29.52 um), 4 in series
* Rin, side A: 20 k as 4 x 5 k units (same unit as Rf, so the gain is a unit ratio)
XRIA1 INP  ria1 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin A
XRIA2 ria1 ria2 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin A
XRIA3 ria2 ria3 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin A
XRIA4 ria3 XA   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin A
* Rf, side A: 20 k from XA to V1N (0 dB)
XRFA1 XA   rfa1 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf A
XRFA2 rfa1 rfa2 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf A
XRFA3 rfa2 rfa3 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf A
XRFA4 rfa3 V1N  GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf A
XCFA  XA   V1N sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cf A across Rf (3.2 pF): cancels the pole of the pair's gate capacitance at the summing node (DM peaking 4.3 -> 0.001 dB, pre_ac tt); closed-loop pole 1/(2 pi Rf Cf) = 2.5 MHz
* Rin, side B
XRIB1 INN  rib1 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin B
XRIB2 rib1 rib2 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin B
XRIB3 rib2 rib3 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin B
XRIB4 rib3 XB   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rin B
* Rf, side B: 20 k from XB to V1P
XRFB1 XB   rfb1 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf B
XRFB2 rfb1 rfb2 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf B
XRFB3 rfb2 rfb3 GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf B
XRFB4 rfb3 V1P  GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit of Rf B
XCFB  XB   V1P sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cf B across Rf (3.2 pF)
* Rb = 62.5 k each side as 5 x 12.5 k (w 2 um, l 75.65 um): input CM 1.25 V (R4)
XRBA1 XA   rba1 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb A
XRBA2 rba1 rba2 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb A
XRBA3 rba2 rba3 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb A
XRBA4 rba3 rba4 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb A
XRBA5 rba4 GND  GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb A
XRBB1 XB   rbb1 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb B
XRBB2 rbb1 rbb2 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb B
XRBB3 rbb2 rbb3 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb B
XRBB4 rbb3 rbb4 GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb B
XRBB5 rbb4 GND  GND sky130_fd_pr__res_high_po w=2 l=75.65 $ 12.5 k unit of Rb B

*** bias: PMOS diode on IB and its mirrors (unit 40/4 at 10 uA)
XMPB  IB   IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ diode closing IB, 10 uA, unit of every PMOS source; 40/4: mirror mismatch under 0.3 %
XMPBN vbn  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 unit: 10 uA into the NMOS bias diode
XMNBN vbn  vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS bias diode, W/L 1 at 10 uA: low gm for quiet loads, L 4 for matching

*** input stage: PMOS pair, 40 uA a side, cascoded on both sides (loop DC gain >= 80 dB
*** into the channel's loads, which hold the output stage's gain near 15 dB)
XMPT  tail IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 m=8 mult=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail 8 units = 80 uA; pair headroom 0.61 V at ss -40 C 3.0 V (pre_ac, slow)
* pair: 16 separate 200/2 fingers a side (common centroid later): 6400 um2 a side for 1/f noise
* (at 3200 um2 the pair gave 65 % of the op-amp's flicker power, 11.3 nV/rtHz at 1 kHz, pre_noise tt),
* W/L 1600 a side for gm/Id near weak inversion (white noise); body on its own source (R4 headroom).
* Its gate capacitance made a pole at the summing node (DM peaking 4.3 dB, pre_ac tt): Cf cancels it
XMA1   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 1 of 16
XMA2   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 2 of 16
XMA3   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 3 of 16
XMA4   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 4 of 16
XMA5   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 5 of 16
XMA6   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 6 of 16
XMA7   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 7 of 16
XMA8   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 8 of 16
XMA9   pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 9 of 16
XMA10  pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 10 of 16
XMA11  pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 11 of 16
XMA12  pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 12 of 16
XMA13  pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 13 of 16
XMA14  pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 14 of 16
XMA15  pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 15 of 16
XMA16  pa XA tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair A finger 16 of 16
XMB1   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 1 of 16
XMB2   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 2 of 16
XMB3   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 3 of 16
XMB4   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 4 of 16
XMB5   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 5 of 16
XMB6   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 6 of 16
XMB7   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 7 of 16
XMB8   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 8 of 16
XMB9   pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 9 of 16
XMB10  pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 10 of 16
XMB11  pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 11 of 16
XMB12  pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 12 of 16
XMB13  pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 13 of 16
XMB14  pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 14 of 16
XMB15  pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 15 of 16
XMB16  pb XB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ pair B finger 16 of 16
* PMOS cascodes, gate at GND, body at VDD: the body effect lifts |Vth| so the pair drain sits
* 1.3..1.6 V above GND: below Vin,cm + |Vth| (pair saturated) and |Vth| above YA/YB (cascode
* saturated even at ff, where YA/YB and |Vth| meet with the body on the source)
XMKA  YA GND pa VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ PMOS cascode A, W/L 20: pair drain about 1.6 V at tt, 0.7 V above YA
XMKB  YB GND pb VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ PMOS cascode B
* stage-1 loads: a fixed 56 uA sink a side (MLF, long and wide for low 1/f noise, gate vbl
* from its own diode: its noise is common mode) under an NMOS cascode; the CMFB trims the
* current through the cascode by injecting about 10 uA at la/lb (7 uA from MIJA/MIJB, small and
* fast, so the CM loop has no slow pole at the big gates, 3 uA from the slow injectors MISA/MISB).
* 56 = 40 (pair) + 6 (class-AB pair) + 10.
* MLF's 1/f noise reaches the output as gm x vn ~ 1/L at a given current: 320/32 (two 320/16 in
* series, L max 20 in the kit); W/L 10 (lower Vov than W/L 5) leaves the stack and the cascode
* room at ff (at W/L 5 the stack sat at the edge of saturation there, gm/gds 15: loop gain 76.6 dB,
* pre_ac fast); in strong inversion its flicker current hardly depends on W at a given L and current
XMLFA  la  vbl lsa GND sky130_fd_pr__nfet_g5v0d10v5 w=320 l=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ fixed load A, upper half of the 320/32 stack: 56 uA
XMLFA2 lsa vbl GND GND sky130_fd_pr__nfet_g5v0d10v5 w=320 l=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ fixed load A, lower half
XMLFB  lb  vbl lsb GND sky130_fd_pr__nfet_g5v0d10v5 w=320 l=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ fixed load B, upper half of the 320/32 stack: 56 uA
XMLFB2 lsb vbl GND GND sky130_fd_pr__nfet_g5v0d10v5 w=320 l=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ fixed load B, lower half
XMNKA YA vcn la GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ NMOS cascode A, W/L 20: Vgs near Vth at 46 uA; L 2 (at L 1 its gm/gds fell to 21 at ff 85 C, Vds 0.32 V: loop gain 75.9 dB)
XMNKB YB vcn lb GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ NMOS cascode B
* fixed-load bias: 10 uA into a replica (cascode + 320/32 stack scaled 1/5.52, set so the CMFB pair is balanced at tt), so MLF Vds matches
XMPBL vbl  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 unit: 10 uA into the load replica
XMNBK vbl vcn nbl GND sky130_fd_pr__nfet_g5v0d10v5 w=7.2 l=2 ad=2.09 as=2.09 pd=15.38 ps=15.38 $ replica of MNKA at 1/5.52
XMNBL nbl  vbl nbs GND sky130_fd_pr__nfet_g5v0d10v5 w=58 l=16 ad=16.8 as=16.8 pd=116.58 ps=116.58 $ replica of MLFA at 1/5.52 (upper half)
XMNBL2 nbs vbl GND GND sky130_fd_pr__nfet_g5v0d10v5 w=58 l=16 ad=16.8 as=16.8 pd=116.58 ps=116.58 $ replica of MLFA2 at 1/5.52 (lower half)
* anti-latch: with both outputs stuck high the pair's input CM (0.76 vocm) starves the tail
* (at ss -40 C from vocm about 2.0 V), the CMFB runs out of range and the fixed loads hold
* YA/YB low: a stable wrong state. A current comparator detects the CMFB at its end (MC1 above
* 16 of its 20 uA; 10 in operation) and then turns on NMOS followers that pull YA/YB up, which
* turns MN2A/B on. In operation their gate (dl) sits at GND: off, no load on YA/YB
XMDP  dl   cd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half copy of MPD1: 5 uA in operation, 10 uA at the CMFB's end
XMDN  dl   vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=4 ad=0.93 as=0.93 pd=7.58 ps=7.58 $ 0.8 unit = 8 uA threshold of the detector
XMALA VDD  dl  YA  GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ anti-latch follower A, W/L 10: tens of uA when dl is high
XMALB VDD  dl  YB  GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ anti-latch follower B

* cascode bias: 10 uA into a weak diode (W/L 1/3): vcn about Vth + 0.6 V tracks the loads
XMPCN vcn  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1 unit: 10 uA into the cascode bias diode
XMNCN vcn  vcn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode bias diode, W/L 1/3

*** class-AB control: replica stacks (5 uA each) set the gates of the floating pair
* VB1 = VDD - Vsg(MP2 replica) - Vsg(MCP replica), VB2 = Vgs(MN2 replica) + Vgs(MCN replica)
XMR1  r1   r1  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of half an MP2 unit at 5 uA
XMR2  vb1  vb1 r1  r1  sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of MCP at its width and current (5 uA)
XMS1  vb1  vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA sink of the VB1 stack
XMS2  vb2  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA source of the VB2 stack
XMR4  vb2  vb2 r3  GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of MCN at its width and current (5 uA)
XMR3  r3   r3  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ replica of half an MN2 unit (MN2 = 6 of these) at 5 uA
* side A (drives V1P)
XMXA  XPA  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=104 l=16 ad=30.2 as=30.2 pd=208.6 ps=208.6 $ about 6 uA into the floating pair A; L 16: XPA moves 1.8x YA, so its gds loads YA (L 8 -> 16 gave 0.2 dB of loop gain at ff)
XMCPA YA   vb1 XPA XPA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ floating PMOS A, as MR2: shares the 6 uA of MXA with MCNA
XMCNA XPA  vb2 YA  GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ floating NMOS A, as MR4
XMP2A V1P  XPA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output PMOS A, 5 units (10 x MR1): about 100 uA with the bench's DC load, 300 uA peak source
XMN2A V1P  YA  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=2 m=3 mult=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ output NMOS A, 6 x MR3: about 40 uA in the bench, 200 uA peak sink; L 2 lifts YA (Vgs) so the NMOS cascode stays saturated at ff
* side B (drives V1N)
XMXB  XPB  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=104 l=16 ad=30.2 as=30.2 pd=208.6 ps=208.6 $ about 6 uA into the floating pair B; L 16 as MXA
XMCPB YB   vb1 XPB XPB sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ floating PMOS B, as MR2
XMCNB XPB  vb2 YB  GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ floating NMOS B, as MR4
XMP2B V1N  XPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=5 mult=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output PMOS B, 5 units
XMN2B V1N  YB  GND GND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=2 m=3 mult=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ output NMOS B, 6 x MR3

*** Miller compensation: 4 x 40x40 um MIM (about 12.8 pF) + 1 k zero resistor a side
XRZA  V1P  cca1 GND sky130_fd_pr__res_high_po w=2 l=4.92 $ 1 k zero resistor A (about 1/gm of the output stage)
XCCA  cca1 YA sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc A part 1: 12.8 pF keeps the CM loop (through the injectors) and the DM loop stable
XCCA2 cca1 YA sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc A part 2
XCCA3 cca1 YA sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc A part 3
XCCA4 cca1 YA sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc A part 4
XRZB  V1N  ccb1 GND sky130_fd_pr__res_high_po w=2 l=4.92 $ 1 k zero resistor B
XCCB  ccb1 YB sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc B part 1
XCCB2 ccb1 YB sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc B part 2
XCCB3 ccb1 YB sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc B part 3
XCCB4 ccb1 YB sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cc B part 4

*** CMFB: own unloaded sense pair, 2 x 100 k (4 x 25 k, w 1 um, l 75.68 um each)
XRCA1 V1P  rca1 GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense A: 100 k loads V1P by 1 % of the feedback path
XRCA2 rca1 rca2 GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense A
XRCA3 rca2 rca3 GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense A
XRCA4 rca3 cms  GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense A
XRCB1 V1N  rcb1 GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense B
XRCB2 rcb1 rcb2 GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense B
XRCB3 rcb2 rcb3 GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense B
XRCB4 rcb3 cms  GND sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 k unit, sense B
* NMOS pair (inputs at 1.65 V: a PMOS pair would have no headroom at ss 3.0 V); W/L 40 at
* 10 uA is near weak inversion (gm about 0.2 mS): a CM error of 1 mV moves 0.1 uA a side
XMC1  cd1  cms ct  GND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ CMFB pair, sensed CM; 120/3: 2.25x the area of 80/2 (its offset is the CM error); at 160/4 its capacitance cost the CM loop phase (CM step overshoot 8 %, pre_step slow)
XMC2  cd2  VCM ct  GND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=3 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ CMFB pair, reference VCM
XMCT  ct   vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ CMFB tail, 2 units = 20 uA
* diodes: long (1/f noise of the injectors), W/L 1: Vsg under 1.9 V at ss -40 C keeps MC1 saturated
* over the CMFB's whole range (at W/L 1/2 it starved MC1 at the slow corner and the CM stuck at 2.2 V)
XMPD1 cd1  cd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode whose current rises with the CM; injectors mirror it
XMPD2 cd2  cd2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode load, keeps the pair symmetric
* fast injectors: 0.7 x MPD1 = 7 uA a side nominal (14 at the CMFB's end); CM up -> more injected
* -> less pulled from Y -> Y up -> outputs down. They set the CM loop's bandwidth
XMIJA la   cd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=12 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ fast CMFB injector A, 7 uA: 0.7 x MPD1 at its L
XMIJB lb   cd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8.4 l=12 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ fast CMFB injector B, 7 uA
* slow (integrating) path: the diode pair alone gives a CM loop gain of only about 0.14 uA/mV a
* side, so a 1 % error of the fixed loads' current was 4..6 mV of CM error (pre_ac, slow/fast).
* 1/40 copies of both diode currents meet on ni (I2 in, I1 out): ni integrates the pair's
* imbalance on CI and drives slow injectors (3 uA a side nominal). At DC the pair is forced to
* balance, so the CM error is the pair's offset plus the copies' mismatch. The zero (where the
* slow path's gain falls to the fast path's) sits far below the CM loop's bandwidth, so the
* VCM-to-CM response peaks little (1.4 dB at 1/5 copies and 6.4 pF, pre_ac tt)
* copies: four 1.2/12 in series (W/L 1/40 of MPD1), Vov about 0.9 V: strong inversion matches
* well in this kit (its mismatch is mostly voff/nfactor, felt in weak inversion); the copies'
* common ratio error cancels between the two
XMSC1  nsd  cd1 sc1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ 1/40 copy of MPD1 (0.25 uA), segment 1 of 4 (drain end)
XMSC1B sc1  cd1 sc1b VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ segment 2 of 4
XMSC1C sc1b cd1 sc1c VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ segment 3 of 4
XMSC1D sc1c cd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ segment 4 of 4 (source end)
* NMOS mirror of I1/40 in strong inversion (W/L 1/60 as three 1/20 in series, Vov about 0.6 V at tt)
* (a single 0.6/16 at Vov 0.5 V gave 2.7 % of mirror error, 2.8 mV of CM error in a pre_op tt sample)
XMSN1  nsd  nsd ns1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS diode of I1/40, segment 1 of 3
XMSN1B ns1  nsd ns2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment 2 of 3
XMSN1C ns2  nsd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment 3 of 3
XMSN2  ni   nsd nm1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks I1/40 from ni, segment 1 of 3
XMSN2B nm1  nsd nm2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment 2 of 3
XMSN2C nm2  nsd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ segment 3 of 3
XMSC2  ni   cd2 sc2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ 1/40 copy of MPD2: sources I2/40 into ni, segment 1 of 4
XMSC2B sc2  cd2 sc2b VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ segment 2 of 4
XMSC2C sc2b cd2 sc2c VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ segment 3 of 4
XMSC2D sc2c cd2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=12 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ segment 4 of 4
* CI: 12.8 pF, half to VDD (as the injectors' sources) and half to GND, so a VDD ramp leaves ni near
* mid-supply, close to its working point (all to VDD, ni rose with VDD and the CM stayed 24 mV off
* for 70 us after the ramp while the copies' current slewed ni back, pre_start tt)
XCI1  ni   VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ integrator cap part 1 of 4 (to VDD): 12.8 pF in all (19.2 pF lowered the CM peaking only from 0.14 to 0.12 dB, pre_ac slow)
XCI2  ni   VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ integrator cap part 2 of 4 (to VDD)
XCI3  ni   GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ integrator cap part 3 of 4 (to GND)
XCI4  ni   GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ integrator cap part 4 of 4 (to GND)
XMISA la   ni  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ slow injector A, 3 uA nominal, W/L 1/4 (low gm keeps CI small); up to tens of uA when ni falls
XMISB lb   ni  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ slow injector B

.ends preamp
