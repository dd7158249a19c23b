# Rebrail datasheet

Class-G speaker-driver channel for the audio path of a SKY130 mobile baseband chip.

Every figure here names the run that made it. Runs named:
- **Final run**: `.ci/run` on a clean clone of commit 6e1eab8, 2026-12-23, 8 cores, empty HOME
  (1372 s, 137 CPU-minutes): the measurement tests, both sign-off runs with their planted
  faults, every channel bench on the extracted processor; the row table and the statements
  named "final run" come from its `build/signoff/rebrail/spec/values.csv` and run folders.
- **Sign-off run**: `make test` of commit cf49059 on 8 cores, 2026-12-22 (727 s, 84 CPU-minutes):
  `signoff run signoff/processor.toml` and `signoff run signoff/rebrail.toml`, every channel
  bench on the extracted processor. Figures of rows come from its
  `build/signoff/rebrail/spec/values.csv`; other printed figures from its
  `build/signoff/rebrail/report.json` and run folders.
- **Processor run**: `signoff run signoff/processor.toml` of the same `make test`.
- **Curve runs**: `make datasheet` (docs/datasheet.mk), that is `signoff sim
  signoff/curves.toml BENCH --corner tt` of each curve bench, read by `docs/curves.py`;
  the curve runs of 2026-12-23 on commit e9bbfb4, the revised amplifier with the first cut of
  the start-up hold (the hold's logic changed after it at start-up only; `idle` and `thd10` at
  tt on the final hold gave the same figures to four digits) (run folders
  `build/signoff/curves.*`; `docs/curves.py` prints the folder of every figure and writes
  them with their folders to `build/datasheet/curves_figures.csv`). The model's curve: the
  bench `model` of `signoff/rebrail.toml` at tt (`build/signoff/curves.model`), then
  `docs/model_curve.py` over its `model_params.txt`.
- **Block runs**: `signoff sim signoff/blocks.toml BENCH` at the corner named.

## What the IP is

One H-bridge into an 8 ohm speaker from positive rails only. A hard-limit
expand-and-compress processor (preamp, divider, two three-input transmission-gate muxes,
a REF mux and two comparators with hysteresis from cross-coupled loads) lets each half of
the bridge swing against a 0.2 V floor: below the 250 mV threshold of u both outputs are
linear copies about 0.7 V (OUTP = 0.7 + 2u, OUTN = 0.7 - 2u), so the amplifier rail VSUP can
stay at 1.4 V; above it one half doubles its gain about 0.2 V while the other clamps at
0.2 V, and the controller requests VSUP = VDD. The differential gain is 2 (6 dB) in every
mode. Two three-stage class-AB amplifiers (PMOS-input folded cascode, a non-inverting stage
whose active loads mirror the drive currents into the output devices, nested Miller
compensation) drive the bridge; in each, a loop holds the smaller of the output devices'
currents against a threshold-referenced current (quiescent current 2.19 / 2.13 / 2.16 mA at
slow / tt / fast), and a hold powered from the amplifier rail keeps both output devices off
while VDD is absent (section "Measured statements"); a constant-gm bias with start-up feeds every block; a
SystemVerilog controller sets the mode selects and the rail request, with attack and decay
from pins. Devices: sky130 g5v0d10v5 MOS, res_high_po and cap_mim_m3_1. The processor is
drawn (`layout/processor.py`, 419.2 x 681.8 um, 285,800 um2) and every channel figure below
is simulated with it extracted (capacitance only); the bias and the power amplifiers are
schematic netlists. The controller is placed and routed for sky130hd (section "Controller").

Block diagram: README.md, "Block diagram".

## Pins

