# Rebrail review table

The project's own review of the design against the design review of the plan
("Rebrail design review of the plan", findings R1 to R9) and against the second review
of the plan (cases 1 and 2). Each finding names the bench or run that tests it and its
result. A finding whose run misses stays listed as a miss.

Runs named here (the revision's own runs are listed with its table, "Review of the built
specification"):
- **CI run**: `signoff run signoff/rebrail.toml` of the first cut's commit (2026-12-22,
  schematic netlists, tt, slow and fast): the first table below, written before the review
  of the first cut; its figures are that cut's.
- **Sign-off run**: `make test` of the commit that carries the table "Review of the first
  cut" (2026-12-22, 8 cores: 510 s, 60 CPU-minutes): `signoff run signoff/processor.toml`
  and `signoff run signoff/rebrail.toml`, every channel bench with the processor drawn and
  extracted (capacitance only), at tt, slow and fast; figures in
  `build/signoff/rebrail/spec/values.csv` and the run folders under
  `build/signoff/rebrail/spec/`.
- **R3 run**: `signoff sim signoff/rebrail.toml thd80 --corner tt --samples 5`.
- Block runs: `signoff sim` of a block bench under `benches/blocks/` at the corner named,
  on the cell as committed here.

| finding | bench or run | result | status |
|---|---|---|---|
| R1: every mux input has the same signal source resistance; VREF_LIN and VREF_EXP from the loaded DC gains | `modes` (each mode held, small 1 kHz tone), CI run, every corner; the THD benches print the fitted levels of each mode | expanded-to-linear gain ratio 2.0001 / 2.0009 / 2.0003 (amplifier P; N the same) at tt / slow / fast, rows gain_ratio_p and gain_ratio_n within 2.000 +/- 0.1 %; output DC in linear mode 0.699 / 0.700 / 0.699 V, expanded and clamped 0.198 / 0.199 / 0.198 V | met |
| R1, as seen in the 80 mW tone | `thd80`, CI run | the ratio fitted over the short expanded stretches of the tone reads 1.9925 / 1.9926 / 1.993 (the fit spans only u = 0.25 to 0.28 V and includes the amplifiers' lag); levels at u = 0: linear 0.699 V, expanded 0.203 V, clamped 0.198 V at tt | printed, not judged |
| R2: VTH = VCM - 0.25 V + h/2, with h measured | `thresh`, row threshold, 30 mismatch samples at each corner, CI run | mean 250.4 mV at tt (244.1 to 255.9 mV, sigma 2.6 mV); slow 243.5 to 255.5 mV; fast 244.2 to 256.0 mV; h = 21.8 mV at tt from `cmp_hyst` sets VTH = 0.855091 VCM | met |
| R3: the clamp takes vocm; the CMFB senses its own pair | R3 run (`signoff sim signoff/rebrail.toml thd80 --corner tt --samples 5`) | THD 0.0073 % on the nominal netlist and 0.014 to 0.24 % over the five samples (sigma 0.10 %), against 1 %; the gain ratio fitted on the tone 1.985 to 2.002; under mismatch the levels spread (linear 0.665 to 0.710 V, clamped 0.161 to 0.207 V), mostly from the power amplifiers' own offset (sigma about 20 mV, `pa_dc` with 5 samples), so the least headroom in the window falls to 0.157 V | met (the level spread under mismatch is listed below) |
| R4: every PMOS input pair keeps VDDmin - Vin,cm - Vsg >= 0.3 V at slow | `thd10` prints VDD - V(tail) of each pair, least over the window, CI run | preamp 1.08 / 0.61 / 1.53 V, comparators 0.82 / 0.36 / 1.26 V, power amplifier stage 1 0.85 / 0.39 / 1.30 V at tt / slow / fast | met |
| R5: entry to expansion within 100 ns; REQ_HI combinational at attack 0; recovery from clipping within 10 us | `onset` (20 kHz) and `onset1k` (1 kHz), full-scale bursts from the low rail, CI run, every corner; `cmp_delay` (block) | from the first expansion to an output within 0.1 V of its ideal: 15.5 / 16.0 / 15.1 us at 20 kHz (the rail's 25 us edge and delay included) and 0 us at 1 kHz; comparator decision 50 ns at 75 mV/us (`cmp_delay`, tt); headroom once the high rail has arrived at 20 kHz 0.189 / 0.164 / 0.186 V, under the 0.2 V design rule; before the rail arrives the expanded half clips (headroom 0.03 V), as the plan expects | recovery met; 20 kHz headroom a miss (stretch row onset_headroom_20k, pending) |
| R6: level shifters low without DVDD; mux3 linear switch as a NOR; mux2 gives VREF_LIN | `powerup`, row powerup_out_diff, CI run, every corner; `ls_dc`, `mux_ron` (blocks) | output difference under 0.4 nV through all three steps; outputs at 0.693 V with DVDD absent, 0.699 V after; VDD 0.75 mA and VSUP 5.1 mA at tt in each step (no switch pair conducting); level shifters low at DVDD 0 and 0.8 V | met |
| R7: on-switch channel noise replaced by 4kT gds times the transfer of a drain-to-source current | `noise`, CI run, every corner | raw 29.63 uV, corrected 29.63 uV (the three on gates together 0.30 uV) at tt; 27.52 / 31.12 uV at slow / fast; SNR 90.6 / 91.2 / 90.1 dB; 42 to 47 negative terms of other fully-on NMOS (select decoders and gate drivers) below 1e-6 of the total, listed and counted as zero (0.001 uV together); the bench holds the pins at AC ground without the 0.5 uF capacitors (an upper bound on the noise; docs/failures.md) | met |
| R8: MP sized from the kit at ss, -40 C | `pm` prints the output voltage and current in each state, CI run; `pa_char`, `pa_drive` (blocks) | every state reached at every corner: 125 mA at 0.2 V and 1.2 V on the low rail, 325 / 362.5 / 400 mA at VSUP - 0.2 V on the high rail (slow / tt / fast); MP 76 mm (the review expected 30 to 50 mm; the kit gives 1.71 mA/mm at ss, -40 C with the gate at 0.1 V) | met |
| R9: loop gain >= 46 dB at 3 kHz, >= 36 dB at 10 kHz in every state | `pm`, CI run | least 49.7 / 48.8 / 50.1 dB at 3 kHz and 39.2 / 38.6 / 39.7 dB at 10 kHz (tt / slow / fast, the idle state at 0.7 V); the loop's unity-gain frequency is 0.9 to 2.5 MHz (the op-amp's gain-bandwidth is five times that) | met |

## Second review of the plan

| case | what was done | result | status |
|---|---|---|---|
| 1: with a non-zero attack time, an ordinary loud tone may never get the high rail | the controller's attack timer starts at the first expansion and is cleared only after a decay time without expansion; once expired, any present or new expansion raises REQ_HI (rtl/controller.sv) | the controller's own test plays a 1 kHz tone whose expansions last 0.32 ms every 0.5 ms with ATTACK = 1 ms: REQ_HI after 1002 us; a 10 us expansion inside the attack time raises nothing (row controller_test, 95 checks, 0 failed) | fixed |
| 2: the phase-margin bench never applies the loads the amplifiers see in the bridge | `pm_bridge`: both amplifiers joined by 8 ohm, loop gain for in-phase and opposite-phase signals in every state, phase and gain margin (rows pm_bridge_cm, pm_bridge_dm, pm_bridge_gm_cm, pm_bridge_gm_dm) | the first cut passed the phase margin but had under 1 dB of gain margin in the unloaded common-mode loop (found by `pa_lg` and the gain-margin read-out); after the stage-2 rework: common mode 56.5 deg and 6.8 dB worst (fast), differential 54.0 deg and 12.2 dB worst; CI run | fixed |

## Departure from the specification's text

- None left open. The first cut's threshold-referenced Vgs/R bias (a departure from the
  specification's constant-gm bias, taken when the first constant-gm cut spread -40 / +62 %)
  is gone: the bias is a constant-gm beta multiplier with start-up again (F1 below).

## Design targets still missed, and the specification's headroom at the mode changes

Figures of the sign-off run unless another run is named.

- Loop gain (R9) at slow: 45.3 dB at 3 kHz and 35.1 dB at 10 kHz in the idle state at
  0.7 V, against 46 and 36 dB (tt 50.0 / 39.5 dB, fast 53.8 / 43.4 dB); at slow's bias
  current (7.3 uA, F1) stage 1's gm is lower. thd_10mw at slow is 0.035 %, within its limit.
- Phase margin 53.7 deg at fast in the high-rail state at VSUP - 0.2 V (design 55 deg);
  gain margin 6.9 dB in the bridge's common-mode loop at fast (design 10 dB).
- Preamp op-amp 1/f corner 1.2 to 1.9 kHz (design 1 kHz) and 10.5 nV/rtHz at fast
  (design 10 nV); loop DC gain 79.4 dB at fast (design 80 dB) (`pre_noise`, `pre_ac`,
  first cut's block runs).
- Comparator decision about 64 ns at 75 mV/us with the drawn comparator's wiring (design 60
  ns; 50 ns on the schematic, `cmp_delay`), from a run during the layout work that is not
  kept and was not rerun for this table. The threshold row reads 65 ns as 0.13 mV of u on
  its 2 mV/us ramp.
- The power amplifier's quiescent current on the high rail is 2.8 to 6.2 mA over 30
  mismatch samples (`pa_dc`, tt; 1.8 to 2.9 mA on the low rail); idle power is judged on
  the low rail only.
- After the power amplifier's DC revision (revision run; table "Review of the built
  specification"): R9 at slow 46.1 dB at 3 kHz (met) and 35.6 dB at 10 kHz (missed by
  0.4 dB); phase margin worst 48.2 deg at fast (design 55 deg); the bridge's common-mode gain
  margin 6.5 dB at fast (design 10 dB); the quiescent current on the high rail is held by the
  loop (2.36 mA at tt, nominal; not rerun under mismatch). The items above are the first
  cut's figures.
