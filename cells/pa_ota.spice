* pa_ota: the power amplifier's three-stage class-AB op-amp (block of poweramp).
* Stage 1 (VDD): PMOS-input folded cascode, tail 60 uA, single-ended output V1.
* Stage 2 (VSUP): two skewed NMOS pairs (V1 against VR2, 40 uA tails), non-inverting: V1 up
*   raises the current sourced into B (MN's gate) and lowers the current sunk from A (MP's
*   gate). Its active loads are diode-like: MNB1 on B, and on A the loop MPB1 -> X -> MXO -> Z
*   -> MZO; they mirror the path currents into MN and MP, and each is limited to about 2 x
*   its idle current so that A can fall to 0.1 V and B rise to VSUP - 0.1 V at full drive.
* Quiescent current: held by a loop (the last section), which senses the smaller of MP's and
*   MN's currents and holds it against a threshold-referenced current by adding a common
*   current to both stage-2 paths: 2.19 / 2.13 / 2.16 mA at slow / tt / fast on the low rail
*   and 2.36 mA on the high rail at tt (open-loop before: 1.42 / 2.29 / 3.42 mA, 3.9 mA high).
*   The limiters still idle near their old points (MXO at 41 mV, MNB2 at 37 mV at tt, pa_dc);
*   the loop, not they, sets the quiescent current.
* Stage 3 (VSUP): unit-array MP (from VSUP) and MN (to GND).
* Compensation: nested Miller, outer CM1 (MIM, 8.9 pF) from OUT to V1 through RZ (5 kohm) with
*   CZ (7 pF) across it; the inner Miller capacitors are the gate-drain capacitances of MP
*   and MN.
* IB1, IB2: the constant-gm bias cell sinks about 10 uA from each at tt (7.3 uA at slow, 13.9 uA at fast,
*   bench bias_start); closed here by PMOS diodes from VDD. Every current below scales with it; the
*   figures beside the devices are at 10 uA. The PMOS cascodes' bias VCP is a replica of the load
*   mirror (below), so it follows the current at every corner.
* Noise (pa_noise, closed loop gain 4, 20 Hz..20 kHz at OUT): the kit's flicker noise of the 5 V
*   devices dominates; a current source's drain flicker noise falls as 1/L^2 at a given current, so
*   the folding sinks are L = 8 and the loads L = 4, and the input pair is 280 um wide (gate
*   flicker noise goes as 1/(W L)): 16.3 uVrms from pa_ota at tt, about 23 nV/rtHz at its input
*   averaged over the band (was 43.6 uV with L = 2 sinks and loads and a 200 um pair).
.subckt pa_ota INM INP OUT IB1 IB2 VDD VSUP GND