| pin | direction | level | function |
|---|---|---|---|
| INP, INN | in | AC-coupled through 0.5 uF (external); the pins sit at VCM x 62.5 / 82.5 (1.25 V) | balanced audio input; u = (V(INP) - V(INN)) / 2; 20 kohm input resistors on chip |
| VCM | in | 1.65 V +/- 1 %, quiet, from the host's bandgap, held over the VDD range | common-mode reference; sets the threshold and the 0.7 V and 0.2 V levels by ratios |
| OUTP, OUTN | out | 0.2 V to VSUP - 0.2 V below clipping between mode changes (section "Measured statements", "Headroom") | bridge nodes, 8 ohm between them |
| VDD | supply | 3.0 to 3.6 V | processor, bias, amplifiers' first two stages |
| VSUP | supply | 1.4 V (low rail) or VDD (high rail), from the host's rail source | amplifiers' output stages |
| DVDD | supply | 1.8 V +/- 10 % | controller, comparator outputs, level shifters |
| GND | ground | 0 V | one net |
| CLK | in | DVDD level, 1 MHz +/- 10 % | controller's counters (attack, decay) |
| RST_N | in | DVDD level | low: linear mode, REQ_HI low. Hold low while DVDD rises and until CLK runs (a power-on reset); tied high, the registers start unknown and REQ_HI can stay high until an expansion and a decay time have passed |
| ATTACK[1:0] | in | DVDD level, static | delay from the first expansion to the rail request: 0, 50 us, 200 us, 1 ms |
| DECAY[1:0] | in | DVDD level, static | rail request hold after the last expansion: 5, 10, 20, 40 ms |
| REQ_HI | out | DVDD level | request for the high rail (VSUP = VDD), to the host's rail source |

Without DVDD the level shifters hold every select low: the channel powers up in linear
mode (row powerup_out_diff).

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VSUP, low rail | - | 1.4 | - | V |
| VSUP, high rail | - | VDD | - | V |
| DVDD | 1.62 | 1.8 | 1.98 | V |
| VCM | 1.634 | 1.65 | 1.667 | V |
| CLK | 0.9 | 1.0 | 1.1 | MHz |
| temperature | -40 | 27 | 85 | C |
| load | - | 8 | - | ohm, bridge-tied |
| rail source | steps 5 us after REQ_HI changes, 20 us rising and 50 us falling edges, 0.1 ohm, 10 uF at VSUP | | | |

Corners of every row: tt (typical, 27 C, VDD 3.3 V, DVDD 1.8 V), slow (ss, high R and C,
-40 C, VDD 3.0 V, DVDD 1.62 V), fast (ff, low R and C, 85 C, VDD 3.6 V, DVDD 1.98 V); VCM
1.65 V and the low rail 1.4 V at all three.

## Rows

<!-- rows: begin (generated by docs/datasheet_table.py; do not edit by hand) -->
Rows of `signoff run signoff/rebrail.toml`, the final run (.ci/run of commit 6e1eab8, 2026-12-23). Each cell: the value at that
corner, or the range over its mismatch samples; margin: the worst value's distance
from the limit (negative: missed).