- Own rows of the review of the first cut, on the pending list with their figures:
  idle_offset, idle_power_mismatch, click (F3) and mode_departure (F4); see the table
  "Review of the first cut". mode_departure stands for the specification's headroom below
  clipping (no output within 0.2 V of a rail), which is missed at every mode change, and not
  for a target of the project alone.
- onset_headroom_20k (stretch): 0.141 V at tt once the high rail has arrived in a
  full-scale 20 kHz burst, against the 0.2 V design rule.

## Bench gaps found in the project's own read

- Fixed (F5): the tone benches printed REQ_HI's extreme over the analysis window but were
  judged even when their rail condition broke. `benches/thd.py --rail low|high` now stops
  the bench (exit 1) when REQ_HI leaves its level in the window; every tone bench passes
  `--rail`.
- Open: the noise bench takes each on-switch's gds from ngspice's operating point of the
  device instance; with the processor extracted, each switch is one merged instance with
  m = mult = its finger count, and whether ngspice's reported gds includes the multiplier
  was not checked. The switches' part is 0.30 uV of 29.6 uV at tt, so even an error of the
  finger count (25) would move the SNR by under 0.1 dB.

## Review of the first cut

The repairs asked for by the review of the first cut (F1 to F5), the corners and mismatch
closed on them, and the processor drawn. Figures of the sign-off run unless another run is
named. A miss stays listed as a miss (and on the pending list).

