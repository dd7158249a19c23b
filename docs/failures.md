# Rebrail design failures

Each design failure met on the way: what failed, its cause, its fix, and the run that
showed it. Runs are `signoff sim` runs on the schematic netlists of the configuration
named (block benches under `benches/blocks/`, full-channel benches under `benches/`).

## Power amplifier (pa_ota, pa_fb)

- MP sizing (R8): the kit at ss, -40 C gives 1.71 mA/mm for pfet_g5v0d10v5 L = 0.5 um at
  Vsg 1.3 V, Vsd 0.2 V (W = 20 um units: 1.71 mA/mm; W = 5 um units 1.98 mA/mm), so 125 mA
  needs 63 to 73 mm, not the 30 to 50 mm the review expected. Cause: the estimate took
  Vsg 1.4 V (gate at 0 V: 3.65 mA/mm, 34 mm); with the gate held at 0.1 V the overdrive is
  only about 0.15 V. Fix: MP = 3800 x 20 um = 76 mm (130 mA at ss); the compensation
  carries its gate capacitance (about 130 pF).
- Stage-2 class-AB latch (first cut, tt): quiescent 134 mA with both load diodes' limiters
  engaged. Cause: a typing slip made the A pull-down mirror 1:20 instead of 1:6.67, so the
  A sink exceeded its limiter at the balance point and both output devices ran full on.
  Fix: ratio restored; the rule kept in the design: each limiter sits at 1.3 x its node's
  quiescent current and above half the pair's maximum drive, so the A and B limits can't
  both be exceeded with one tail current (no latched both-on state).
- Stage-1 gain only 57 dB at ss, -40 C (86 dB expected from gm ro): the loop gain at 3 kHz
  in the quiescent state fell to 43 dB. Cause: impact-ionisation substrate current (isub,
  0.27 uA) of the 5 V PMOS cascode on V1 at Vsd 1.5 V, steep at -40 C, loads V1 (1.4 Mohm).
  Fix: VCP lowered (10 uA x 110 kohm below the replica) so the cascode's Vsd is about 0.6 V
  at ss; A1 back to 75 to 90 dB. Also: L = 2 um PMOS has |Vth| about 0.4 V above L = 0.5 um
  (kit), so L = 2 loads need the VDD-referenced VCP.
- Stage-2 pair switched off at ff, 85 C, low rail, 1.2 V / 125 mA state (PM 34 deg): the
  tail sink (W=10 L=2, moderate inversion, Vdsat 0.14 V) sat in triode at 0.08 V, so the
  A-side drive lost its transconductance. Fix: tail from its own weak-inversion reference
  (W=40 L=1 at 0.25 uA/um) and the VR2 lift at 15 kohm x 10 uA.
- Tried L = 0.5 um for the stage-2 PMOS mirrors (lower |Vth| for headroom at ss): at VSUP
  3.3 V their channel-length modulation pushed both limiters past their limits and the
  output latched at 1.3 A quiescent. Reverted to L = 1 um.
- High-rail quiescent current 2.3 to 5 x the low-rail value (tt 8 mA, ff 13 mA at VSUP = VDD,
  output 0.7 V; up to 88 mA with a tighter limiter). Cause: the MP mirror diode sat with
  tens of mV across it (series limiter near VSUP) while MP sees VSUP - 0.7 V; the 5 V PMOS's
  drain-induced barrier lowering in weak inversion (2.3 to 2.5 x from 0.8 to 2.7 V Vsd at any
  L, kit) and the limiters' triode amplification near their limits. Fix: MPB1 drains into a
  GND-referenced NMOS diode X (Vsd = VSUP - Vgs, tracks MP at 0.7 V) and its current returns to
  A through a limited copy (MXO/MXL/Z/MZO); two skewed stage-2 pairs (1:4) so each gate path
  swings to 5 x idle and the limiters sit at 2 x idle. Now 1.6 to 1.7 x (tt 2.2 -> 3.6 mA);
  the rest is the stage-2 PMOS mirrors' Vsd dependence (20 % per 2 V, kit).
- Unloaded loop (bridge common mode at idle) climbed back over 0 dB at 8 to 13 MHz with the
  Miller nulling resistor at 5 to 10 kohm; a first-crossing measure reported 98 to 122 deg and
  hid it. Cause: above the Rz zero the outer Miller path is resistive, so the unloaded loop
  (output stage gain in the hundreds) has a shelf near 0 dB that meets the gate-node poles.
  Fix: CZ 4.5 pF across Rz ends the shelf near 7 MHz; pm and pm_bridge now read the last
  downward crossing. An output Zobel (20 ohm + 200 pF) made it worse (tried, removed).