*** bias (VDD) ***
* IB1 diode: 10 uA, unit pfet W=10 L=1 at 1 uA/um (sets the tail mirror)
XMB1 IB1 IB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ closes IB1, 10 uA
* IB2 diode: 10 uA, the reference of every other bias branch
XMB2 IB2 IB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ closes IB2, 10 uA
* mirrors of IB2 (1:1): into the NMOS reference diode, the VCN branch, VR2, VBN and VNT
XMB2A VN1 IB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ 10 uA into VN1 diode
XMB2B VCN IB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ 10 uA into VCN branch
XMB2C VR2 IB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ 10 uA into VR2 replica
XMB2D VBN IB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ 10 uA into VBN replica
XMB2E VNT IB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ 10 uA into the stage-2 tail reference
XMNT VNT VNT GND GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ stage-2 tail reference diode, 10 uA at 0.25 uA/um
* NMOS reference diode: unit W=15 L=8 m=2 at 0.33 uA/um; the folding sinks and the VCP sink are m x this unit
* (L = 8: flicker noise of the folding sinks, see the header; 1 uA/um^2 of gate keeps Vdsat near 0.24 V at tt)
XMNR VN1 VN1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=15 L=8 m=2 mult=2 ad={15*0.29} as={15*0.29} pd={2*(15+0.29)} ps={2*(15+0.29)} $ 10 uA reference diode (L = 8 to match the folding sinks)
* VCN = Vgs + 10 uA x 55 kohm: the folding nodes sit about 0.39 V above GND at tt (0.35 V at ff 85 C,
* 0.25 V at ss with IB 6 uA), so the L = 8 folding sinks stay saturated (pa_noise sat_sink_mv >= 117 mV
* at tt, ss, ff, ss with 6 uA and ff with 16 uA) and the NMOS cascodes keep >= 0.22 V over Vdsat (sat_ncas_mv)
* Kept as it is after B5: with the bias cell's own current (bench pa_sat) the NMOS cascodes keep 459 / 652 /
* 292 mV over Vdsat and the folding sinks 197 / 161 / 218 mV at tt / slow / fast.
XMNC1 NC1 NC1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ replica of the NMOS cascodes at 10 uA
XRCN1 VCN NCA GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 1/11
XRCN2 NCA NCB GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 2/11
XRCN3 NCB NCC GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 3/11
XRCN4 NCC NCD GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 4/11
XRCN5 NCD NCE GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 5/11
XRCN6 NCE NCF GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 6/11
XRCN7 NCF NCG GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 7/11
XRCN8 NCG NCH GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 8/11
XRCN9 NCH NCI GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 9/11
XRCN10 NCI NCJ GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 10/11
XRCN11 NCJ NC1 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, VCN lift 11/11
* VCP: wide-swing bias of the PMOS cascodes from a replica of one side of the load mirror (design
* review B5). MLR is a replica load whose gate sits at VCP, so it runs in triode; MCR, a diode-connected
* replica of the cascodes (own well, body at source, as they are), sits on it, and XMNS1 sinks 1 x IB
* from the branch. VDD - VCP = Vsd(MLR) + Vsg(MCR), and with MCR at the cascodes' current density the
* loads then sit at Vsd(MLR): W/L of MLR sets it, and in triode Vsd(MLR) grows with sqrt(I / k) as the
* loads' Vdsat does, so the loads' margin follows their Vdsat over the corners. W = 6.5 L = 8 puts
* the loads' Vsd at 0.52 / 0.74 / 0.98 V at slow / tt / fast and balances the two margins it trades:
* the loads' (Vsd - Vdsat, least at slow) against cascode A's (Vsg(load) - Vsd(load) - Vdsat, least
* at fast), both near 230 mV at their worst (bench pa_sat, every corner; the loads' Vdsat is 0.29 /
* 0.40 / 0.51 V). VCP sits at 1.14 / 1.33 / 1.48 V: the sink keeps over 1 V above its Vdsat.
* Was: VCP = VDD - Vsg - IB x 150 kohm (a diode and 30 res_high_po units): IB x R grew with the
* temperature and the resistance, the sink ran out of headroom and held VCP near 0.25 V at every
* corner, cascode A in triode at tt and fast and the mirror's loads at unequal Vsd (B5).
XMLR PR VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6.5 L=8 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)} $ replica load in triode, gate at VCP: its Vsd (0.51 V slow, 0.96 V fast) is the loads' Vsd
XMCR VCP VCP PR PR sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ replica cascode, diode, body at source as the cascodes; W=20 at 10 uA is near their density (W=40 at 15 uA)
XMNS1 VCP VN1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=15 L=8 m=2 mult=2 ad={15*0.29} as={15*0.29} pd={2*(15+0.29)} ps={2*(15+0.29)} $ 10 uA sink of the VCP branch (unit of VN1)