| item | what was done | bench or run | result | status |
|---|---|---|---|---|
| F1: constant-gm bias with start-up | `cells/bias.spice` is a beta multiplier again, with M1 and M2 in weak inversion (W/L 200 at 10 uA, K = 8), so I = n UT ln 8 / RS goes as T / RS; start-up: with no current a pull-up holds a sense node high and pulls the PMOS mirror's gate down until NB reaches its operating value, then a 2 uA sense device turns it off | `bias_start` (block run, each corner, VDD ramps of 10 us and 1 ms) | starts from both ramps at every corner, eight outputs equal: 7.26 / 10.29 / 13.87 uA at slow / tt / fast (first constant-gm cut 6.0 / 10.1 / 16.3 uA) | met |
| F1: the amplifiers designed around the bias's gm | pa_ota's PMOS cascode gate chain 150 kohm (30 units), sized at slow's 7.3 uA (the gain ratio at slow was 2.0033); tried and not kept: the bias outputs 1.4 times larger for all of the amplifier, for stage 1 or for stage 2, and the tail and folding sinks 1.33 times larger (docs/failures.md); the class-AB quiescent mirror and the stage-2 limits were left as they were, and the rows below hold with them at slow's current | sign-off run: thd10, modes, idle, every corner | thd_10mw 0.021 / 0.035 / 0.015 % at tt / slow / fast (limit 0.05 %; the first constant-gm cut gave 0.060 % at slow); gain ratio 2.0001 / 2.0012 / 2.0003; idle_power 9.90 mW at tt (limit 12) | met |
| F1: pm, pm_bridge and thresh fed by the bias cell | each double-injection copy of pm and pm_bridge has its own bias cell (one shared cell coupled the copies); thresh has the bias cell itself; proc_thresh keeps the ideal 10 uA sinks the processor's row asks for | sign-off run: pm, pm_bridge, thresh, every corner | phase margin worst 65.8 / 81.6 / 53.7 deg; bridge common mode 70.1 / 86.5 / 56.6 deg, differential 67.0 / 82.9 / 54.4 deg; gain margins >= 6.9 dB; threshold below | met |
| F2: mismatch of arrays | `mult` equal to `m` on every multi-unit device (pa_ota 29, preamp 5, mux3 4, bias 11 instances); the extraction's merged fingers carry m = mult = their count; `make test-mult` (tests/check_mult.py) checks the leaf cells and the simulated extraction | sign-off run (thresh, 30 samples at each corner); R3 run; `pa_dc` with 30 samples at tt | threshold 243.6 to 259.4 mV at tt (mean 251.5, sigma 2.8), 242.4 to 259.4 at slow (sigma 3.0), 244.0 to 258.8 at fast (sigma 2.6); R3 run: thd_80mw 0.026 to 0.125 % over five samples (first cut 0.014 to 0.24 %), levels linear 0.690 to 0.704 V, clamped 0.185 to 0.199 V, least headroom 0.180 V; PA output at idle 0.693 to 0.715 V (sigma 5.6 mV; first cut about 20 mV with five samples) | met |
| F3: idle output offset under mismatch | own row idle_offset from the click bench (one 300 us transient: power-up, idle 150 to 200 us, power-down), 30 samples at tt | sign-off run: click | 0.49 to 22.1 mV (signed -11.1 to +22.1 mV, sigma 9.2 mV), 9 of 30 over the 10 mV target | missed (pending) |
| F3: idle power under mismatch | own row idle_power_mismatch, the specification's 12 mW limit on every sample | sign-off run: click | 8.51 to 12.57 mW (mean 10.50 mW), 1 of 30 over 12 mW | missed (pending) |
| F3: click through power-up and power-down | own row click, largest V(OUTP)-V(OUTN) | sign-off run: click | 38 to 559 mV (power-up 38 to 275 mV, power-down 8 to 559 mV) against the 20 mV target: the halves start and stop at different moments under mismatch, and the channel has no mute | missed (pending) |
| F4: common-mode departures at mode changes | cause found (docs/failures.md): the big transmission gates' charge kicks, and the summing nodes' jump when a new mux input connects at its unloaded voltage; own row mode_departure from thd80's own time points, every corner; three attempts recorded (10 pF on the mux inputs, 50 pF on REF, weak well switches) | sign-off run: thd80 | 212.3 / 184.3 / 258.9 mV at tt / slow / fast against the 20 mV target; thd_80mw unaffected (0.0086 / 0.0105 / 0.0071 %) | missed (pending) |
| F5: tone benches fail on a broken rail condition | the decks write REQ_HI; `thd.py --rail low` (thd10, eff12) or `--rail high` (thd80, thd300) exits 1 when REQ_HI or VSUP leaves its level in the analysed cycles (and, on the low rail, when an expansion select rises) | sign-off run: the four tone benches | the rail condition held in every run (REQ_HI 0 V on the low rail, 1.8 V on the high rail) | done |
| Corners and mismatch closed (schematic first, then extracted) | every locked transistor row and every own row at tt, slow and fast | sign-off run | every locked transistor row met at every corner with the processor extracted: SNR 90.6 / 91.0 / 90.3 dB, thd_80mw, threshold, phase margin as above; the own rows met except the four above and the stretch row onset_headroom_20k (0.141 V at tt) | met, with the listed misses |
| The processor drawn | `layout/processor.py` (klayout.db): preamp pair common-centroid with dummies, divider and ladder as interleaved unit segments with dummies at both ends, each comparator's pair and cross-coupled loads mirrored about one axis, mux switches in one orientation, straight metal, ports labelled in the top cell; 419.2 x 681.8 um = 285,800 um2 | sign-off run: `signoff run signoff/processor.toml` | SIGNOFF PASS: lock, drc, lvs, pex and processor_threshold 250.56 / 250.35 mV at tt, 250.05 / 249.94 at slow, 250.60 / 250.38 at fast (each polarity, ideal 10 uA sinks) | met |
| The processor extracted in the channel | `signoff/rebrail.toml` lists the processor with its layout and the project's extraction (Magic's netlist with each MOS's parallel fingers merged, every capacitor kept: layout/merge_fingers.py); the noise bench is a command bench that finds the on switches' fingers by their terminal nets | sign-off run: every channel bench | every channel bench ran on the extracted processor; noise: two merged devices per on gate, switch noise 0.30 uV of 29.6 uV at tt | met |
| CI budget | the mismatch rows kept to one 300 us transient (click) and a 250 us ramp (thresh); thd80 and the onset benches shortened (the onset rows, first cut to tt, run at every corner again once a run was measured at 1.7 and 0.9 CPU-minutes) | sign-off run; `.ci/run` prints the CPU time and each bench's share | 510 s and 60 CPU-minutes on 8 cores (budget 1800 s, 180 CPU-minutes) | met |