| row | limit | tt | slow | fast | margin | status |
|---|---|---|---|---|---|---|
| thd_10mw | <= 0.05 % | 0.024241 | 0.033305 | 0.021892 | 0.016695 | met |
| thd_80mw | <= 1 % | 0.014922 | 0.012349 | 0.010717 | 0.98508 | met |
| phase_margin | >= 45 deg | 58.903 to 86.389 | 73.424 to 89.764 | 48.151 to 81.847 | 3.1511 | met |
| threshold | 225 to 275 mV | 243.65 to 259.37 | 242.42 to 259.42 | 244.03 to 258.8 | 15.576 | met |
| snr | >= 86 dB | 90.602 | 91.011 | 90.35 | 4.35 | met |
| idle_power | <= 12 mW | 9.7088 | - | - | 2.2912 | met |
| efficiency_steps | >= 33 % | 38.416 | - | - | 5.416 | met |
| model_agreement | <= 2 points | 0.1789 | - | - | 1.8211 | met |
| closed_form_class_b | 21.8 to 22.8 % | 22.269 | - | - | 0.469 | met |
| closed_form_class_g | 48.2 to 49.2 % | 48.588 | - | - | 0.388 | met |
| controller_test | <= 0 | 0 | - | - | 0 | met |
| gatesim_failures | <= 0 | 0 | - | - | 0 | met |
| flow_setup_slack | >= 0 ns | 1.23 | - | - | 1.23 | met |
| flow_hold_slack | >= 0 ns | 0.1672 | - | - | 0.1672 | met |
| thd_300mw (stretch) | <= 1 % | 0.0062544 | - | - | 0.99375 | met |
| efficiency_12mw (stretch) | >= 20 % | 20.872 | - | - | 0.8723 | met |
| idle_power_corners | <= 12 mW | 9.7088 | 8.7206 | 11.192 | 0.8081 | met |
| pm_bridge_cm | >= 45 deg | 63.399 to 91.428 | 78.718 to 94.314 | 51.779 to 86.044 | 6.7791 | met |
| pm_bridge_dm | >= 45 deg | 60.734 to 84.496 | 75.096 to 85.633 | 49.9 to 83.02 | 4.8996 | met |
| pm_gain_margin | >= 6 dB | 9.829 to 21.576 | 12.671 to 22.809 | 8.3992 to 20.648 | 2.3992 | met |
| pm_bridge_gm_cm | >= 6 dB | 8.7907 to 13.998 | 11.521 to 14.73 | 6.435 to 14.109 | 0.43499 | met |
| pm_bridge_gm_dm | >= 6 dB | 13.153 to 26.412 | 14.897 to 27.459 | 11.364 to 25.64 | 5.3645 | met |
| gain_ratio_p | 1.998 to 2.002 | 2.0002 | 2 | 2.0005 | 0.0015 | met |
| gain_ratio_n | 1.998 to 2.002 | 2.0002 | 2 | 2.0005 | 0.0015 | met |
| powerup_out_diff | <= 50 mV | 0.0036209 | 0.0033117 | 0.0044142 | 49.996 | met |
| onset_recovery_20k (stretch) | <= 35 us | 15.5 | 16.1 | 14.9 | 18.9 | met |
| onset_headroom_20k (stretch) | >= 0.2 V | 0.14759 | 0.16333 | 0.18795 | -0.05241 | missed |
| onset_recovery_1k (stretch) | <= 35 us | 0 | 0 | 0 | 35 | met |
| idle_offset | <= 10 mV | 0.44174 to 20.583 | - | - | -10.583 | missed |
| idle_power_mismatch | <= 12 mW | 9.3226 to 12.688 | - | - | -0.6876 | missed |
| click | <= 20 mV | 10.246 to 494.6 | - | - | -474.6 | missed |
| mode_departure | <= 20 mV | 201.6 | 175.1 | 217.8 | -197.8 | missed |
| flow_setup_violations | <= 0 | 0 | - | - | 0 | met |
| flow_hold_violations | <= 0 | 0 | - | - | 0 | met |
| flow_drv_violations | <= 0 | 0 | - | - | 0 | met |
| flow_check_setup | <= 0 | 0 | - | - | 0 | met |
| flow_drc_violations | <= 0 | 0 | - | - | 0 | met |
| flow_antenna_violations | <= 0 | 0 | - | - | 0 | met |
| cascode_sat_margin | >= 100 mV | 459.7 | 655.1 | 230.27 | 130.27 | met |
| vdd_absent_current | <= 10 uA | 0.021551 | 0.016508 | 0.060706 | 9.9393 | met |
| vsup_surge | <= 20 mA | 7.3404 | 4.9393 | 8.3194 | 11.681 | met |
<!-- rows: end -->