- Trade-off left open: the heavy-drive states (output device in triode within 0.2 V of the
  rail, 400 mA at ff) need the outer loop's crossover below the gate node's unity frequency
  (g x A3 / C, A3 = 0.15 to 0.25), the THD at 1 kHz needs more loop gain at idle. Cm1 6 / 7 /
  8 pF gave fast worst PM 40 / 43 / 46 deg (Rz 5 k, no CZ) and pa_thd tt 0.018 / 0.021 /
  0.025 %. Kept 8 pF.

## Processor blocks (preamp, divider, ladder, comparator)

- **Preamp stuck with both outputs high (first cut).** Failed: .op at tt found V1P = V1N = 3.24 V.
  Cause: the input CM follows the output CM (0.76 vocm through Rf/Rb), so with the outputs high
  the PMOS pair is off, and fixed NMOS loads hold the stage-1 nodes low: a stable state.
  Fix: fixed loads kept (for noise, below) but the CMFB trims them with PMOS injectors, and an
  anti-latch (a current comparator that sees the CMFB at the end of its range turns on NMOS
  followers into YA/YB). Two cheaper anti-latches failed: a PMOS from the tail with its gate on
  VCM has no working window at ss -40 C (off in operation needs Vg > 1.55 V, on in the latch
  needs Vg < 1.6 V); an NMOS follower gated by the CM sense node loaded YA in subthreshold at
  ff 85 C (loop gain 59 dB) when wide, and was too weak at ss when narrow. pre_start now
  kicks both outputs to VDD and checks recovery at every corner.
- **CM loop oscillated (0.46 V p-p CM at 1 kHz THD run).** Cause: the CMFB drove the gates of the
  big (low 1/f) load devices, a pole near 200 kHz inside a CM loop with a Miller integrator.
  Fix: big loads on a fixed bias (their gate noise is common mode), small fast PMOS injectors
  for the CMFB, Cc 6.4 -> 12.8 pF. CM loop now 1.5 MHz, no peaking.