*** stage 1 (VDD): PMOS-input folded cascode ***
* tail: 6 x the IB1 diode = 60 uA; L = 1 for output resistance
XMT TL IB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 m=6 mult=6 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ tail 60 uA
* input pair: 280 um / 1 um each at 30 uA (0.11 uA/um, weak inversion): gate flicker noise 1/(W L), 7.6 uV of
* pa_ota's 16 uV each (pa_noise tt); 400 um was quieter (14.9 uV) but its gate capacitance (0.5 pF, a pole
* with Rf || (Rsrc + Ri)) and gm cost 4 deg of phase margin at ff with IB 16 uA (pm 44.4 deg, state 3).
* VDD 3.0 - 1.41 - Vsg leaves 0.39 V for the tail at ss -40 C (R4, pa_dc headroom_v); separate
* wells, body = source
XM1A FA INM TL TL sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 m=14 mult=14 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ input, INM side, gm 0.58 mS at ss, 0.52 mS at tt (pa_noise)
XM1B FB INP TL TL sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 m=14 mult=14 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ input, INP side
* folding sinks: 4.5 x reference = 45 uA (30 uA of the pair + 15 uA of the cascode branch); L = 8 for
* flicker noise (7.9 uV each at OUT, was 28.8 uV at W=90 L=2); W = 135 (not 180) keeps the folding node's
* capacitance and the phase margin (1 to 2 deg at ff)
XMFA FA VN1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=15 L=8 m=9 mult=9 ad={15*0.29} as={15*0.29} pd={2*(15+0.29)} ps={2*(15+0.29)} $ folding sink A, 45 uA
XMFB FB VN1 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=15 L=8 m=9 mult=9 ad={15*0.29} as={15*0.29} pd={2*(15+0.29)} ps={2*(15+0.29)} $ folding sink B, 45 uA
* NMOS cascodes, W=40 L=2 at 15 uA (L = 2 for gm ro)
XMCA OA VCN FA GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ cascode A, 15 uA
XMCB V1 VCN FB GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ cascode B, 15 uA
* PMOS cascoded load mirror (low-voltage): loads W=10 L=4 m=2 at 15 uA (L = 4 for flicker noise: 3.6 uV
* each at OUT, was 6.7 uV at L = 2; L = 6 would cost the mirror pole more phase), cascodes W=40 L=2.
* The cascodes sit in wells of their own, body at source: the kit's impact-ionisation current (drain to
* body, strong at ss -40 C: about 0.2 uA at 1.4 V of Vsd and 14 uA) then returns through the source into
* the load, which fixes the sum, so it no longer loads V1 directly. With the body at VDD the wide-swing
* bias (1.5 V on cascode B at slow, 0.22 uA of isub) left stage 1 58 dB of gain at slow (73 dB before
* B5, 91 dB at tt); with the body at source 92 dB (exploration decks of pa_sat's circuit, gain from an
* .ac at 10 Hz). Their well-to-substrate capacitance hangs on PA and PB, low-impedance nodes (1/gm of a
* cascode), and is not in the schematic.
XMLA PA OA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ load A (mirror input), 15 uA
XMLB PB OA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 m=2 mult=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ load B (mirror output), 15 uA
XMPCA OA VCP PA PA sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ PMOS cascode A, own well (body at source)
XMPCB V1 VCP PB PB sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ PMOS cascode B, own well (body at source); V1 = stage-1 output