The drawn processor (processor run): drc, lvs and pex pass; processor_threshold (each
polarity at the processor's pins, ideal 10 uA bias sinks, 225 to 275 mV) 250.56 / 250.35 mV at tt, 250.05 / 249.94 mV at slow, 250.60 / 250.38 mV at fast.

### Efficiency model

`model/rebrail.va` (OpenVAF, continuous states only; docs/model.md) takes its gains,
threshold, hysteresis, headroom and quiescent currents from transistor block runs made in
the same command bench at the corner it runs. Sign-off run, bench `model` at tt: the
stepping tone (1 kHz, 200 ms at 5 mW and at 200 mW in turn, eleven steps, 20 ms decay)
gives 37.6 % (row efficiency_steps, at least 33 %); on the 80 mW sine the model gives 24.39 % against the transistor channel's 25.05 %
(row model_agreement, 0.66 points, at most 2); the model ran the same 3 ms record in 0.11 s of CPU against
117.5 s for the transistors (about 1000 times faster). Bench `closedform` (Gaussian audio of 15 dB
crest factor, 200,000 samples, seed 1; closed forms derived in docs/model.md): class B on
3.3 V 22.27 % (closed form 22.287 %), class G on 1.4 and 3.3 V 48.59 % (closed form 48.696 %).

## Curves

The curves of this section and their statements come from the curve runs (2026-12-23), after
the power amplifier's DC revision and the start-up hold.


![THD against output power](thd_power.png)

THD of V(OUTP)-V(OUTN) (harmonics 2 to 10) at 1 kHz against output power into 8 ohm, tt,
processor extracted (curve runs: `thd_pwr`, eleven levels; the threshold from `thresh`).
Below the threshold (63 mW at the nominal 251 mV) the channel is linear on the low rail:
0.034 % at 1 mW falling to 0.016 % at 55 mW. Above it the channel expands and the rail
switches to VDD (REQ_HI rises with the first expansion at attack 0): 0.012 % at 70 mW,
0.020 % at 80 mW, 0.0063 % at 300 mW.

![THD against frequency](thd_frequency.png)

THD at 10 mW against frequency, linear mode held by the select lines, low rail, tt (curve
runs: `thd_freq`): 0.0018 % at 20 Hz, 0.0075 % at 300 Hz, 0.024 % at 1 kHz, 0.073 % at
3 kHz, 0.25 % at 10 kHz and 0.50 % at 20 kHz. It rises about 20 dB a decade above 100 Hz,
as the amplifiers' loop gain falls (design review R9: 50.0 dB at 3 kHz and 39.5 dB at
10 kHz at tt, sign-off run, bench `pm`); the harmonics counted reach 200 kHz at the 20 kHz
point. No row of the specification limits THD away from 1 kHz.

![Efficiency against output power](efficiency.png)

Efficiency (output power over the power drawn from VDD, VSUP and DVDD) at 1 kHz, tt: the
transistor channel (curve runs: `thd_pwr`), the Verilog-A model at the same levels
(`docs/model_curve.py`), and a class-AB on 3.3 V with the channel's own quiescent current
(closed form; 19.1 mW of quiescent power at 3.3 V from the idle run). Transistors: 4.4 % at
1 mW, 18.8 % at 10 mW, 48.6 % at 55 mW on the low rail; at the rail switch it falls to 23.4 %
at 70 mW, then rises to 25.1 % at 80 mW, 34.8 % at 150 mW and 49.7 % at 300 mW. The model
lies within 0.34 point below (low rail, largest at 5 mW) to 0.98 point above (300 mW) the
transistors, 0.18 point above at 80 mW; it keeps the idle supply current under drive
(docs/model.md, section 5).

![Output waveforms across a mode change](mode_change.png)

