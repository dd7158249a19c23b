* bias: threshold-referenced (Vgs/R) self-biased current reference with start-up, on VDD.
* Core: M1's gate-source voltage plus its degeneration drop stands across RS, so the
* reference current is I = Vgs1(I) / (RS - RD). M2 (source follower, gate on M1's drain D)
* closes the local loop that holds node A; the PMOS mirror M3/M4 returns M2's (= RS's)
* current into M1. Eight degenerated copies of M1 (gate on A) sink I from IB1..IB8.
* Why Vgs/R and not constant-gm: the constant-gm current goes as 1/(mobility RS^2) and
* spread -40 % / +62 % (slow/fast, bench bias_start, first cut). Here the corners pull
* against each other: one 1.41 x 97 um segment is +9.8 % at slow and -11.2 % at fast, and
* M1's Vgs (40/2, 10 uA) is +11.4 % / -10.4 % (Vth high when cold and ss, low when hot
* and ff); Vgs/R moves +1.5 % / +1.0 % (bench bias_char). M1 runs at low overdrive, so
* Vgs1 stays near Vth; the M1 size came from a sweep (temporary deck, not kept) for the
* flattest current.
* Each consumer closes its pin with its own PMOS diode from VDD (the pin sits about
* 1.0-1.3 V below VDD).
* Matching: the 10 kohm source resistors (0.1 V) cut the Vth mismatch of M1 against each
* output; with 20 kohm the outputs matched better, but at slow, VDD 3.0 M2 and M4 ran
* out of headroom (IB -10 %), so 10 kohm and wide M2/M3/M4.
* Stability: the local loop D -> M2 -> A -> M1 -> D has its second pole at A (1/gm2
* against the nine M1-size gates); CD on D makes D the dominant pole. Without degeneration
* and with a 2 x 2 um CD (M2 then 8/2) the loop oscillated at every corner; 50 x 50 um settles a
* 100 mV, 10 ns VDD step within about 0.3 us without ringing (bench bias_vdd).
* Headroom at slow, VDD 3.0: A 1.11 V, PB 1.63 V, D 2.43 V (M4 keeps 0.57 V; read with a
* temporary check deck, not kept).
* Own current: two core branches (20 uA) and the start-up's pull-up (< 1 uA).
* Start-up: with no current D is near 0, so MS2 lets the weak MS1a/b pull ST high and
* MS3 pulls PB low, which turns on M3/M4 and charges D; once D is up (2.0-2.4 V)
* MS2 pulls ST low and MS3 turns off.
.subckt bias IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 VDD GND

* --- core
* M1: 40/2, wide for low overdrive so Vgs1 stays near Vth (the corner-cancelling term);
* L = 2 for output resistance (its drain D and the outputs' pins differ by about 0.8 V)
XM1 D A S0 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M2: 40/2 follower; wide so 1/gm2 (the pole at A) is low and Vgs2 small (body effect
* at A = 0.9-1.1 V adds to it): keeps D below VDD - 0.5 V at slow, VDD 3.0
XM2 PB D A GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M3 (diode) and M4: 40/4 PMOS mirror, 1:1; wide for a low Vsg (PB high enough for M2
* at slow, VDD 3.0) and area for matching, long for lambda (M4's Vsd follows VDD)
XM3 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 D PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* RS: res_high_po 1.41 wide, four 97 um segments and one 40 um in series (about 98 kohm):
* Vgs1 / (RS - RD) = 10 uA at tt; 1.41 wide for matching and low end-contact share
XRS1 A R1 GND sky130_fd_pr__res_high_po w=1.41 l=97
XRS2 R1 R2 GND sky130_fd_pr__res_high_po w=1.41 l=97
XRS3 R2 R3 GND sky130_fd_pr__res_high_po w=1.41 l=97
XRS4 R3 R4 GND sky130_fd_pr__res_high_po w=1.41 l=97
XRS5 R4 GND GND sky130_fd_pr__res_high_po w=1.41 l=40
* RD0: M1's source resistor, res_high_po 1.41 x 42 um (about 10 kohm, 0.1 V), equal to RD1..8
XRD0 S0 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
* CD: MIM 50 x 50 um (about 5 pF) on D, the dominant pole of the core loop
XCD D GND sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* --- outputs: eight copies of M1 (40/2) with their own 10 kohm source resistors (RDk,
* 1.41 x 42 um, as RD0), separate instances so each mismatches alone
XO1 IB1 A S1 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD1 S1 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
XO2 IB2 A S2 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD2 S2 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
XO3 IB3 A S3 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD3 S3 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
XO4 IB4 A S4 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD4 S4 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
XO5 IB5 A S5 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD5 S5 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
XO6 IB6 A S6 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD6 S6 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
XO7 IB7 A S7 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD7 S7 GND GND sky130_fd_pr__res_high_po w=1.41 l=42
XO8 IB8 A S8 GND sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRD8 S8 GND GND sky130_fd_pr__res_high_po w=1.41 l=42

* --- start-up
* pull-up: two 0.42/20 in series, gate at GND: well under 1 uA, the only extra current
XMS1A ST1 GND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1B ST GND ST1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense: 2/1 on D, sinks far more than the pull-up once D is near its 2.0-2.4 V operating value
XMS2 ST D GND GND sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick: 1/1 pulls PB low while ST is high; off (ST near 0) in operation
XMS3 PB ST GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