- **1/f noise of the stage-1 NMOS loads dominated** (128 nV/rtHz at 1 kHz at V1P-V1N, loads 82 nV
  each). Cause: 5 V NMOS flicker; at a given current the output noise goes as 1/L. Fix: 160/32
  loads (two 160/16 in series, the kit's L max is 20 um), pair 3200 um2 a side. Op-amp noise
  now 11.3 nV/rtHz at 1 kHz (tt), corner 2.6 kHz: still above 10 nV and 1 kHz.
- **ngspice .op of the preamp fails silently** (gmin and source stepping fail, transient op
  gives a wrong state: pins at 2.0 V). Fix: nodesets near the intended state
  (benches/blocks/pre_nodeset.sp) and an op_check_mv figure (summing-node DC against
  0.758 vocm) in pre_ac.
- **Cascodes squeezed at ff** (loop gain 57 dB at fast). Cause: YA/YB sit one NMOS Vgs up; with
  the PMOS cascode's body on its source, its |Vth| equals that at ff. Fix: PMOS cascode body on
  VDD (body effect lifts the pair drain), MN2 at L 2, wider fixed loads (lower Vov).
- **MXA's gds limited the loop gain** (XPA moves 1.8x YA). Fix: L 8 and 6 uA; loop DC gain
  80.2 dB at tt, 75.9 at ff (still short there).
- **CMFB diodes starved MC1 at ss -40 C** (W/L 1/2: CM stuck at 2.2 V). Fix: W/L 1 (12/12).
- **PMOS unit mismatch moved the CM**: 10/1 units gave 21 mV sigma of CM error (pre_ac, tt,
  5 samples). Fix: 40/4 units: 4.0 mV sigma; still above the 3 mV share of the threshold.
- **THD read 0.02 % from FFT leakage**, not distortion: the 0.5 uF / 20 k input coupling (10 ms)
  still settles. Fix: least-squares fit of harmonics 1..10 plus a quadratic drift over whole
  cycles (pre_thd.py): 0.0006 %.
- **Comparator decision took 250 ns at 75 mV/us.** Cause: regeneration time C/((alpha-1) gm)
  with 10/4 loads. Fix: small 1.25/2 loads, PMOS cascodes (gate GND) keeping the pair's drain
  capacitance off the latch nodes, tail 14 uA: 50 ns. Trade-off: loads at L 3 give offset
  sigma 2.35 mV but 72 ns; at L 2 2.48 mV (10 samples) and 50 ns.
- **Comparator delay bench gave nonsense under mismatch** (-52..83 ns): the static trip came
  from one instance and the ramp from another (independent draws). Fix: one instance, slow and
  fast ramps in one transient (a DC sweep does not follow the latch either).
- **Hysteresis 36.6 mV at alpha 1.3** (pair in moderate inversion). Fix: pair W/L 80 a side (weak
  inversion), alpha 1.23: 21.8 / 20.5 / 22.2 mV at tt / slow / fast.

## Bias, switches and controller (bias, levelshift, mux3, mux2, controller)

- **Transmission gate on-resistance peaks mid-range at slow.** A plain TG (NMOS 100/0.5,
  PMOS 300/0.5, PMOS well at VDD) measured 28 ohm at the ends and 94 ohm near 1.7 V at
  ss, -40 C, VDD 3.0 (3.4x). Cause: at VDD 3.0 the NMOS (body at GND, large body effect)
  and the PMOS (well at VDD, 1.3 V of reverse body bias at 1.7 V) both run out of
  overdrive in the middle of the range. Fix: switched PMOS well (to IN while on, to VDD
  while off, through two small PMOS; the VDD-side one in its own VDD well so its p+ never
  forward-biases): 1.87x. Then sized 350/1050 (7-14 ohm) and a flat 26 ohm res_high_po
  in series, total 36-42 ohm at slow (17.7 % flat). The absolute variation (6.4 ohm at
  slow) is unchanged by the resistor. Run: mux_ron at slow.
- **Kit bins: W <= ~1 mm (L 0.5) and L <= 20 um for g5v0d10v5.** W=1050 and L=40 gave
  "could not find a valid modelname". Fix: m=3 x 350 um, four 0.42/20 in series.
- **DVDD-presence detector: too much current and too low a trip.** First cut (pull-up
  0.42/40 gate at GND, sense 0.42/4): 785 nA from VDD while DVDD present, trip 0.94 V
  (tt), under the 1 V of R6. Fix: pull-up four 0.42/20 in series with the gate on DVDD
  (fully on without DVDD, only VDD-DVDD of drive with it): 10-50 nA; sense two 0.42/20 in
  series: trips 1.19-1.34 V (down/up, all corners). Run: ls_dc.
- **Bias does not start without its start-up at tt and slow.** With the start-up's kick
  device held off, NB stayed at 0.15 V (tt) and 0.10 V (slow) after both ramps; only fast
  started from leakage. The start-up (weak pull-up, NB sense, PB kick) starts it at every
  corner within the ramp. Run: bias_start (and a temporary check deck, not kept).
- **Constant-gm current spreads with corner.** I = 2/(k'n S R^2)(1-1/sqrt K)^2: 10.1 uA
  at tt, 6.0 uA at slow (high R, cold), 16.3 uA at fast (low R, hot). Not fixed in the
  first cut; consumers see -40 % / +62 %. Run: bias_start.
- **Testbench exit status and last line.** $fatal in Icarus prints its own lines after
  the summary. Fix: $stop(0) under `vvp -N` exits with status 1 and prints nothing more.
- **Testbench case error, not a design error.** A 1 ns expansion after the attack expiry
  raised REQ_HI only for 1 ns (too short to be synchronised), so the "falls after decay"
  wait returned at once and the next case saw the expired timer. Fix: a 10 us expansion.

## Channel benches

- **The threshold bench stopped with "timestep too small" at the first mode change.**
  Cause: the amplifiers that close each pa_fb in the bench were ideal (gain 1e5, no
  pole), so the loop through the mux's break-before-make gap had no time constant.
  Fix: a bench amplifier of 100 dB and 10 MHz gain-bandwidth. Run: thresh, tt.
- **The noise bench crashed ngspice (exit -11) before any analysis.** Cause: a
  current injection named a node, xch.xproc.ref, that is a port of the processor and
  so exists only as xch.ref. Fix: the injection names xch.ref. Run: noise, tt.
- **The noise bench stopped on negative terms that were not the switches'.** Cause: the
  gate drivers and decoders of the muxes hold nodes at a rail with fully-on NMOS at
  zero drain-source voltage, the same kit fault as R7's switches; their terms are
  -1e-19 V^2 or less against a total near 4e-9 V^2. Fix: negative terms below 1e-6 of
  the total are listed and counted as zero (42 at tt, 0.001 uV together); NaN, or a
  larger negative term, still stops the run. Run: noise, tt.
