# Rebrail design failures

Each design failure met on the way: what failed, its cause, its fix, and the run that
showed it. Runs are `signoff sim` runs on the schematic netlists, of a block bench under
`benches/blocks/` (configuration `signoff/blocks.toml`) or of a full-channel bench
under `benches/` (configuration `signoff/rebrail.toml`), at the corner named. Attempts
that were tried and not kept are listed with the failure they belong to.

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
### Noise (second pass)
- Channel SNR 83.6 to 84.1 dB (limit 86): each pa_ota gave 43.7 uVrms at the differential
  output. Cause (new block bench pa_noise, tt): flicker noise of the 5 V NMOS folding sinks
  (W=90 L=2 at 45 uA: 28.8 uV each at OUT, 83 % of pa_ota's power); the kit's nfet_g5v0d10v5
  has noia 2.6e41 (pfet 3e40), and a current source's drain flicker noise goes as Id/L^2 at a
  given current whatever its W. Then the 200/1 input pair (9.0 uV each, gate noise 1/(W L))
  and the L = 2 PMOS loads (6.7 uV each). Fix: sinks W=135 L=8 (7.9 uV each), loads W=20
  (2 x 10) L=4 (3.6 uV), pair 280/1 (7.6 uV); pa_ota 16.3 uV at tt (pa_noise), 15.6 ss, 16.8 ff.
- First cut of that fix (sinks W=180 L=8, pair 400/1, 14.5 uV) lost 8 deg of phase margin at
  tt in state 4 (53 deg). Cause: the wider pair's gm raised the crossover 9 %, its gate
  capacitance (0.5 pF with Rf || (Rsrc + Ri) = 12 kohm: a pole near 26 MHz) and the larger
  folding-node and mirror capacitances added lag. Fix: CM1 scaled with gm (8 -> 8.9 pF),
  narrower sinks (W=135), pair 280/1: pm at ff 49.1 deg (was 48.7), ff with IB 16 uA 48.4
  (was 48.9; 44.4 with the 400 um pair). The L = 8 sinks need more Vds (Vdsat 0.24 V at tt):
  VCN lift 45 -> 55 kohm; 65 kohm left the NMOS cascodes 0.12 V from triode at ff with IB 16 uA.
- A lead capacitor across Rf (0.2 to 0.4 pF in pa_fb) gave +7 to +12 deg in pm, but made the
  unloaded loop (pm_bridge state 2 common mode) cross 0 dB again near 11 MHz (pm_cm -29 deg).
  Not kept.
- Found, not fixed: the unloaded loop (bridge common mode at idle; new bench pa_lg) has a gain
  margin of only 0.3 to 0.8 dB near 8 to 11 MHz in the old design and in the new one (pa_lg
  r1_gm_db tt 0.38 old, 0.49 new; ff with IB 16 uA 0.08 old, 0.50 new). pm_bridge reads only the
  phase at the last 0 dB crossing and misses it. Cause: the outer Miller loop (V1 -> stage 2 ->
  OUT -> CM1/RZ/CZ -> V1) with the unloaded output stage: the A path (DA -> MAO -> DN -> MSA,
  plus the MPB1 -> X -> Z -> MZO loop on A) lags the B path by about 180 deg at 9 MHz (node A
  -290 deg against V1, node B -108 deg), so the two halves cancel and the loop peaks. Tried: a
  V1-to-GND capacitor (2 pF: worse), an RC snubber on V1 (2 kohm + 4 pF: gain margin 2 dB but pm
  at ff 38 deg), CZ 3.5 / 7 pF (gain margin -0.6 / +2 dB, pm at ff 46.9 / 44.2 deg), Rz 3.8 / 5.8
  kohm (gain margin 1.2 / 0.1 dB at tt; pm at ff 47.2 / 50.3 deg, at ff with IB 16 uA 47.9 / 36.9).
  Every knob that adds phase margin in the heavy states (faster A path: MAO 1:2 into a 2 x DN,
  +2.5 deg; MSA/MDN at L = 0.75, +2.5 deg) lowered the gain margin below 0 dB at tt (-0.5, -0.3
  dB), and MSA at L = 0.5 (+5 deg) or 0.75 also raised the high-rail quiescent current (drain-
  induced barrier lowering with A at 2.5 V: 14 / 5.2 mA at tt instead of 4.05). Needs a stage-2
  rework (A path pole at DN near 5 MHz: 7 uA idle into MSA's 1500 um^2 gate).
- THD of one amplifier 0.026 % (budget 0.02 %) not improved. Cause: in the loaded idle state
  stage 2 + 3 have about 0 dB of gain (pm a23_dc_db -0.3 dB in state 2: diode-like gate loads and
  weak-inversion output devices into 4 to 8 ohm), so the outer Miller integrator carries all the
  loop gain (lg3k 49 dB in state 2) and its Miller factor (1 + A23) swings with the output current.
  Tried: two-pole compensation (CM1 as 26.7 + 13.4 pF in series, 100 kohm to GND at the middle):
  loop gain at 3 kHz +22 dB in the unloaded states but +2 dB in state 2, and THD 0.038 % (worse:
  the loop gain now swings more with A23). Not kept.
### Gain margin (third pass)
- Unloaded loop (bridge common mode at idle; pm_bridge state 2 cm, pa_lg) gain margin 0.6 to 0.8 dB at
  tt/slow/fast, and OUT at 1.2 V on the low rail (pm state 3) 5.5 dB at tt, 5.9 at slow. Neither showed
  in pm/pm_bridge, which read only the phase at the last 0 dB crossing. Bench fix: pm and pm_bridge now
  read -|T| at every crossing of the phase through -180 + 360 k deg (10 Hz to 1 GHz), echo each and
  print the worst (gm_db, gm_cm_db, gm_dm_db, with *_mhz); no crossing stops the run; --at ib=... works.
  Cause: the two mirror poles of stage 2, each a few uA into a very wide mirror output: DB (7 uA into
  MSB's 2400 um^2, near 4 MHz) and DN (7 uA into MSA's 1500 um^2, near 5 MHz). With the output stage
  unloaded (gain in the hundreds) the outer Miller loop V1 -> OUT -> CM1 -> V1 crosses unity near 10 MHz
  with only about 30 deg, so T peaks there. Fix: DB diode and MSB a fifth as wide (W=50 / 500, same 1:10,
  L = 1): in weak inversion the transconductance into B (65 uA / n UT) doesn't depend on W, the pole
  moves about 5 x up; MAO 1:2 into DN (14 uA) and MSA half as wide (1:6.25): same gain, DN pole about
  4 x up. Unloaded gain margin (pm_bridge state 2 cm) 6.8 to 7.4 dB at tt/slow/fast (6.7 at fast with
  11 uA bias), pm state 3 8.9 to 9.5 dB, pm state 4 at fast 49 -> 53.5 deg. Design 10 dB not reached.
- Tried first, not kept: RZ 2.5 kohm (unloaded gain margin 2.7 to 3.5 dB, pm at fast 44 deg), plain
  Miller without RZ/CZ (7.8 dB, pm at fast 36 deg), 1 pF from V1 to GND (worse), stage-2 tails 30 uA
  (worse, -2.4 dB) or 60 uA (+3.5 dB but state 3 4.6 dB and the quiescent current moves); DB/MSB at
  L = 0.5 or 0.75 (unloaded 7 to 9 dB at L = 0.5, but MSB's channel-length modulation at VSUP 3.3 V
  raised the high-rail quiescent current 3.6 -> 5.5 to 7.7 mA; L = 0.75 gave only 2.6 dB); ratio 1:5
  on B (THD 0.032 %: half the transconductance into B, H2 -86 dB); a standing 5 to 10 uA in DA/DB with
  smaller ratios (gain margin >= 10 dB but THD 0.04 %, pm at fast 33 to 42 deg, loop gain at 3 kHz 46 dB).
- Narrow DB diode cost drive: DB's Vsg at ss -40 C, 1.4 V leaves pair B's drain less room. With the
  160 uA B limiter MNB2: sink drive at 0.2 V fell to 39 mA at W=45 (pa_drive slow), 142 mA at W=60,
  and with OUT at 0.2 V sinking 125 mA (pm state 1, slow) stage 2 saturated: loop gain at 3 kHz 39 dB.
  W=45 with the 120 uA limiter still saturated there with 11 uA of bias (30 dB); W=60 left the unloaded
  gain margin at 5.9 dB (fast, 11 uA). Kept W=50: 48.6 dB and 6.7 dB in those two cases; sink drive at
  slow 162 mA (152 with 11 uA), was 185.
  Fix: MNB2 12 units (120 uA, 1.85 x idle): B rises with less DB current; MNB1 720 um (was 640) so the
  quiescent current stays 2.1 to 2.2 mA (MNB2's larger drop at idle). Lower limits (100 uA) raised the
  quiescent current (limiter's triode drop) 2.2 -> 2.6 mA at tt.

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
- **CM error of 4.6 / -0.9 / -5.6 mV (slow / tt / fast) and 5.1 mV sigma (pre_ac, 10 samples).**
  Cause: the CMFB (diode-loaded NMOS pair mirrored 1:1 into the injectors) had a CM loop gain of
  only about 0.14 uA/mV a side, so any 1 % error of the fixed loads' current against the pair and
  class-AB currents (corner, mismatch) left mV of CM error. Fix: a slow integrating path in
  parallel with the fast one: 1/40 copies of both diode currents meet on node ni (12.8 pF, half
  to VDD, half to GND) which drives slow injectors (3 uA of the 10); at DC the pair is balanced,
  so the error is the pair's own offset: 0.02 / 0.16 / -0.11 mV, sigma 0.86 mV (pre_ac, 10 samples).
- **The integrator's first cut peaked the VCM-to-CM response by 1.4 dB** (1/5 copies, 6.4 pF):
  a PI zero too close to the CM crossover. Fix: less slow-path gain (1/40 copies) and more
  capacitance: 0.11 / 0.14 / 0.10 dB (tt / slow / fast).
- **Small copies and the NMOS mirror of the slow path gave 1.8 mV of CM sigma** (0.6/16 NMOS
  at Vov 0.5 V: 2.7 % mirror error in one sample). Cause: this kit's mismatch is in voff and
  nfactor, felt in weak and moderate inversion; strong inversion matches well. Fix: long
  series-stacked copies in strong inversion (PMOS 4 x 1.2/12, NMOS 3 x 1/20).
- **A bigger CMFB pair (160/4) cut the offset but gave 8 % CM step overshoot** (pre_step slow;
  0.8 mV on a 10 mV VCM step). Cause: its capacitance costs phase in the fast CM loop (not the sense
  node: feedforward caps across the sense resistors did not help). Fix: 120/3: 3.2 % overshoot,
  0.86 mV sigma.
- **CI all to VDD kept the CM 24 mV off for 70 us after the VDD ramp** (pre_start tt): ni rose
  with VDD, the slow injectors were off and the copies' current slewed ni back. Fix: half of CI to GND.
- **Loop gain 75.9 dB at ff.** Causes: the NMOS cascode (L 1) and the fixed-load stack (W/L 5)
  both at the edge of saturation at ff 85 C (YA about 0.88 V): cascode gm/gds 21, load gm/gds 15.
  Fix: cascode 40/2, loads 320/32 (W/L 10): 79.3 dB at fast (still 0.7 dB short). Tried: cascode
  bias diode wider or narrower (both worse at ff), NMOS cascode 80/4 (no gain), PMOS cascode
  80/4 (+0.6 dB, 5 degrees of phase), MXA L 8 -> 16 (+0.2 dB, kept).
- **Doubling the pair (6400 um2 a side, for 1/f noise) peaked the DM loop by 4.3 dB**
  (pre_ac tt). Cause: the pair's gate capacitance at the summing node. Fix: Cf = 3.2 pF across
  each Rf (zero cancels the pole; closed-loop pole at 2.5 MHz): 0.001 dB; DM step overshoot
  3.5 % against 15.9 % before (pre_step tt).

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
- **Constant-gm spread fixed by a Vgs/R reference.** Cause of the -40 %/+62 %: the
  beta multiplier's current goes as 1/(mobility R^2); cold + high R starves it, hot + low R
  doubles it. Fix: threshold-referenced self-biased core, I = Vgs1/(RS - RD): a res_high_po
  segment moves +9.8 %/-11.2 % (slow/fast) and M1's Vgs (40/2, 10 uA) +11.4 %/-10.4 %, so
  Vgs/R moves only +1.5 %/+1.0 % (bench bias_char). Cell: 9.99 / 9.90 / 10.29 uA at
  tt/slow/fast (bench bias_start). Run: bias_char, bias_start.
- **Vgs/R core oscillated.** With M1 40/2 and a 2 x 2 um cap on M1's drain D,
  every corner oscillated (IB1 ripple 40-200 uA p-p); bigger M1 (80/4) oscillated even
  with 30 x 30. Cause: the second pole at A (1/gm of the follower M2 against nine M1-size
  gates) near the local loop's crossover. Fix: 50 x 50 um MIM on D (dominant pole), M2
  40/2; a 100 mV, 10 ns VDD step now settles to 0.1 % in 0.3 us, monotonic after the
  edge. Run: temporary sweep deck (not kept), then bias_vdd.
- **Coarse time step faked ringing.** With a 0.2 us max step the VDD-step
  response seemed to ring for 1.5 us; with 20 ns it did not. Fix: bias_vdd uses 20 ns.
- **Output matching vs headroom.** Undegenerated outputs at low overdrive: 1.4-6.5 %
  spread of the eight IBk (5 mismatch samples). 20 kohm source resistors gave 0.7-1.6 %,
  but at slow, VDD 3.0 M2 went into triode and M4 nearly so (IB -10 % against tt,
  20 %/V supply sensitivity). Fix: 10 kohm (0.1 V) and M2 40/2, M3/M4 40/4 (lower
  Vgs/Vsg): spread 1.1-2.5 %, 3-3.7 %/V. Run: bias_start --samples 5, bias_vdd (slow).

## Channel benches

- **The threshold bench stopped with "timestep too small" at the first mode change.**
  Cause: the amplifiers that close each pa_fb in the bench were ideal (gain 1e5, no
  pole), so the loop through the mux's break-before-make gap had no time constant.
  Fix: a bench amplifier of 100 dB and 10 MHz gain-bandwidth. Run: thresh, tt.
- **Threshold runs at slow gave no figure (10 of 90) and thd10 read 0.07 % at slow.**
  Cause: the benches started from ngspice's operating point, which at slow failed
  (gmin and source stepping) and fell back to a transient operating point that left
  the preamp or a comparator in a wrong state. Fix: every transient bench starts with
  `uic` from a power-up (VDD and VCM in 10 us, DVDD, then RST_N), the coupling
  capacitors charged to the pins' DC. Run: thresh and thd10 at slow.
- **thd_10mw read 0.070 % at slow after the power-up fix.** Cause: the constant-gm bias
  gave 6 uA at slow, starving the power amplifiers (quiescent 1.4 mA, more crossover
  distortion: h3 and h5 dominated V(OUTP)-V(OUTN) and the summing nodes). Fix: the bias
  became a threshold-referenced reference (10 uA at every corner, within 3 %);
  thd_10mw at slow 0.025 %. Run: thd10, slow.
- **The output levels sat 14 to 19 mV low at slow** (0.686 V linear, 0.181 V expanded).
  Cause: the preamp's CM error (+4.6 mV at slow), which every output multiplies by 3
  (linear) or 4 (expanded). Fix: an integrating CMFB path in the preamp; levels
  0.6998 V and 0.1989 V at slow. Run: modes, slow.
- **The noise bench crashed ngspice (exit -11) before any analysis.** Cause: a
  current injection named a node, xch.xproc.ref, that is a port of the processor and
  so exists only as xch.ref. Fix: the injection names xch.ref. Run: noise, tt.
- **The noise bench stopped on negative terms that were not the switches'.** Cause: the
  gate drivers and decoders of the muxes hold nodes at a rail with fully-on NMOS at
  zero drain-source voltage, the same kit fault as R7's switches; their terms are
  -1e-19 V^2 or less against a total near 1e-9 V^2. Fix: negative terms below 1e-6 of
  the total are listed and counted as zero (42 at tt, 0.001 uV together); NaN, or a
  larger negative term, still stops the run. Run: noise, tt.
- **SNR 83.6 to 84.1 dB against 86 dB.** Cause: 1/f noise of the power amplifiers'
  NMOS folding sinks (83 % of pa_ota's noise power). Fix: longer sinks and loads, a
  larger input pair (see the power amplifier's notes); 90.1 to 91.2 dB. Run: noise.
- **The noise bench's operating point at slow was not the linear state.** Cause: under
  signoff's ngspice settings (HSPICE compatibility mode) Newton, gmin and source
  stepping all fail on the whole channel at slow, even from a nodeset of every node at
  the right solution; the transient fallback then starts the 0.5 uF coupling
  capacitors from an arbitrary charge and ends with the pins at -0.9 to 2.5 V. The
  same deck converges outside that mode, and with the first-cut bias, preamp and power
  amplifier all together. Tried: a 200 us and 1 ms transient fallback, nodesets of every
  node, rshunt, itl1, gmin, gear, the capacitors' initial condition. Fix: the noise
  bench holds the pins at AC ground by the balanced source at their DC, without the
  coupling capacitors, and lets the transient fallback run 200 us; the figure is then
  an upper bound on the noise (zero source impedance at the pins). The bench stops if
  the outputs are not at their linear levels. Run: noise, tt, slow and fast.
- **The R1 gain-ratio rows failed at every corner (1.991 to 1.997 against 2.000 +/- 0.1 %).**
  Cause: a measurement fault, not the circuit's: the ratio was fitted on the 80 mW tone,
  whose expanded stretches span only u = 0.25 to 0.28 V, so a millivolt of distortion or
  the amplifiers' lag moved the fitted slope by tenths of a percent. The processor alone
  with ideal amplifiers gave 1.9998 (proc_dc, tt). Fix: the bench `modes` holds each mode
  in turn with a small tone and fits each output over a whole cycle: 2.0001 / 2.0009 /
  2.0003 at tt / slow / fast. thd80 still prints its fitted ratio, judged by no row.
  Run: modes, every corner.

## Review of the first cut (corners and mismatch on the constant-gm bias)

- **Constant-gm bias spread -40 / +62 % (first cut, strong inversion).** Failed: a beta
  multiplier in strong inversion gives I = 2 / (k'n (W/L) RS^2) (1 - 1/sqrt(K))^2, which goes
  as 1/(mobility RS^2): 6.0 / 10.1 / 16.3 uA at slow / tt / fast, and the amplifiers starved at
  slow (thd_10mw 0.060 to 0.070 %). Cause: mobility rises and res_high_po rises when cold, both
  lowering the current. Fix: the same beta multiplier with M1 and M2 in weak inversion (W/L 200 at
  10 uA, K = 8): I = n UT ln(8) / RS goes as T / RS, 7.26 / 10.29 / 13.87 uA (bias_start; an
  exploration deck, not kept, gave 0.70 / 1.35 of tt for W/L 100 to 400 alike). Outputs at L = 2
  (an output at 2 V drain carries 2 % more than the 0.7 V diode; 7 % at L = 1).
- **Expanded-to-linear gain ratio 2.0033 at slow on the constant-gm bias** (modes, slow; own row
  2.000 +/- 0.1 %). Cause: the PMOS cascodes' gate VCP sits IB x 110 kohm below a replica; at
  slow's 7.3 uA the drop was 0.8 V instead of 1.1 V, the cascodes' Vsd rose and their
  impact-ionisation current at -40 C loaded V1 (stage-1 gain 70 to 77 dB at slow instead of 72 to
  84). Found by trying the bias outputs 1.4 x larger for the amplifiers (2.0008), for stage 1
  only (2.0011, but that starved the folding cascodes) and for stage 2 only (2.0015); tail and
  folding sinks 1.33 x together did nothing (2.0034). Fix: VCP chain 150 kohm (30 units), sized
  at slow's current: 2.0012 at slow; thd_10mw at slow 0.044 -> 0.035 %.
- **pm and pm_bridge with one bias cell shared by the double-injection copies read nonsense**
  (phase crossing near 126 MHz, pm -224 deg at fast). Cause: the copies were coupled through the
  shared cell's outputs; above a few MHz that coupling is larger than the loop gain. Fix: one bias
  cell for each copy.
- **Outputs jump at each mode change (F4), found not fixed.** Failed: both outputs dip by 0.15 to
  0.24 V for about 200 ns at each mode change of the 80 mW tone (thd80x, a deck saving the inner
  nodes, not kept: tt / slow / fast 165-235 / 156-208 / 152-201 mV), and the comparators toggle 2
  to 3 extra times within 130 ns of a crossing. Causes, from the inner nodes: (1) the big
  transmission gates (NMOS 350 um, PMOS 1050 um, gates swinging 3.3 V, switched well) dump about
  0.5 pC into their input nodes, which have 5 kohm and under 1 pF: kicks of 0.3 to 1.3 V for a few
  ns (mk, a mux3 deck: 1.3 V; 0.84 V with the well tied to VDD; 0.5 V with the NMOS as wide as the
  PMOS); the kick on V1NS/V1PS reaches V1N/V1P (the comparators' inputs) through 5 kohm and
  re-triggers them, and vocm jumps to 2.3 V; (2) at the switching instant each new mux input
  stands at its unloaded voltage, so both summing nodes jump about 0.13 V above REF's new value
  (the source resistance that sets g = 4 is bypassed by the nodes' capacitance), and both
  amplifiers answer with the common-mode dip until the loop restores the load currents. Tried:
  10 pF on each of the five mux inputs (the extra toggles are gone at every corner, the dip stays:
  185-193 / 149-171 / 188-221 mV); 50 pF on REF (worse, 342 mV: REF then settles through the
  ladder's 30 kohm); weak well switches (0.42/4, 0.42/20: no change). Left open: the row
  mode_departure is pending with these figures.
- **Mismatch rows (F3).** The click bench (power-up, idle, power-down; 6 mismatch samples at tt,
  a first look) gave offsets of -3.5 to 7.1 mV (sigma 4.1 mV), idle power 9.1 to 10.9 mW, and
  differential steps of 23 to 395 mV through power-up and power-down: with mismatch the two
  halves start and stop at different moments; the channel has no mute. Left open (row click).

## The model, the controller's flow and the datasheet

- **The model's stepping-tone run stopped with "timestep too small" 2.2 s into the record.**
  Cause: the step failed on the rail source's delay node as first written; the failing form
  was replaced, not analysed further. Fix: the delay and the edge rewritten as slew-limited
  followers, dy/dt = x / (tau sqrt(x^2 + w_f^2)); the release of the decay hold was then
  sharpened so that the 5 us delay holds on the falling edge too (docs/model.md, "Rail
  source"). Run: the bench model at tt.
- **A closed-form record as an ngspice PWL source took 10.5 minutes.** Cause: a PWL of 400,000
  points is searched at every step. Fix: an XSPICE filesource with amplstep, about 2 s. Run:
  closedform at tt.
- **The flow's layout broke the kit's Magic rules (24 licon.8a errors) while the router's DRC
  was clean.** Cause: the flow platform's own GDS of four cells (a2111oi_0, buf_16,
  clkdlybuf4s15_1, clkdlybuf4s18_1) breaks licon.8a; the kit's GDS of the same cells is clean,
  and the router does not look inside cells; the flow had used clkdlybuf4s15_1 as its port
  buffers. Fix: the four cells in DONT_USE_CELLS (flow/config.mk); 0 errors. Run: the bench
  flow.
- **The shared wrdata reader (benches/wrdata.py) failed on a file of one data row** (found in
  the curve work, which also found that ngspice's `ac lin 2 217 1000` writes one point only).
  Cause: numpy read one row as a 1-D array. Fix: ndmin=2 in the reader, which psrr.py and
  docs/curves.py now share instead of copies of their own; the supply-rejection deck asks
  `ac lin 3`. Run: psrr.py over the psrr run folder at tt again after the change (same
  figures), and docs/curves.py (the same PNGs, byte for byte).
- **The onset rows ran at tt only for a CPU cost that was no longer true.** Cause: the reason
  (about 10 minutes a run) was measured on an earlier deck; the shortened benches take 1.7 and
  0.9 CPU-minutes at tt. Fix: the rows run at every corner again. Run: onset and onset1k at
  slow and fast, and the sign-off run.
- **`make demo`, one of the README's two set-up commands, stopped with exit 2.** Cause: it ran
  `signoff sim signoff/rebrail.toml thd10 thd80`, which exits 1 when a row is missed, and
  thd80 carries the own row mode_departure, pending. Fix: the demo runs the same tone deck as
  the bench thd_pwr of signoff/curves.toml (no rows) at 10 and 80 mW; a failed simulation or
  post script still stops it. Run: `make demo` (exit 0, THD 0.021 % and 0.0082 %).

## Review of the built specification (the power amplifier's DC revision)

Runs: `signoff sim` on pa_ota's schematic at the corner named, of the benches of
`signoff/rebrail.toml` and `signoff/blocks.toml`, and of one-amplifier operating-point decks fed
by the bias cell (temporary decks, not kept: pa_dc's circuit with the bias cell in place of the
ideal sinks).

### VDD absent (B1)
- What failed: with VDD gone and the low rail held, A fell to VSUP - 1.36 V and B rose to
  1.09 V; the whole channel drew 259 mA from VSUP at 5 s (bench vdd_absent at tt on the cell
  before the hold). Cause: every current of stages 2 and 3 comes from mirrors on VDD. Fix: a
  hold powered from VSUP (cells/pa_ota.spice, section "VDD-absent hold"): 7 / 10 / 62 nA at
  slow / tt / fast.
- The detector's first idea fed an inverter from the degenerated MD1 directly: its low level
  (MD2's Vgs, 0.6 to 1.0 V) is no logic low on a 1.4 V VSUP. Fix: the 1:4 mirror MD3 with its
  own pull-up.
- With MD1 at L = 1 the trip at fast with VSUP 1.4 V was 1.085 V, near the 1.0 V bound. Fix:
  MD1 L = 4 (1.215 V); MD2 at L = 4 too would have put slow with VSUP 3.6 V at 2.31 V.
- Pull-ups of two devices in series drew 1.9 to 2.2 uA per amplifier at VSUP 3.6 V. Fix: four
  in series (about 1 uA on the high rail, 22 to 51 nA on the low rail).
- Bench vdd_absent: VDD's return first took 200 us (a typing slip, 5.00052 for 5.00034 s),
  found by counting time points per stretch; the 10 ms average held one time point (10 ms
  maximum step, no breakpoint there): breakpoints added; the default solver took 162 s at tt,
  KLU 109 s with the same figures.
- Bench pa_hold: its low-rail case silently ran at the high rail (604 nA reported instead of
  36 nA): the loop labels were read as vector names in `if`, and vectors made with `let` are
  lost when `op` opens a new plot. Fix: numeric loop codes, results kept in shell variables.

### PMOS cascode bias (B5)
- What failed: VCP near 0.25 V at every corner; PMOS cascode A in triode at tt and fast
  (margin -194 and -577 mV, bench pa_sat), the load mirror at unequal Vsd (1.37 against 1.44 V
  at tt, 1.39 against 1.75 V at fast). Cause: VCP = VDD - Vsg - IB x 150 kohm; IB x R grows
  with temperature and the sink ran out of headroom. Fix: a replica of the load in triode
  under a diode-connected replica cascode (XMLR, XMCR): VCP 1.14 / 1.33 / 1.48 V, cascode
  margins at least 230 mV, the loads' Vsd equal within 9 mV.
- With the new bias and the cascodes' body at VDD, cascode B had 1.5 V at slow; the kit's
  impact-ionisation current there (0.22 uA, strong at ss -40 C) left V1 into the well and
  stage 1's gain at slow fell to 58 dB (73 dB before). Fix: the PMOS cascodes and their replica
  in wells of their own, body at source: the current returns through the load, 92 dB.
- The pa_sat bench's first convergence check (tail 5.5 to 6.5 x IB1) refused a true operating
  point at slow, where the tail runs at 5.36 x IB1 (Vsd about 0.4 V). Fix: 4.5 to 7.
- Exploration decks run outside signoff without the kit's compatibility mode (`ngbehavior=hsa`)
  gave wrong device behaviour (impact ionisation at fast, stage-1 gain 69 dB against 84). Fix: a
  `.spiceinit` with it, checked against the pm bench's figure, before any sizing.

### Quiescent current (B2)
- What failed: idle power 14.68 mW at fast against 12 mW (6.19 / 9.90 mW at slow / tt); each
  amplifier's quiescent current 1.42 / 2.29 / 3.42 mA at slow / tt / fast, 3.9 mA on the high
  rail at tt. Cause: it followed the constant-gm bias (fast-to-tt 1.35) through the stage-2
  tails and a chain from tail to output current that spread another -6 / +5 %, and in that
  chain the A side's copy limiter set the idle (MXO in triode at 32 to 49 mV, the copy 0.44 of
  MPB1's current). Fix: a loop holds the smaller output current against a threshold-referenced
  current (cells/pa_ota.spice, last section). Attempts on the way:
- Tried, not kept: the stage-2 tails, VR2 and VBN from the threshold-referenced current alone
  (8.82 / 8.57 / 8.60 uA at slow / tt / fast): 2.45 / 2.95 / 3.42 mA, the chain's own spread
  remained.
- Tried, not kept: the same less a PTAT part (fast-to-tt 0.86): 2.14 / 2.17 / 2.10 mA, but the
  stage-2 tails fell to 26 uA at fast (55 before) and pm's state 4 at fast fell to 36.3 deg
  (its -180 degree crossing 4.0 MHz, was 6.6): the tails set the heavy states' gate-node poles.
- Tried, not kept: VBN from the flat reference with the tails left on the bias cell turned the
  corners round (3.24 / 2.23 / 1.85 mA): the idle rested on the limiters.
- Tried, not kept: path devices 1/7 (idle one eighth of the tail) with flat 60 uA tails and
  limiters: 1.62 / 1.70 / 1.81 mA, idle met, but the bridge's unloaded common-mode loop at fast
  fell to 4.88 dB of gain margin (floor 6 dB), and narrowing DB to lift its pole saturated
  stage 2 at slow with OUT at 0.2 V sinking 125 mA (loop gain at 3 kHz 37.8 dB at 36 um).
- The loop's first cut coupled into the heavy-drive states: with the integrator at 1.8 pF and
  5 kohm of degeneration its crossover was near 10 MHz (an estimate from the pair's gm), and
  pm's state 5 at fast (MN sinking on the high rail, MP the smaller current) fell to 33.4 deg.
  Fix: CE about 10 pF and 100 kohm of degeneration (state 5 back to 53.8 deg); doubling CE
  again changed no margin.
- Its second cut pinned QE at 0.13 V at fast (the pair's tail was the constant-gm current,
  13.9 uA there, while the loop needed 1.8 uA), so the MP sense copy on QE fell into triode and
  the quiescent current rose to 2.88 mA. Fix: the pair's tail from the flat reference and the
  IC mirror at 0.7, so QE balances mid-range (1.70 / 0.93 / 0.54 V).
- A node name of the loop (NCD) was already a node of the VCN chain, and the first run shorted
  them (quiescent current 7.5 mA at tt). Fix: the loop's nodes all start with Q.
- At the held 2.16 mA at fast (3.42 mA before) the bridge's unloaded common-mode loop had
  5.7 dB of gain margin (6.0 dB once the cascode bias of B5 was joined): the gate-node poles
  sit lower at the lower current. Fix: CZ from 4.5 to 7 pF, 6.5 dB, phase margin worst 48.2 deg
  at fast (8 pF: 6.8 dB and 47.2 deg; 6 pF: 6.0 dB and 49.2 deg).

## Review of the DC revision (faults, measurement tests, derate, start-up)

### Planted faults (D1)
- The controller's test could not be the catch of a fault: the bench ctl ran `make -s
  test-rtl`, which exits 1 on any failed check, so a broken controller left the row
  controller_test without a figure ("not measured") instead of failing it on its count, and
  the sign-off does not count a bench that stops as a catch. Fix: the bench runs `make -s
  ctl-count`, which prints the test's counts and exits 0 when the test reached its last line
  (1 only when it did not finish or vvp crashed); with the swapped attack and decay pins the
  row reads 10 failed checks of 95 (`signoff sim signoff/rebrail.toml ctl` on a patched copy).
- The model's fault: the first slip tried, IREF's mirror (XMQR) drawn at 42 um for 4.2 um,
  moved the model's figures but failed no row: the loop's own range (the IC pair's tail, the
  flat 8.6 uA) caps the quiescent current near 1.9 times its target (idle 15.7 mW at tt,
  efficiency_steps 34.66 %, model_agreement 1.979 points; `signoff sim ... model --corner tt`
  on a patched copy). A slip in the stage-2 tail reference (XMNT at W=4 or W=10 for W=40)
  passes the limiters and draws over 1 A from the high rail, so the model bench stops on the
  transistor 80 mW run's broken rail condition (VSUP 0.33 / 0.23 V below VDD) and gives no
  figure. Kept: the loop's reference diode (XMPQ) at W=1 for W=10, which raises IREF and the
  IC pair's tail together: idle 22.3 mW at tt, efficiency_steps 31.60 % (at least 33),
  model_agreement 1.59 points (the same runs).
- Where each fault is aimed, and what each was measured to do on a patched copy before it was
  listed: the nulling resistor left out, phase_margin 21.0 / 34.0 / 12.7 deg at tt / slow /
  fast (bench pm); one unit of the preamp's pair on side B, lvs fails on the pair's widths
  (3150 against 3200 um on side A, 3250 on side B).

- The nulling resistor's fault, caught on the patched copy before the start-up hold was joined,
  was not caught in the first clean-clone run after it (2026-12-23): with RZ left out NZ1 has no
  DC path, and pm's state 4 at every corner ended "no loop crossover found", so phase_margin got
  no figure and the faults check counted no catch. Kept as a listed miss (signoff/pending).
  Added beside it: the outer Miller capacitor wired to V1 instead of NZ1 (the same lost zero,
  every node with a DC path): phase_margin 35.2 deg at fast, 2 of 15 states under 45 (pm on a
  patched copy of the final cell).

### The flow's derate (D3)
- flow/report.tcl timed the routed controller with no derate. Fix: the slacks are figured
  without it first and then with late paths x 1.05 and early paths x 0.95 on cell and net
  delays (`set_timing_derate`); the derated ones are judged. `make flow-report` (2026-12-23):
  setup 1.398 -> 1.230 ns at slow, hold 0.178 -> 0.167 ns at fast.

### The measurement scripts' tests (D2)

Found by tests/measure (`make test-measure`: each script on synthetic inputs with known
answers, run as signoff runs it). No deck changed; every tone deck's step divides its period
(0.5 us at 1 kHz, period/1000 in thd_freq), so no row's figure moves with these fixes
(thd10 at tt after them: thd_pct 0.02424, `signoff sim signoff/rebrail.toml thd10 --corner tt`,
commit fd1c67b).

- thd.py and pa_thd.py let a time step that does not divide the period through: the check
  allowed 0.1 % of the period (two 0.5 us steps at 1 kHz), so a 0.3 us grid passed and a pure
  1 kHz tone read 0.018 % THD (thd_10mw's limit is 0.05 %). Cause: the tolerance was scaled by
  the steps in a period. Fix: the analysed points must span whole cycles to 1 % of a step
  (a pure tone then reads under 0.001 %), and their grid must be uniform (a record written
  without `linearize` stops the run).
- onset.py passed a record with no tone at the pins: with INP = INN over the last 40 % of the
  expansions the fitted gain was 0/0, every error NaN, and recovery_us read 0. Fix: a gain
  that is not finite stops the run.
- noise.py integrated a transfer file over whatever band it held: one cut short of 20 kHz read
  the switches' noise low. Fix: each file must span 20 Hz to 20 kHz.
- pa_noise.py and pre_noise.py skipped lines that did not parse (a garbled term left out of the
  totals); pa_noise.py printed 0 uV for a part with no term, pre_noise.py 0 nV for a spot file
  with no device term, an infinite corner when flicker was the whole total, and `noise_error
  = 1` as a figure on a failure. pa_lg.py printed a 200 dB gain margin when the phase never
  passed -180 deg. Fix: each of these stops the run with a message.
- Figures printed before a stop: thd.py (the rail's figures before a later check), psrr.py
  (the operating point before a missing file), thd_point.py (the point's parameter before
  thd.py stopped), pa_lg.py, pa_step.py and pre_thd.py (the first run's before the next file),
  pa_noise.py (the totals before the spectrum), model_cmd.py (the figures before a non-finite
  one) and closedform_cmd.py (the record's). Fix: each prints its figures once every check has
  passed.
- A missing or garbled input ended in a traceback: an unparsed value in any wrdata file, a
  missing file in each block script, a null route DRC count in flow_cmd.py, a malformed
  switches.txt, transfer file or SIGNOFF_TEMP in noise.py, "1.2.3" in model_cmd.py's SPICE
  number reader (which also read the suffixes t, a and mil as 1). Fix: each stops with one
  line.

### Supply surge at start-up (D4)
Runs: `signoff sim signoff/rebrail.toml BENCH --corner tt,slow,fast` (and `signoff/blocks.toml`
for pa_hold) on the commit named; "one-amplifier deck": one poweramp with the bias cell, 8 ohm to
a 0.7 V source, VSUP held at 1.4 V, VDD 0 for 200 us and then up in 10 us (a temporary deck, not
kept), and a 20 us version of it that counts time points.

- What failed: at every start-up with VSUP held, MP and MN conducted together. The largest
  I(VSUP) of the whole channel through VDD's return in vdd_absent was 648 mA at tt, and through
  VDD's rise in powerup 653 / 296 / 741 mA at tt / slow / fast (commit 9a6582c, which adds these
  two measures to the cell before the fix); the review's probe read 192 / 196 / 187 mA for one
  amplifier. Cause: the hold let go at VDD's trip alone, and stage 2 got its bias a few us later
  (VDD near 1.9 V at tt) with V1 at a rail. In the channel the amplifiers then drove both
  outputs to VSUP with A near 0.05 V (the processor's outputs were still starting, V3 near
  0.05 V); when the processor's outputs rose about 12 us after stage 2's bias (23 us into
  powerup at tt), the loop turned round: MSB lifted B (up to 400 uA into MN's gate) within a
  fraction of a us, while A could rise only at MZO's 200 uA into MP's 130 pF, and both output
  devices were on for about 0.35 us.
- Fix (cells/pa_ota.spice, section "VDD-absent hold (VSUP)"): the holds are let go on ramps
  that only copies of stage 2's tail reference can move (20 / 29 / 39 nA into 1.5 pF at slow /
  tt / fast), A first and B when HA is within a PMOS threshold of VSUP; the logic still lets go
  at VDD's trip, but nothing moves until stage 2 has its own current. MHA and MHB are wide
  enough (20 x 20/0.5 and 5 x 20/0.5, were 10/0.5 each) to hold A and B against stage 2's full
  drive. B is let go 41 to 72 us after stage 2's bias on the low rail, after the processor's
  start. Figures of the final cell in the last item.
- First cut, not kept: the holds as they were (MHA and MHB 10/0.5). With stage 2 biased and V1
  at a rail, A fell to 0.6 V while HA was still near 0.05 V: MHA was a damper, not a hold, and
  MP turned on at the start of the ramp. Fix: the wide holds above (A within 37 mV of VSUP and
  B within 28 mV of GND while held, one-amplifier deck, every corner).
- B's ramp first waited for A through a switch in series with its current copy (gate HA), and
  a keeper of HA was two PMOS in series: the switch's inner node, near 0 V at a `uic` start,
  made ngspice take 5844 time points over the first 20 us of the one-amplifier deck (415
  before), and the keeper's inner node stopped the transient (timestep too small at 90 ns).
  Fix: HB is held up by a PMOS from VSUP whose gate is HA (MHBW), the copy sinks straight from
  HB: 407 points.
- HA's mirror was then cut once B was let go (a switch with its gate on HB) and a weak keeper
  (gate HB) held HA at VSUP, for no current at rest. pm and pm_bridge at slow failed (state 4,
  high rail: "no loop crossover found", commit b0c735a): the operating point's gmin and source
  stepping failed and ngspice's fallback transient left HA at 0.54 V, that is both holds on.
  Fix: the mirror keeps its 20 / 29 / 39 nA with VDD present and drives HA to VSUP (no switch,
  no keeper); pm's state 4 at slow then converges without the fallback. The hold's own
  current with VDD present grows by that much (bench pa_hold now counts it).
- The hold's logic also waited for stage 2's current (MDG, a copy of the tail reference in
  series with the detector's pull-down; trip 1.86 / 1.52 / 1.23 V at VSUP 1.4 V): pm_bridge at
  slow fell back to a transient operating point in 13 of its operating points and pa_hold at
  slow in 18 (commit 6cd7f6c; pa_hold then read HA 213 mV short of VSUP, released). The logic
  then hangs on the bias cell's own start (its zero-current state), which is the likely reason
  the stepping failed; not probed further. Fix: MDG removed (the ramps already wait for stage 2's current); no fallback in pm,
  pm_bridge or pa_hold at slow.
- Figures of the final cell (commit 80da481, `signoff sim` at tt / slow / fast): row vsup_surge
  7.34 / 4.94 / 8.32 mA (limit 20 mA); largest I(VSUP) through VDD's rise in powerup 7.33 /
  4.93 / 8.33 mA; vdd_absent_current 0.022 / 0.017 / 0.061 uA; V(OUTP)-V(OUTN) through VDD's
  return 0.024 / 0.003 / 0.098 mV (24.5 mV at tt before) and powerup_out_diff 0.0036 / 0.0033 /
  0.0044 mV (1.29 / 1.65 / 0.17 mV in the revision run). Unchanged against the revision run:
  phase margin 58.9 / 73.4 / 48.2 deg and gain margin 9.8 / 12.7 / 8.4 dB, the bridge's loops
  63.4 / 78.7 / 51.8 and 60.7 / 75.1 / 49.9 deg, 8.8 / 11.5 / 6.43 and 13.2 / 14.9 / 11.4 dB
  (6.45 dB at fast on the cell before the fix, the same bench; likely the holds' added
  capacitance on A and B), idle power 9.71 / 8.72 / 11.19 mW, thd_10mw 0.0242 % at tt, cascode margin 460 /
  655 / 230 mV; pa_hold's trips 1.84 / 1.51 / 1.21 V (VSUP 1.4 V) and 2.22 / 1.92 / 1.65 V
  (VSUP 3.6 V), as before, and the hold's own current 42 / 65 / 90 nA on the low rail (22 / 36 /
  51 nA before: the ramp mirror) and 679 / 805 / 972 nA on the high rail.