## Review of the built specification

The power amplifier's DC revision (the review of the built specification, B1 to B5). Runs:
- **Revision run**: `.ci/run` on a clean clone of the merge that carries B1, B2 and B5 (commit
  2e9709a, 2026-12-22, 8 cores, empty HOME): `make test`, both sign-off runs, every channel
  bench with the processor drawn and extracted; figures from its
  `build/signoff/rebrail/spec/values.csv`. Green: SIGNOFF OPEN for the channel (every failing
  item pending), SIGNOFF PASS for the processor.
- **Before**: the sign-off run of the table "Review of the first cut" and, where named, runs of
  the cell before this revision at the corner named.
- **One-amplifier deck**: an operating point of one amplifier (pa_dc's circuit) fed by the bias
  cell, low rail, output at 0.7 V (a temporary deck, not kept), `signoff sim` at each corner.

Budget, written before the design (P7): the idle bench's power split at each corner, before the
revision (`signoff sim signoff/rebrail.toml idle` at each corner on the cell before it, and the
one-amplifier deck for the split of VSUP's current), and the quiescent current each amplifier may
draw so that the channel stays within 12 mW with 0.8 mW to spare at fast:

| corner | VDD side | VSUP other than the output stages (two amplifiers) | quiescent current, each amplifier | idle | quiescent current allowed |
|---|---|---|---|---|---|
| slow (before) | 1.63 mW | 0.57 mW (202 uA each) | 1.42 mA | 6.19 mW | up to 3.5 mA (thd_10mw at slow wants at least today's 1.4 mA) |
| tt (before) | 2.54 mW | 0.94 mW (335 uA each) | 2.29 mA | 9.90 mW | up to 3.1 mA |
| fast (before) | 3.77 mW | 1.40 mW (501 uA each) | 3.42 mA | 14.68 mW | up to 2.15 mA with the VDD side as it was |
| slow (after) | 1.83 mW | 0.71 mW (252 uA each) | 2.19 mA | 8.72 mW | |
| tt (after) | 2.82 mW | 0.92 mW (329 uA each) | 2.13 mA | 9.71 mW | |
| fast (after) | 4.12 mW | 1.16 mW (413 uA each) | 2.16 mA | 11.19 mW | |

The reference the loop follows: a threshold-referenced current, Vgs of MQ1 across 90 kohm of
res_high_po (MQ1 biased by the constant-gm current), 8.82 / 8.57 / 8.60 uA at slow / tt / fast:
fast-to-tt ratio 1.00 (the constant-gm bias cell's is 1.35). The loop adds 0.26 to 0.35 mW on
VDD for the two amplifiers.

| finding | what was done | bench or run | result | status |
|---|---|---|---|---|
| B1: the output stage conducts from VSUP when VDD is absent | a hold powered from VSUP alone in each pa_ota: a detector (MD1 on VDD over the diode MD2, about two thresholds, mirrored into HN against a weak pull-up) and two inverters drive MHA (A to VSUP) and MHB (B to GND) while VDD is below the trip; own row vdd_absent_current, bench vdd_absent (the whole channel, low rail held by the rail source, VDD at 0 for 5 s) | revision run: vdd_absent at every corner; block bench pa_hold (signoff/blocks.toml) at every corner, run on the hold's own commit 320b55b before it was joined with the loop and the cascode bias (not rerun on the joined cell) | 0.0095 / 0.0070 / 0.061 uA from VSUP 5 s after VDD has gone at tt / slow / fast (limit 10 uA; 259 mA at tt before the hold); A within 0.012 mV of VSUP and B within 0.001 mV of GND at 5 s; fall: peak I(VSUP) 4.92 mA at tt (the idle current: no surge), charge 0.041 uC; V(OUTP)-V(OUTN) 0.085 mV through the fall and 24.5 mV through VDD's return at tt. Trip (pa_hold) 1.84 / 1.51 / 1.21 V at VSUP 1.4 V and 2.22 / 1.92 / 1.65 V at VSUP 3.6 V (slow / tt / fast), released at VDD 3.0 V on both rails at every corner; own current 22 to 51 nA per amplifier on the low rail, 0.60 to 0.93 uA on the high rail | met |
| B1, found on the way (fixed later, D4) | every start-up with VSUP already held: before stage 2 has bias, A sits near 0.04 V, and when the bias arrives MSB lifts B before MZO (at most 200 uA into MP's 130 pF gate) lifts A, so MP and MN conduct together | vdd_absent and every bench's start-up, tt | a 660 mA spike from VSUP for about 0.35 us (0.15 to 0.18 uC), with and without the hold; the outputs also move (0.70 -> 0.05 -> 1.40 V) while VDD falls from about 2.5 V to the trip | fixed after the revision (design review of the DC revision, D4): the hold keeps A and B until stage 2 has its own bias current and lets them go one after the other on slow ramps; own row vsup_surge, largest VSUP current through VDD's return in vdd_absent 7.34 / 4.94 / 8.32 mA at tt / slow / fast (limit 20 mA; 648 mA at tt before), `signoff sim` on commit 80da481 (Rebrail design failures, "Supply surge at start-up (D4)") |
| B2: the quiescent current is set open-loop | a loop in each pa_ota senses MP's current (copies of the X diode, 1/400 of MP) and MN's (one 20/0.5 unit of MN, cascoded), takes the smaller (a current-mode minimum selector), integrates its difference from IREF on about 10 pF and adds a common current to both stage-2 path diodes; the pairs' path devices 1/7 of their partners so the pairs alone stay below the target at every corner; CZ 7 pF. The sense copies and IREF are single small devices (not multi-unit); the limiters still idle near their old points (MXO at 41 mV, MNB2 at 37 mV at tt, pa_dc), but the quiescent current no longer rests on them. Own row idle_power_corners | revision run: idle at every corner; one-amplifier deck at each corner and pa_dc at tt (low and high rail), both on the loop's own commit b440c6b before the cascode bias and the hold were joined (the deck at fast rerun after joining: 2.16 mA) | idle 8.72 / 9.71 / 11.19 mW at slow / tt / fast (limit 12 at each; was 6.19 / 9.90 / 14.68); quiescent current 2.19 / 2.13 / 2.16 mA each amplifier (was 1.42 / 2.29 / 3.42), high rail at tt 2.36 mA (was 3.9); under mismatch (one-amplifier deck, 20 samples at tt) 1.70 to 2.73 mA, sigma 0.24 mA (was 1.88 to 2.86, sigma 0.30). Attempts that were not kept are in docs/failures.md | met |
| B2, distortion and loop gain re-checked | thd10 at every corner; pm's loop gain at 3 and 10 kHz (R9); the datasheet's THD at 10 mW against frequency | revision run; curve runs `signoff sim signoff/curves.toml thd_freq --corner tt --at f=1000,3000,10000` | thd_10mw 0.0242 / 0.0333 / 0.0219 % at tt / slow / fast (was 0.021 / 0.035 / 0.015 %); THD at 10 mW at 1, 3 and 10 kHz at tt: 0.024 / 0.073 / 0.25 % (was 0.021 / 0.063 / 0.21 %, the datasheet's curve run); loop gain at 3 kHz, least of the five states: 48.4 / 46.1 / 50.5 dB at tt / slow / fast (was 49.7 / 45.3 / 50.1: R9's 46 dB now met at slow), at 10 kHz 38.0 / 35.6 / 40.1 dB (under R9's 36 dB at slow by 0.4 dB, the idle state) | met (R9 at 10 kHz at slow a miss of a design target, no row) |
| B2, margins at fast | pm and pm_bridge at every corner | revision run | phase margin worst 48.2 deg at fast (was 53.7), gain margin 8.4 dB (was 7.6); bridge common mode 51.8 deg and 6.5 dB (was 56.6 deg and 6.9 dB), differential 49.9 deg and 11.4 dB (was 54.4 deg and 10.4 dB) | met |
| B5: the PMOS cascode bias | VCP from a replica of the load in triode under a diode-connected replica cascode (XMLR 6.5/8, XMCR 20/2, 10 uA), replacing the 30-unit chain; the PMOS cascodes in their own wells (body at source), so the kit's impact-ionisation current at ss -40 C returns through the load; own row cascode_sat_margin, bench pa_sat (every stage-1 device's margin printed) | revision run: pa_sat at every corner | cascodes' least margin 460 / 655 / 230 mV at tt / slow / fast (limit 100 mV; PMOS cascode A was -194 / 254 / -577 mV before); VCP 1.33 / 1.14 / 1.48 V; the loads' Vsd equal within 9 mV (0.742 / 0.747 V at tt; 1.37 / 1.44 V before); least margin of any stage-1 device 197 / 161 / 219 mV (the folding sinks at slow); stage-1 gain at slow 92 dB; gain ratio 2.0002 / 2.0000 / 2.0005; the quiescent loop's two cascodes: over the sense copy of MP 1703 / 1398 / 1997 mV, of MN 1549 / 1271 / 1821 mV at tt / slow / fast (pa_sat after the revision run, `signoff sim signoff/rebrail.toml pa_sat` at each corner: printed, not in the row) | met |
| B3: output offset (figure only; the calibration is a later issue) | nothing changed for it; recorded after the revision | revision run: click, 30 samples at tt | idle_offset 0.43 to 16.2 mV across the speaker (was 0.49 to 22.1 mV; the draws differ with the device list, so the samples are not paired); idle_power_mismatch 8.98 to 12.34 mW, one sample over 12 mW (was 8.51 to 12.57); click 45 to 622 mV (was 38 to 559) | missed (pending), not worse than before |

## Review of the DC revision

The design review of the DC revision (D1 to D6). Runs:
- **Final run**: `.ci/run` on a clean clone of commit 6e1eab8 (2026-12-23, 8 cores, empty HOME,
  nothing else running; 1372 s, 137 CPU-minutes): `make test`, that is the measurement tests, the controller's test, the
  mult check and both sign-off runs with their faults checks; figures from its
  `build/signoff/rebrail/spec/values.csv` and logs.
- **Patched copy**: a copy of the project with one fault's patch applied by hand, `signoff sim`
  of the fault's bench at the corners named (before the fault was listed).
- **Fault check run**: `signoff run` of a copy of commit bcf6473 cut to the rows phase_margin,
  efficiency_steps and controller_test and their benches (no ../shared beside it, so no lock), and
  `signoff run signoff/processor.toml` of a copy of that commit: the faults check of each.
- **Block runs**: `signoff sim signoff/blocks.toml BENCH --corner tt,slow,fast` on the commit named.

| finding | what was done | bench or run | result | status |
|---|---|---|---|---|
| D1: the planted faults are not built | five patches under tests/faults/, each beginning with the words that it is a deliberate test bug, each a slip of this design: pa_ota's nulling resistor RZ left out (row phase_margin); the outer Miller capacitor wired to V1 past RZ (row phase_margin, added when the first was not caught); the quiescent loop's reference diode XMPQ drawn W=1 for W=10 (the model's row efficiency_steps); the controller's attack and decay decoded from each other's pins (row controller_test); one unit of the preamp's common-centroid pair wired to side B in layout/processor.py (the processor's lvs). The bench ctl now prints its count and exits 0 when the test finishes (`make ctl-count`), so a controller fault fails the row on its count instead of stopping the bench | patched copies; fault check runs; clean-clone runs | patched: phase_margin 21.0 / 34.0 / 12.7 deg at tt / slow / fast; efficiency_steps 31.60 % (model_agreement 1.59 points); 10 of 95 checks failed; lvs fails on the pair (3150 / 3250 um against 3200). Fault check runs: 3 of 3 and 1 of 1 caught (208 s and 28 s). A first clean-clone run (commit afd6c39, 1118 s): the nulling resistor's fault not caught (with NZ1 floating, pm's state 4 ended "no loop crossover found" at every corner: no figure); the outer Miller capacitor past RZ then read 35.2 deg at fast on a patched copy. Final run: channel 3 of 4 caught, processor 1 of 1 | met for four; pa_nulling_resistor_missing a listed miss (signoff/pending) |
| D1, what each adds to CI | each fault reruns its row at every corner of the row in a copy | fault check runs | pm 3 runs of about 20 s for each of the two pm faults; model 1 run of about 3 CPU-minutes (its block runs and the transistor 80 mW tone); ctl and the layout's GDS and lvs under a minute together | |
| D1, a fault tried and not listed | IREF's mirror XMQR drawn at 42 um for 4.2 um: the loop's range caps the quiescent current near 1.9 times its target | patched copy, model at tt | efficiency_steps 34.66 %, model_agreement 1.979 points: no row fails; the stage-2 tail reference at W=4 or W=10 stopped the model bench (rail condition broken): no figure | not listed (docs/failures.md) |
| D2: the measurement scripts have no tests | tests/measure (pytest, `make test-measure`, a prerequisite of `make test`): every script that turns a simulation into a figure under benches/, benches/blocks/, benches/curves/, the measurement functions of the model, closed-form and noise commands and the report parsing of flow_cmd.py and gatesim_cmd.py, on synthetic inputs with known answers, worst-of picks in both orders, signs, and missing, empty or garbled inputs that must stop with no figure | `make test-measure`; final run | 272 tests pass (about 35 s of CPU); the scripts' faults they found are fixed (docs/failures.md: a time grid that did not divide the period passed thd.py and read 0.018 % on a pure tone; onset.py printed recovery 0 on a record with no tone; noise.py integrated a band cut short; several scripts printed figures before a stop, or 0 or 200 dB for missing terms) | met |
| D3: the flow's slack has no derate | flow/report.tcl: set_timing_derate late 1.05 and early 0.95 on cell and net delays before the judged slacks, the slacks without it printed beside; the logic's rows controller_test, gatesim_failures, flow_setup_slack and flow_hold_slack now in the lock (the project's own rows of the same names removed) | `make flow-report`, 2026-12-23; final run | setup 1.230 ns at slow (1.398 without the derate), hold 0.167 ns at fast (0.178); final run: flow_setup_slack 1.230 ns, flow_hold_slack 0.167 ns, controller_test 0 of 95, gatesim_failures 0 | met |
| D4: a supply surge at every start-up | pa_ota's VDD-absent hold falls only when VDD is up and stage 2 has its own bias current (MDG, a copy of the tail reference, in the detector's pull-down), then lets A and then B go on ramps fed by copies of the tail reference; wider holds (MHA 20 x 20/0.5, MHB 5 x 20/0.5). New own row vsup_surge (largest I(VSUP) through VDD's return in vdd_absent, at most 20 mA); powerup prints the same through VDD's rise | vdd_absent and powerup at every corner on commit 6cd7f6c; final run | 648 mA at tt before (powerup 653 / 296 / 741 mA at tt / slow / fast); after: vsup_surge 7.35 / 4.94 / 8.32 mA, powerup 7.33 / 4.94 / 8.33 mA; vdd_absent_current 0.0040 to 0.061 uA; pm worst 48.2 deg, pm_bridge gain margin 6.43 dB at fast, idle 8.72 to 11.19 mW, thd10 0.0242 % at tt, as before; final run: vsup_surge 7.34 / 4.94 / 8.32 mA, vdd_absent_current 0.022 / 0.017 / 0.061 uA, powerup_out_diff under 0.005 mV | met |
| D5: the quiescent loop's stability is not shown | block bench pa_iq_step: 0.3 uA into QE up and down, 0.3 uA into QS (the reference loop), both rails, and VSUP's edges at idle | block runs at tt, slow and fast on commit f3b2734 | no overshoot of the quiescent current at any corner or rail; 10-90 time 1.6 to 23.4 us, settling (2 %) 2.9 to 46.9 us (the slowest: the step down at slow on the low rail); the reference loop overshoots 17 to 22 % and settles within 37 to 53 ns; VSUP up: peak 2441 / 2731 / 2715 uA, settled within 0.08 us of the edge's end; down: dip 2061 / 2040 / 2115 uA, settled within 7.4 us. Found: the loop works near the ends of its range (IC 91 % of its tail at slow on the low rail, 13 % at fast on the high rail) with a DC gain of about 3.5 | met as asked; the range is a finding, open (signoff/pending, iq_loop_range) |
| D6: a pending row and a comment are not true | ci_budget measured again by the final run with nothing else running; no comment or row names an issue; the datasheet's curves rerun (`make datasheet`, 2026-12-23, on commit e9bbfb4, the revised amplifier with the first cut of the start-up hold; idle and thd10 at tt on the final hold gave the same figures to four digits) | final run; curve runs | final run: 1372 s and 137 CPU-minutes (the first clean-clone run 1118 s and 113); the row ci_budget is removed (budget 1800 s and 180 CPU-minutes); the datasheet's curves and statements from the curve runs and the final run | met |
| Headroom at the mode changes; RST_N at power-up | datasheet, pending list, review: the 0.2 V headroom missed at each mode change; RST_N's pin row asks for a power-on reset | final run: mode_departure | 175.1 to 217.8 mV | headroom missed (pending) |

## Decisions on the open rows

With the whole specification built (the model, the controller's flow and the datasheet; every
binding row of the specification met in the sign-off run of the datasheet), the rows still
open are the project's own design targets, mode_departure (the specification's headroom at
the mode changes) and one stretch row. Each stays open, on the pending list, for the next
revision of the circuit; none is eased:

- idle_offset and idle_power_mismatch: the offset comes mostly from the power amplifiers'
  own input offset times their noise gain; the next step is larger first-stage loads in
  pa_ota (area against the phase margin at fast) or a trim. idle_power_mismatch follows it.
- click: needs a mute (outputs held together, or the amplifiers' common mode ramped) through
  power-up and power-down; the channel has none.
- mode_departure: three attempts at the cause are recorded (docs/failures.md); the next one is
  precharging each mux input to its loaded voltage before it connects.
- onset_headroom_20k (stretch): not attempted.
