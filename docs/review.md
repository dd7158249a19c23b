# Rebrail review table

The project's own review of the design against the design review of the plan
("Rebrail design review of the plan", findings R1 to R9) and against the second review
of the plan (cases 1 and 2). Each finding names the bench or run that tests it and its
result. A finding whose run misses stays listed as a miss.

Runs named here:
- **CI run**: `signoff run signoff/rebrail.toml` of the commit that carries this file
  (2026-12-22, schematic netlists, tt, slow and fast; figures in `spec/values.csv`).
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

- The specification asks for a constant-gm bias with start-up. The first cut was one and
  spread -40 % / +62 % over the corners, which starved the power amplifiers at slow
  (thd_10mw 0.070 %). The bias is now a threshold-referenced Vgs/R reference with
  start-up (9.9 / 10.0 / 10.3 uA at slow / tt / fast, `bias_start`); it stays on the
  pending list for the lead's decision.

## Design targets still missed (no limit of the specification)

- Power amplifier THD 0.022 / 0.028 / 0.022 % at tt / slow / fast (`pa_thd`, 0.2 V peak
  into 4 ohm) against the 0.02 % budget of architecture section 3; the channel's
  thd_10mw is 0.022 to 0.026 %, half its limit.
- Phase margin 53.5 deg at fast in the high-rail state at VSUP - 0.2 V (design 55 deg);
  gain margin 6.8 dB in the bridge's common-mode loop at fast (design 10 dB).
- Preamp op-amp 1/f corner 1.2 to 1.9 kHz (design 1 kHz) and 10.5 nV/rtHz at fast
  (design 10 nV); loop DC gain 79.4 dB at fast (design 80 dB) (`pre_noise`, `pre_ac`).
- The power amplifier's quiescent current on the high rail is 3.4 to 4.7 mA (1.6 to 1.8
  times the low-rail value; `pa_dc`); idle power is judged on the low rail only.
- Under mismatch the output levels spread by about 20 mV (sigma) from the power
  amplifiers' offset (R3 run), so the 0.2 V floor is kept only on the nominal netlist;
  the threshold and THD rows hold.
- The outputs show common-mode spikes of about 0.15 V at each mode change in the
  80 mW tone (the plot in the README); they cancel in V(OUTP)-V(OUTN), and thd_80mw is
  0.01 %, but their cause (the REF and v3 switches' timing, or the common-mode loop's
  settling) has not been found.


## Bench gaps found in the project's own read

- The tone benches print REQ_HI's extreme over the analysis window (`req_hi_max_v` on
  thd10 and eff12, `req_hi_min_v` on thd80 and thd300) but do not stop when the rail
  condition of their row is broken; a run whose rail moved would still be judged. In the
  CI run the condition held at every corner (0 V on the low-rail benches, DVDD on the
  high-rail ones).
- The noise bench takes each on-switch's gds from ngspice's operating point of the
  device instance; the PMOS switches are m = 3 instances, and whether the reported gds
  includes the multiplier was not checked. The switches' part is 0.30 uV of 29.6 uV at
  tt, so even a threefold error leaves the SNR unchanged to 0.01 dB.