*** stage 2 (VSUP): non-inverting class-AB driver ***
* Two skewed NMOS pairs compare V1 with VR2, one for each output gate. In each pair the device
* that feeds its gate's path is 1/7 the width of its partner, so at idle it carries about 1/8 of
* the tail (4.8 uA at tt) and the quiescent loop adds 2.6 uA to each path diode (1.8 to 3.1 uA
* over the corners): each path idles near 7 uA as before (1/4 width, 1/5 of the tail, without
* the loop) and still swings to the whole tail at full drive. The pairs alone give less than
* the loop's target at every corner, so the loop never has to take current away.
* VR2: replica at 10 x the pair devices' density: the tail nodes sit about n kT/q ln 10 up
* (pa_dc: 0.10 V at ss -40 C, 0.13 V at tt, 0.14 V at ff 85 C), enough for the weak-inversion tails
* and low enough for the pairs' drains (0.25 V up at ss -40 C, VSUP 1.4 V, idle).
XMR2 VR2 VR2 GND GND sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} $ VR2 replica, 10 uA (2 uA/um, 10 x the pair's density)
* tails: 4 x the reference diode VNT (W=40 L=1 at 10 uA) = 40 uA each, 0.25 uA/um (weak inversion)
XM2TA TA VNT GND GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 m=4 mult=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ tail of pair A, 40 uA
XM2TB TB VNT GND GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 m=4 mult=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ tail of pair B, 40 uA
* pair A: M2A1 (VR2, W=40) feeds the A path, M2A2 (V1, W=160) dumps to VSUP; about 7 / 33 uA idle (0.2 uA/um)
XM2A1 DA VR2 TA GND sky130_fd_pr__nfet_g5v0d10v5 W=23 L=1 ad={23*0.29} as={23*0.29} pd={2*(23+0.29)} ps={2*(23+0.29)} $ pair A, path side (1/7 width: the pair alone gives less idle than the quiescent loop's target)
XM2A2 VSUP V1 TA GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 m=4 mult=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ pair A, dump side
* pair B: M2B1 (V1, W=40) feeds the B path, M2B2 (VR2, W=160) dumps to VSUP
XM2B1 DB V1 TB GND sky130_fd_pr__nfet_g5v0d10v5 W=23 L=1 ad={23*0.29} as={23*0.29} pd={2*(23+0.29)} ps={2*(23+0.29)} $ pair B, path side (1/7 width)
XM2B2 VSUP VR2 TB GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 m=4 mult=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ pair B, dump side
* PMOS diodes on VSUP, L=1 (L = 0.5 lowers Vsg but its channel-length modulation at VSUP 3.3 V doubles
* the high-rail quiescent current, pa_dc). DA: W=240 (0.03 uA/um at idle: low Vsg keeps pair A's drain
* up at ss, -40 C, 1.4 V). DB: W=50, see the B path.
XMDA DA DA VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 m=6 mult=6 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ diode of the A path, 7 uA idle, 40 uA max
XMDB DB DB VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=25 L=1 m=2 mult=2 ad={25*0.29} as={25*0.29} pd={2*(25+0.29)} ps={2*(25+0.29)} $ diode of the B path, 7 uA idle, 40 uA max; W=50 (not 240): the DB pole, see the B path
* A path: 1:2 into the NMOS diode DN (W=120 L=1, 14 uA idle), then 1:6.25 sink at A (W=750 L=1: 0.67 uA/um
* at 500 uA, Vdsat <= 0.08 V at ss, pa_drive msa_vdsat_v). Same gain DA -> A as 1:1 then 1:12.5, but DN
* carries twice the current into half the gate area: its pole (was near 5 MHz, 7 uA into MSA's 1500 um^2)
* moves up about 4 x, which lifted the gain margin with OUT at 1.2 V on the low rail (pm state 3) from
* 5.5 to 8.9 dB and the phase margin in the heavy states (pm state 4 at fast 49 -> 53 deg).
XMAO DN DA VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 m=12 mult=12 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ 1:2 of DA, 14 uA into DN (faster DN pole)
XMDN DN DN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=30 L=1 m=4 mult=4 ad={30*0.29} as={30*0.29} pd={2*(30+0.29)} ps={2*(30+0.29)} $ NMOS diode of the A path
XMSA A DN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=30 L=1 m=25 mult=25 ad={30*0.29} as={30*0.29} pd={2*(30+0.29)} ps={2*(30+0.29)} $ A pull-down 1:6.25 of DN, about 90 uA idle, 500 uA max
* B path: 1:10 source into B. DB diode W=50 and MSB W=500 (was 240 and 2400): in weak inversion the
* transconductance from V1 to B's current (pair gm x 10 = 65 uA / n UT) does not depend on W, but DB's
* gate area is a fifth, so its pole (was near 4 MHz) moves up about 5 x. That pole set the unloaded loop's
* (bridge common mode at idle) peak near 9 MHz: gain margin 0.6 -> 7 dB (pm_bridge state 2, pa_lg).
* Narrower costs drive: DB's Vsg at ss -40 C, 1.4 V leaves pair B's drain less room, so the B limiter
* is lowered to 120 uA (below); with the 160 uA limiter the sink drive there fell to 39 mA at W=45
* (pa_drive), and W=45 with 11 uA of bias left stage 2 saturated with OUT at 0.2 V sinking 125 mA at
* slow (pm state 1: loop gain at 3 kHz 30 dB; 49 dB at W=50). W=60 left 5.9 dB of gain margin.
XMSB B DB VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=25 L=1 m=20 mult=20 ad={25*0.29} as={25*0.29} pd={2*(25+0.29)} ps={2*(25+0.29)} $ B pull-up 1:10 of DB, about 65 uA idle, 400 uA max (0.8 uA/um)
* limiter replica: VBN = Vgs(10 uA, W=10 L=1)
XMRN VBN VBN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ VBN replica diode, 10 uA
* A load (MP's quiescent mirror): MPB1 (gate A) drains into the NMOS diode X, so its Vsd is
* VSUP - Vgs(X), close to MP's Vsd at the idle output (0.7 V) on both rails: MP's drain-induced
* barrier lowering is largely matched (pa_dc: 2.2 mA on the low rail, 3.6 mA on the high rail at
* tt). Its current comes back into A through MXO (1:1, limited to 60 uA, about 2 x idle, by MXL =
* 6 x the VBN replica), the PMOS diode Z and MZO (1:3.33): A sees a diode of about 90 uA that
* cannot source more than 200 uA, so the 500 uA sink pulls A to 0.1 V.
XMPB1 X A VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 m=116 mult=116 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ MP mirror, 1:33 of MP (ratio set for 2.2 mA at tt, low rail)
XMX X X GND GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 m=2 mult=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ diode X, about 60 uA idle (MPB1's current)
XMXO XQ X GND GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 m=2 mult=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ copy of MPB1's current, 1:1
XMXL Z VBN XQ GND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=6 mult=6 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ copy limiter, 60 uA (6 x the VBN replica)
XMZ Z Z VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 m=3 mult=3 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ PMOS diode Z, about 27 uA idle
XMZO A Z VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 m=10 mult=10 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ A pull-up, about 90 uA idle, 200 uA max
* B load: diode MNB1 (gate B) limited by MNB2 (12 x replica: 120 uA, about 1.85 x idle). With the narrow
* DB diode (B path) the 160 uA limit needed so much DB current at ss -40 C, 1.4 V that pair B's drain ran
* out of room: OUT at 0.2 V sinking 125 mA left stage 2 saturated (pm state 1 at slow: loop gain at
* 3 kHz 39 dB); at 120 uA it is 49 dB and the sink drive there about 150 mA (pa_drive; was 185). MNB2's
* drop at idle is larger with the lower limit, so MNB1 is 720 um (was 640) for the same quiescent current.
XMNB1 BP B GND GND sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 m=36 mult=36 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ MN mirror diode, 1:11.1 of MN (ratio set for 2.2 mA at tt, pa_dc)
XMNB2 B VBN BP GND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 m=12 mult=12 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ B limiter, 120 uA

*** stage 3 (VSUP): output devices, unit arrays of W=20 L=0.5 ***
* MP: 3800 units = 76 mm; kit at ss -40 C, gate 0.1 V, Vsd 0.2 V: 1.71 mA/mm -> 130 mA (R8)
XMP OUT A VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 m=3800 mult=3800 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ output PMOS, 76 mm
* MN: 400 units = 8 mm; kit at ss -40 C, gate 1.3 V, Vds 0.2 V: 18.4 mA/mm -> 147 mA (R8)
XMN OUT B GND GND sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 m=400 mult=400 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ output NMOS, 8 mm

*** compensation ***
* outer Miller capacitor (2 fF/um2) with a nulling resistor: sets the dominant pole at V1
XCM1 OUT NZ1 sky130_fd_pr__cap_mim_m3_1 w=66.5 l=66.5 $ outer Miller, about 8.9 pF (8 pF scaled with the pair's larger gm: same crossover)
* nulling resistor, 5 kohm: a left-half-plane zero near 3 MHz, lead at the loop crossover in the
* heavy-drive states (output device in triode, its gate node an integrator). CZ across it ends the
* lead near 7 MHz: without it the unloaded loop (bridge common mode at idle) rises back over 0 dB
* at 8 to 13 MHz (pm_bridge, state 2)
XRZ1 NZ1 V1 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, Rz
XCZ NZ1 V1 sky130_fd_pr__cap_mim_m3_1 w=59.2 l=59.2 $ across Rz, about 7 pF (4.5 pF before the quiescent loop: the unloaded bridge loop at fast then had 5.7 dB of gain margin at 2.16 mA, pm_bridge state 2; with the wide-swing cascode bias, at fast: 6 pF 6.0 dB and pm worst 49.2 deg, 7 pF 6.5 dB and 48.2 deg, 8 pF 6.8 dB and 47.2 deg)

*** quiescent-current loop (VDD; review of the built specification, B2) ***
* The smaller of the two output currents is sensed and held against a reference current, a
* minimum selector in current mode (one-amplifier runs with the bias cell, schematic):
*   IP = I(MP) / 400 (XMSP1, XMSP2: copies of the X diode, which carries MPB1's 1/37 of MP)
*   IN = I(MN) / 400 nominal (XMSN: a 20/0.5 unit of MN with its gate on B, cascoded)
*   into QE: IREF + (IP - IN)+ - IP = IREF - min(IP, IN)
* QE integrates the error on CE; a degenerated PMOS pair turns QE into IC, a common current
* sunk from both stage-2 path diodes (DA and DB): more IC turns both output devices further on.
* At idle IP = IN, so the quiescent current is IREF times the sense ratio; through a tone the
* device that would turn off is held near the same current (it is the smaller one).
* The stage-2 pairs alone give less than the target at every corner (path device 1/7 of its
* partner: 0.69 / 1.05 / 1.49 mA at slow / tt / fast), so IC stays positive: 3.1 / 2.6 /
* 1.8 uA at each path diode at idle (the one-amplifier deck with ideal 10 uA bias). With the
* bias cell (block bench pa_iq_step) IC is 91 / 47 / 30 % of its pair's tail at slow / tt / fast
* on the low rail and 38 / 24 / 13 % on the high rail: near the top of its range at slow on the
* low rail and near the bottom at fast on the high rail (signoff/pending, iq_loop_range). Held quiescent current 2.19 / 2.13 / 2.16 mA at slow / tt /
* fast (was 1.42 / 2.29 / 3.42 mA with the open-loop chain; read on the loop's own commit before
* the cascode bias and the hold were joined, 2.16 mA at fast again after); idle bench 8.72 / 9.71 /
* 11.19 mW in the revision run.
* Reference: IREF from a threshold-referenced current, Vgs of MQ1 across RQ: MQ1's threshold
* falls as RQ falls (fast: hot, ff, low resistors), so the current is flat: 8.82 / 8.57 / 8.60 uA
* at slow / tt / fast (fast-to-tt 1.00); the constant-gm bias cell's is 1.35.
* Sense ratios are not equal at every corner (MN's copy reads 1/450 to 1/560: its drain sits
* at VCN - Vgs, 0.3 to 0.57 V, against MN's 0.7 V), so at idle the loop holds min(IP, IN) = IN.
* Bandwidth: set by CE (about 10 pF) and the 100 kohm degeneration, well below the main loop's
* crossover: with CE at 1.8 pF and 5 kohm the loop coupled into the heavy-drive states (pm
* state 5 at fast 33 deg); doubling CE again changed no margin (pm, pm_bridge at fast).
* Without VDD every device here is off and IC is zero.
* reference: MQ1 biased by IB2 (the constant-gm current), MQ2 follows so RQ carries Vgs(MQ1)/RQ
XMB2Q QD IB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ 10 uA bias of MQ1 (mirror of IB2)
XMQ1 QD QS GND GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 m=5 mult=5 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ Vgs device, wide (low overdrive) so Vgs stays near Vth: 40/2 alone gave 9.53 / 9.62 / 10.07 uA
XMQ2 QP QD QS GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ follower into RQ; QD at 1.9 to 2.2 V leaves the bias mirror 0.8 V at slow, VDD 3.0
XCQ QD GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF: dominant pole of the MQ1-MQ2 loop (QS, a low-impedance node, is the second); the loop's step (block bench pa_iq_step): 17 to 22 % overshoot, settled within 53 ns at every corner
XMPQ QP QP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ reference diode, 8.6 uA
* RQ: 18 units of 5 kohm (90 kohm): Vgs(MQ1) / RQ = 8.6 uA
XRQ1 QS QR1 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 1/18
XRQ2 QR1 QR2 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 2/18
XRQ3 QR2 QR3 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 3/18
XRQ4 QR3 QR4 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 4/18
XRQ5 QR4 QR5 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 5/18
XRQ6 QR5 QR6 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 6/18
XRQ7 QR6 QR7 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 7/18
XRQ8 QR7 QR8 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 8/18
XRQ9 QR8 QR9 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 9/18
XRQ10 QR9 QR10 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 10/18
XRQ11 QR10 QR11 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 11/18
XRQ12 QR11 QR12 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 12/18
XRQ13 QR12 QR13 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 13/18
XRQ14 QR13 QR14 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 14/18
XRQ15 QR14 QR15 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 15/18
XRQ16 QR15 QR16 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 16/18
XRQ17 QR16 QR17 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 17/18
XRQ18 QR17 GND GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ 5 kohm unit, RQ 18/18
* error node QE
XMQR QE QP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4.2 L=1 ad={4.2*0.29} as={4.2*0.29} pd={2*(4.2+0.29)} ps={2*(4.2+0.29)} $ IREF 4.4 to 4.6 uA (0.42 of the reference diode's width, at a lower Vsd): sets the held quiescent current
XMSP2 QE X GND GND sky130_fd_pr__nfet_g5v0d10v5 W=7.4 L=1 ad={7.4*0.29} as={7.4*0.29} pd={2*(7.4+0.29)} ps={2*(7.4+0.29)} $ IP out of QE: 7.4/80 of the X diode; QE (0.16 to 1.7 V over the corners and rails, pa_iq_step) near X's level keeps the copy near X's Vds
XMSP1 QSPC X GND GND sky130_fd_pr__nfet_g5v0d10v5 W=7.4 L=1 ad={7.4*0.29} as={7.4*0.29} pd={2*(7.4+0.29)} ps={2*(7.4+0.29)} $ IP out of QM, the same copy
XMSPC QM VCN QSPC GND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ cascode: XMSP1's drain near XMSP2's, not at QM (1.8 to 2.7 V)
XMSN QSNC B GND GND sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ IN: one 20/0.5 unit of MN (400 units), gate B
XMSNC QPN VCN QSNC GND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ cascode: MN's copy at 0.3 to 0.6 V drain, not at QPN (L = 0.5: drain-induced barrier lowering)
XMPN1 QPN QPN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ IN diode
XMPN2 QM QPN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ IN into QM, where XMSP1 takes IP
XMDXP QM QM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ carries (IP - IN)+; off (QM up) when IN > IP
XMDXE QE QM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ (IP - IN)+ into QE, so QE sees IP - min
XCE QE GND sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pF: the integrator, the loop's dominant pole
* QE to IC: PMOS pair (tail from the reference, 8.6 uA), each side degenerated by 100 kohm
XMCT QCT QP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ pair tail, 8.6 uA (flat, so QE's balance sits mid-range at every corner)
XRC1A QCT QCR1 GND sky130_fd_pr__res_high_po w=1.41 l=204.9 $ 50 kohm, degeneration of XMC1 (1/2)
XRC1B QCR1 QCS1 GND sky130_fd_pr__res_high_po w=1.41 l=204.9 $ 50 kohm, degeneration of XMC1 (2/2)
XRC2A QCT QCR2 GND sky130_fd_pr__res_high_po w=1.41 l=204.9 $ 50 kohm, degeneration of XMC2 (1/2)
XRC2B QCR2 QCS2 GND sky130_fd_pr__res_high_po w=1.41 l=204.9 $ 50 kohm, degeneration of XMC2 (2/2)
XMC1 GND QE QCS1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ pair, QE side: QE up steers the tail to XMC2
XMC2 QIC VR2 QCS2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ pair, reference side on VR2 (1 V)
XMNCD QIC QIC GND GND sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ IC diode
XMSCA DA QIC GND GND sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)} $ IC into the A path (0.7 of the diode: balance near half the tail)
XMSCB DB QIC GND GND sky130_fd_pr__nfet_g5v0d10v5 W=6.1 L=2 ad={6.1*0.29} as={6.1*0.29} pd={2*(6.1+0.29)} ps={2*(6.1+0.29)} $ IC into the B path, 0.87 of XMSCA: the B path's gain from path current to output current read 1.15 times the A path's in the open-loop chain before the loop (one-amplifier deck, tt), so IC moves both output currents about alike (not rechecked with the loop)

*** VDD-absent hold (VSUP) ***
* Design review of the built specification, B1: every current of stages 2 and 3 comes from
* mirrors on VDD, so with VDD gone and VSUP held nothing holds A up or B down (MP, then MN,
* turns on: 156 mA per amplifier from VSUP at 5 s). Powered from VSUP alone, MHA holds A at
* VSUP and MHB holds B at GND while VDD is below a trip of 1.2 to 2.2 V; above it, the two holds
* are let go one after the other on slow ramps that only stage 2's own bias current can move.
* The orderly VDD-domain detector (about 2.8 V, P9) is not built yet.
* Detector: VDD drives the gate of MD1, degenerated by the diode MD2, so the branch conducts
* only above Vgs(MD1) + Vgs(MD2) (body effect included, about 2 Vth). MD2's current, mirrored
* 1:4 by MD3, pulls HN low against the pull-up PU2 (equal to PU1): HN is at VSUP when VDD is
* absent and 10 to 20 mV above GND at VDD 3.0 V (exploration sweep, tt, ss -40 C, ff 85 C), a
* full logic level on VSUP down to 1.4 V (MD1's own drain, N1, can't fall below MD2's Vgs).
* Two inverters give HLA (low: hold) and HLB (high: hold). MD1's gate draws no current from
* VDD. No feedback, no hysteresis.
* Pull-ups PU1 and PU2: four W=0.42 L=20 PMOS in series (W/L 1/190), gates at GND. With VDD
* present both together draw 22 / 36 / 51 nA from VSUP at slow / tt / fast on the low rail; with
* the ramp mirror below the hold draws 42 / 65 / 90 nA on the low rail and 679 / 805 / 972 nA on
* the high rail at the corner's VDD (bench pa_hold); none flows with VDD absent. The pull-ups
* lift HN in a few us once VDD has gone.
* Trip, VDD falling (bench pa_hold): 1.84 / 1.51 / 1.21 V at slow / tt / fast with VSUP 1.4 V,
* 2.22 / 1.92 / 1.65 V with VSUP 3.6 V (it rises with VSUP, as the pull-up current); the holds
* start to let go at VDD 3.0 V on both rails at every corner. Sizes from a sweep at tt, ss -40 C
* and ff 85 C: MD1 L=4 (not 1) lifts the fast corner's trip from 1.09 to 1.22 V (1:4 mirror); MD2
* L=4 too would put the slow corner at VSUP 3.6 V at 2.31 V, near the 2.5 V bound.
* Release (design review of the DC revision, D4): HA (MHA's gate) and HB (MHB's gate) are ramp
* nodes of about 1.5 pF each, driven hard to their holding levels by HLA and HLB and let go by
* copies of stage 2's tail reference (gate VNT), 20 / 29 / 39 nA at slow / tt / fast, so each
* moves 13 / 19 / 29 mV/us. The logic lets go at the trip, before stage 2 has its bias; until the
* copies conduct nothing moves (HA stays at GND, MHBW holds HB at VSUP), so the release waits for
* stage 2's own current. First HA rises (a 1:1 PMOS mirror
* of the copy charges it) and MHA lets A go; HB stays at VSUP (MHBW) until HA is within a PMOS
* threshold of VSUP, then falls, and MHB lets B go. While held, stage 2 drives A and B with its
* full current (500 uA sink at A, 400 uA source at B) and V1 and the quiescent loop may sit at a
* rail; MHA and MHB hold A within 40 mV of VSUP and B within 30 mV of GND against it, and each
* output device turns on only as far as its own hold weakens: never both hard together. On the
* low rail B is let go 41 / 54 / 72 us after stage 2's bias arrives at fast / tt / slow
* (one-amplifier deck with the bias cell, 8 ohm to 0.7 V, VDD up in 10 us with VSUP held at 1.4 V:
* a temporary deck, not kept), after the processor's own start has settled; on the high rail each
* ramp lasts about VSUP / 1.4 times longer. While B is held the quiescent loop reads MN's current
* as zero and drives IC to its top; it settles within about 20 us of B's release.
* Current at rest: with VDD present the mirror keeps carrying the copy (20 / 29 / 39 nA from VSUP
* at slow / tt / fast), so HA is driven to VSUP, as an operating point needs; HB sits at GND and
* MRB carries nothing. With VDD absent VNT is at GND and no ramp device conducts.
XPU1A N1 GND PU1B VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU1 1/4: pull-up of N1, weak (W/L 1/190 for the four)
XPU1B PU1B GND PU1C VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU1 2/4
XPU1C PU1C GND PU1D VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU1 3/4
XPU1D PU1D GND VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU1 4/4
XMD1 N1 VDD HS GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ VDD sense; L=4 lifts the trip (weak inversion at the trip)
XMD2 HS HS GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ degeneration diode: the second Vgs of the trip
XMD3 HN HS GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 m=4 mult=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ 1:4 mirror of MD2: 4 x PU2's current with VDD present, HN low
XPU2A HN GND PU2B VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU2 1/4: pull-up of HN, equal to PU1
XPU2B PU2B GND PU2C VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU2 2/4
XPU2C PU2C GND PU2D VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU2 3/4
XPU2D PU2D GND VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ PU2 4/4
* inverters on VSUP: no current at rest (HN, HLA, HLB sit at the rails)
XIAP HLA HN VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ HLA = not HN
XIAN HLA HN GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ HLA low: hold
XIBP HLB HLA VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ HLB high: hold
XIBN HLB HLA GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ HLB = not HLA
* ramp of HA (MHA's gate): low while held, then up
XMHAD HA HLB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ HA to GND while held: discharges its 1.5 pF in under 0.5 us
XMRA RAD VNT GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ ramp current, copy of the tail reference (W/L 1/8 against 40): 20 / 29 / 39 nA at slow / tt / fast, only while VDD is present
XMRAD RAD RAD VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ mirror diode of the ramp current
XMRAO HA RAD VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ 1:1 copy of it into HA; holds HA at VSUP once it is there
XCA HA GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF; with MHA's gate, 1.5 pF on HA
* ramp of HB (MHB's gate): high while held, then down after HA
XMHBU HB HLA VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ HB to VSUP while held
XMRB HB VNT GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ ramp current, the same copy as MRA: pulls HB down once MHBW lets go; none at rest (HB at GND)
XMHBW HB HA VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ holds HB at VSUP until HA is within a PMOS threshold of VSUP: B is let go after A
XCB HB GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.15 pF; with MHB's gate, 1.5 pF on HB
* the two holding devices
XMHA A HA VSUP VSUP sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 m=20 mult=20 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ holds A within 40 mV of VSUP against stage 2's full sink (500 uA at 10 uA of bias) at every corner; no current at rest
XMHB B HB GND GND sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 m=5 mult=5 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} $ holds B within 30 mV of GND against stage 2's full source (400 uA)
.ends pa_ota