OUTP, OUTN, their difference and VSUP across the entry to and the exit from expansion of the
80 mW tone, tt (curve run `thd_pwr` at 80 mW, the transient's own time points). The
common-mode departures at each change (201 mV in this run; row mode_departure, pending)
largely cancel in OUTP-OUTN.

![The drawn processor](layout.png)

The drawn processor (`layout/png.py` over `make layout`'s GDS).

## Measured statements

**Host VCM.** The channel needs VCM = 1.65 V +/- 1 %, held over the VDD range. A host whose
VCM follows VDD / 2 moves the threshold and every level by the VCM's ratio (curve runs:
`vcm_thresh`, `vcm_modes`, nominal netlist, tt devices and temperature):

| VDD | VCM | rising threshold + / - | linear level | expanded and clamped level | low-rail headroom at the threshold |
|---|---|---|---|---|---|
| 3.0 V | 1.65 V | 251.3 / 250.8 mV | 0.699 V | 0.198 V | 196 mV |
| 3.6 V | 1.65 V | 250.5 / 250.6 mV | 0.699 V | 0.198 V | 197 mV |
| 3.0 V | 1.50 V (VDD / 2) | 229.8 / 228.7 mV | 0.635 V | 0.180 V | 175 mV (to GND) |
| 3.6 V | 1.80 V (VDD / 2) | 272.2 / 272.2 mV | 0.763 V | 0.216 V | 92 mV (to the 1.4 V rail) |

So with VCM at VDD / 2 the threshold moves to 229.8 mV at 3.0 V and 272.2 mV at 3.6 V: on
the nominal netlist still inside 225 to 275 mV, but with under 5 mV left for the mismatch
spread (the row's 30 samples spread 242 to 259 mV about 251 mV at a fixed VCM), and the
0.2 V headroom is lost at both ends of the VDD range. The headroom column is the linear
halves' least distance to a rail just below the rising threshold (level +/- 2 x threshold).

**Headroom.** Below clipping, the least distance of an output to a rail measured in the
tone runs on their 0.5 us grid: 0.495 V at 10 mW, 0.219 V at 55 mW (linear, low rail),
0.198 V expanded (the clamp level) at 80 and 300 mW (curve runs `thd_pwr`, tt); the
expanded figure holds only between mode changes. At each entry to and exit from expansion
the outputs leave their levels for about 200 ns (row mode_departure, 175.1 to 217.8 mV,
final run) and come closer than 0.2 V to GND, which the specification rules out below
clipping: this requirement is unmet. At the nominal threshold the
linear halves reach 0.196 V (table above). Under mismatch the threshold spreads to 242 to
259 mV (row threshold) and the levels by a few mV: the least headroom in the R3 run
(`signoff sim signoff/rebrail.toml thd80 --corner tt --samples 5`) was 0.180 V.

**Output offset and pop.** On the nominal netlist the offset across the speaker at idle is
-0.0005 mV (curve run `idle`). Under mismatch (final run, bench `click`, 30 samples at tt)
its magnitude is 0.44 to 20.6 mV; the largest differential step through power-up and
power-down is 10.2 to 494.6 mV (the channel has no mute). Both are above the
project's design targets (10 mV and 20 mV) and on the pending list.

**Supply rejection** (curve runs `psrr`: linear mode, low rail, tt, an AC source on the
supply, 20 log10(1 V / |V|) at the outputs). On the nominal netlist the halves are matched,
so the differential figure is that of matched halves; the statement is the worst of 30
mismatch samples:

| supply | frequency | OUTP-OUTN, worst of 30 samples (median) | each output's common mode |
|---|---|---|---|
| VDD | 217 Hz | 59.2 dB (72.2 dB) | 44.0 dB |
| VDD | 1 kHz | 59.3 dB (71.9 dB) | 31.0 dB |
| VSUP | 217 Hz | 105.2 dB (121.0 dB) | 116.0 dB |
| VSUP | 1 kHz | 96.7 dB (111.8 dB) | 104.1 dB |

VDD ripple reaches the outputs mainly as common mode, through the preamp's output common
mode, which the amplifiers pass on (2.1 mV/V at 217 Hz, 9.5 mV/V at 1 kHz at the preamp's
vocm; an AC probe of the curve work, not kept); mismatch turns a part of it into a
differential signal.

**Idle power** (final run, bench `idle`): 9.71 mW at tt (curve run `idle`: VDD 2.82 mW + VSUP
6.89 mW + DVDD under 1 nW); 8.72 mW at slow and 11.19 mW at fast, each within the 12 mW limit (own row idle_power_corners). Each amplifier's
quiescent current is held by its loop: 2.19 / 2.13 / 2.16 mA at slow / tt / fast on the low
rail, 2.36 mA on the high rail at tt (one-amplifier runs, docs/review.md).

**VDD absent** (final run, bench `vdd_absent`): with VDD at 0 and the low rail held, the
channel draws 0.022 / 0.017 / 0.061 uA from VSUP at tt / slow / fast (own row
vdd_absent_current, at most 10 uA); each amplifier holds its output devices off from VSUP
below a VDD trip of 1.21 to 1.84 V (VSUP 1.4 V) or 1.65 to 2.22 V (VSUP 3.6 V) over the corners
(block bench pa_hold), and starts to let go at the same level. Start-up with VSUP already held
(design review of the DC revision, D4; final run):
the holds wait for stage 2's own bias current and let the output devices go one after the
other on slow ramps; the channel's largest VSUP current through VDD's return is 7.34 / 4.94 /
8.32 mA at tt / slow / fast (own row vsup_surge, at most 20 mA; 648 mA at tt before the fix).

## Controller

`rtl/controller.sv` through OpenROAD-flow-scripts to sky130hd (`flow/config.mk`: Yosys with
read_slang, CORNERS slow and fast: the kit's ss Liberty at -40 C and 1.60 V and ff at 100 C
and 1.95 V; `flow/constraint.sdc`: CLK at 1.1 MHz, the top of its 1 MHz +/- 10 %, the other
inputs asynchronous and bounded from the pin, 5 ns from the comparators to the selects and
REQ_HI). Final run, bench `flow` (the whole flow afresh in its run folder); the slacks with the
specification's 5 % derate (late paths x 1.05, early x 0.95, cell and net delays), without it
in brackets:

| figure | value |
|---|---|
| worst setup slack (slow / fast corner) | 1.230 / 3.619 ns (1.398 / 3.673) |
| worst hold slack (slow / fast corner) | 0.637 / 0.167 ns (0.670 / 0.178) |
| setup, hold, slew and capacitance violations | 0, 0, 0 |
| DRC (router; the kit's Magic deck over the GDS) | 0; 0 |
| antenna violations | 0 |
| comparators to selects and REQ_HI at slow (derated) | 3.52 ns |
| cells (logic + tap) | 272 (218 + 54) |
| cell area; die | 2,409 um2; 80 x 80 um (core 51.3 % used) |

The routed gate netlist (6_final.v) with the kit's functional cell models passes the
controller's own Icarus test: 95 passed, 0 failed (bench `gatesim`, same run). The four
cells whose platform layouts break the kit's licon.8a rule in Magic (a2111oi_0, buf_16,
clkdlybuf4s15_1, clkdlybuf4s18_1) are not used (`DONT_USE_CELLS`).

## Changes from the published design

The published design is "A speaker driver for a single phase supply class G & I" (sections
2 to 5, Table 2). Each change and its reason:

| what | published | here | reason |
|---|---|---|---|
| process and devices | 0.18 um 3.3 V N-well CMOS | SKY130 g5v0d10v5 MOS, res_high_po, cap_mim_m3_1 | the product's process; the 5 V devices stand the 3.6 V supply, with \|Vth\| 1.1 to 1.2 V at ss, -40 C |
| preamp gain | 6 dB, amplifiers of gain 2 | 0 dB preamp, amplifiers of gain 4 (overall 6 dB) | at 6 dB a full-scale u of 0.85 V would need the preamp's outputs to swing +/- 1.7 V |
| preamp input common mode | at the output CM | lowered to about 1.25 V by matched resistors to GND | the 5 V PMOS pair needs VDDmin - Vin,cm - Vsg >= 0.3 V at ss, -40 C (design review R4) |
| threshold definition | a fixed level on the processor's signal | VTH = VCM - 0.25 V + h/2 on v1, referred to u; the rising threshold is 250 mV of u, each polarity | the threshold row is defined on u at the pins; the comparators' hysteresis h is measured and folded in (design review R2) |
| VCM | VDD / 2 at a fixed 3.3 V supply | 1.65 V from the host's bandgap, held over 3.0 to 3.6 V | the threshold holds +/- 10 % at every corner while VDD moves +/- 9 %; the 0.2 V headroom of the low rail is absolute (section "Measured statements" gives what a VCM that follows VDD / 2 does) |
| clamp reference | the preamp's output CM | the same (a matched pair's midpoint, vocm), and every mux input has the same source resistance | design review R1 and R3: the expanded path has exactly twice the linear gain, and no switched load sits on VCM |
| bias | current bias circuit | constant-gm beta multiplier in weak inversion with start-up, I = n UT ln 8 / RS (7.3 / 10.3 / 13.9 uA at slow / tt / fast) | the specification's bias; in weak inversion the spread is T / RS instead of 1/(mobility RS^2) (-40 / +62 % in strong inversion) |
| output devices | PMOS 18500/0.3 um, NMOS 6000/0.35 um | PMOS 76 mm and NMOS 8 mm, unit arrays of 20/0.5 um, sized from the kit at ss, -40 C | 1.4 V rail on 5 V devices: 0.2 to 0.3 V of gate overdrive at the slow corner (design review R8) |
| compensation | nested Miller, the output devices' Cgs as the inner capacitor | nested Miller: an outer 8.9 pF MIM capacitor from the output to the first stage with a 5 kohm nulling resistor (7 pF across it); the loop checked in the bridge with both amplifiers joined | the phase margin in every state of both rails, and the bridge's common-mode loop (second review of the plan, case 2) |
| quiescent current | the active loads as current mirrors of the output devices, set open-loop (the published design's reference "Low-voltage class AB buffers with quiescent current control") | the same loads, plus a loop that senses the smaller output current and holds it against a threshold-referenced current | open-loop, the mirror chain and the constant-gm bias put 14.7 mW of idle at fast against the 12 mW limit (the review of the built specification, B2) |
| supply loss | not described | a hold powered from VSUP keeps both output devices off while VDD is below 1.2 to 2.2 V | with VDD gone and the rail held, the output stage drew 0.26 A (the review of the built specification, B1) |
| controller | comparators drive the switches directly | synthesisable SystemVerilog on DVDD: one-hot selects combinational from the comparators, attack and decay from pins, safe defaults without DVDD, placed and routed for sky130hd | a rail request with attack and decay (the rail-switching paper, "Dynamic Voltage Scaling for Series Hybrid Amplifiers", its power-supply switching algorithm); a defined state at power-up (design review R6) |
| rail | switched converter, 1.4 / 3.3 V | host's rail source: 1.4 V or VDD, 5 us delay, 20 / 50 us edges | the channel requests, the host switches; REQ_HI is a DVDD-level output |
| SNR | 83.6 dB | at least 86 dB at every corner | the specification's row; longer amplifier folding sinks for 1/f noise |

## Open items

What is not met is listed in `signoff/pending` with its figures and attempts (printed by
CI). Every binding row of the specification is met (final run). The specification's
headroom below clipping (no output within 0.2 V of a rail) is missed at the mode changes:
row mode_departure, 175.1 to 217.8 mV against 20 mV (section "Measured statements",
"Headroom"). Also open: the project's own design targets idle_offset (0.44 to 20.6 mV
against 10 mV, 30 samples), idle_power_mismatch (9.32 to 12.69 mW, two samples of 30 over
12 mW) and click (10.2 to 494.6 mV against 20 mV), the stretch row onset_headroom_20k (0.148
to 0.188 V against 0.2 V), one planted fault that the sign-off does not catch
(pa_nulling_resistor_missing) and the quiescent loop's range (iq_loop_range).
