# Rebrail

Rebrail is a single-supply class-G speaker-driver channel for the audio path of a
SKY130 mobile baseband chip. One H-bridge drives an 8 ohm speaker from positive rails
only; a hard-limit expand-and-compress processor lets each half swing against a
0.2 V floor, so the amplifier rail VSUP can stay at 1.4 V for quiet audio and is
requested up to VDD (3.0 to 3.6 V) for loud passages. It follows the published
0.18 um design "A speaker driver for a single phase supply class G & I" (Journal of
Semiconductors 32(3), 2011), redrawn for SKY130's 5 V devices (g5v0d10v5 MOS,
res_high_po, cap_mim_m3_1), with a SystemVerilog controller that sets attack and
decay from pins.

## Block diagram

```
 INP -||-+                      processor (VDD)                      power amplifiers
 INN -||-+-> preamp --v1p/v1n--> divider --v2p/v2n--+                 (VDD / VSUP)
  0.5uF   20k/20k      |   \                         +--> mux3_p --v3p--> amp P --> OUTP
          0 dB, FD     |    +-> clamp pair -- vocm --+--> mux3_n --v3n--> amp N --> OUTN
          CMFB to VCM  +--> comparator x2 <-- VTH     (v2, v1 via Rs, vocm) ^  ^     | 8 ohm
 VCM ------+--> ladder --+-- VTH, VREF_LIN, VREF_EXP --> mux2 --REF--------+--+ OUTN-+
                              | CMP_P, CMP_N (DVDD)       ^ select lines (DVDD)
                              v                           |
                     controller (SystemVerilog, DVDD) ----+--> REQ_HI --> rail source --> VSUP
                     CLK RST_N ATTACK[1:0] DECAY[1:0]
 bias (constant-gm, weak-inversion beta multiplier, start-up, VDD) --> 10 uA sinks (tt)
```

Linear mode: OUTP = 0.7 + 2u, OUTN = 0.7 - 2u, u = (V(INP) - V(INN))/2. Above the
250 mV threshold one half doubles its gain about 0.2 V (OUTP = 0.2 + 4u) while the
other clamps at 0.2 V, and REQ_HI asks for the high rail. The differential output is
2 (V(INP) - V(INN)) in every mode.

## Results

Figures from the final run (`.ci/run` on a clean clone of commit 6e1eab8, 2026-12-23, 8 cores,
empty HOME, nothing else running, 1372 s and 137 CPU-minutes, within CI's 1800 s and 180
CPU-minutes): `make test`, that is the measurement tests, `signoff run signoff/processor.toml`
beside `signoff run signoff/rebrail.toml`, every channel bench on the drawn and extracted
processor, and the planted faults; `build/signoff/rebrail/spec/values.csv` of that run. The
commit carries the power amplifier's DC revision and the start-up hold of the design review of
the DC revision (`docs/review.md`, "Review of the DC revision"). The commits after it change documents, comments and two measurement tests' own inputs (`make test-measure` on the last commit: 272 passed). The datasheet, `docs/datasheet.md`, gives every row
with its margin, the curves and the measured statements. tt: typical, 27 C, VDD 3.3 V; slow:
ss, -40 C, VDD 3.0 V, high R and C; fast: ff, 85 C, VDD 3.6 V, low R and C. Every row below ran
with the processor extracted (capacitance only) beside the schematic bias and power
amplifiers, which are not drawn; signoff's table calls this "on the schematic" because those
cells have no layout. The last line of `signoff run signoff/rebrail.toml` is `SIGNOFF OPEN`:
not signed off; what is open is listed in `signoff/pending`. The drawn processor's own run
ends `SIGNOFF PASS`.

| row (specification) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| thd_10mw: THD, 1 kHz, 10 mW, low rail | <= 0.05 % | 0.024 % | 0.033 % | 0.022 % | met |
| thd_80mw: THD, 1 kHz, 80 mW, expanded, high rail | <= 1 % | 0.0149 % | 0.0123 % | 0.0107 % | met |
| phase_margin: each amplifier, five states (worst) | >= 45 deg | 58.9 deg | 73.4 deg | 48.2 deg | met |
| threshold: rising, each polarity, 30 mismatch samples (range) | 225 to 275 mV | 243.6 to 259.4 mV | 242.4 to 259.4 mV | 244.0 to 258.8 mV | met |
| snr: 20 Hz to 20 kHz, referred to 1 Vrms | >= 86 dB | 90.6 dB | 91.0 dB | 90.35 dB | met |
| idle_power: low rail, VDD 3.3 V, transient | <= 12 mW | 9.71 mW | - | - | met (tt only) |
| efficiency_steps: 1 kHz tone stepping 5 / 200 mW, 20 ms decay (model) | >= 33 % | 38.4 % | - | - | met |
| model_agreement: 80 mW sine, model against transistors | <= 2 points | 0.18 points | - | - | met |
| closed_form_class_b: Gaussian audio, 15 dB crest, 3.3 V (model) | 22.3 +/- 0.5 % | 22.27 % | - | - | met |
| closed_form_class_g: the same, 1.4 and 3.3 V (model) | 48.7 +/- 0.5 % | 48.59 % | - | - | met |
| thd_300mw (stretch) | <= 1 % | 0.0063 % | - | - | met (tt only) |
| efficiency_12mw (stretch) | >= 20 % | 20.9 % | - | - | met (tt only) |

The drawn processor (`signoff run signoff/processor.toml`, same run): 419.2 x 681.8 um,
285,800 um2; drc, lvs and pex pass; processor_threshold (each polarity, ideal 10 uA bias
sinks, 225 to 275 mV) 250.56 / 250.35 mV at tt, 250.05 / 249.94 mV at slow, 250.60 /
250.38 mV at fast.

![The drawn processor](docs/layout.png)

The drawn processor (`docs/layout.png`, drawn by `layout/png.py` from `make layout`'s GDS):
preamp with its common-centroid input pair, divider and ladder as interleaved unit
resistors with dummies, two comparators mirrored about their axes, the muxes' switches in
one orientation, wired in straight metal.

The project's own rows, from the same run:

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| controller_test: failed checks of the controller's Icarus test (95 checks) | 0 | 0 | - | - | met |
| pm_bridge_cm: bridge common-mode loop, five states (worst) | >= 45 deg | 63.4 deg | 78.7 deg | 51.8 deg | met |
| pm_bridge_dm: bridge differential loop, five states (worst) | >= 45 deg | 60.7 deg | 75.1 deg | 49.9 deg | met |
| pm_gain_margin: each amplifier, five states (worst) | >= 6 dB | 9.8 dB | 12.7 dB | 8.4 dB | met |
| pm_bridge_gm_cm: bridge common-mode loop gain margin (worst) | >= 6 dB | 8.8 dB | 11.5 dB | 6.4 dB | met |
| pm_bridge_gm_dm: bridge differential loop gain margin (worst) | >= 6 dB | 13.2 dB | 14.9 dB | 11.4 dB | met |
| gain_ratio_p / gain_ratio_n: expanded-to-linear gain (R1) | 2.000 +/- 0.1 % | 2.0002 | 2.0000 | 2.0005 | met |
| powerup_out_diff: output difference through power-up (R6) | <= 50 mV | 0.0036 mV | 0.0033 mV | 0.0044 mV | met |
| idle_offset: output offset at idle, 30 mismatch samples (F3) | <= 10 mV | 0.44 to 20.6 mV | - | - | missed, pending |
| idle_power_mismatch: idle power, 30 mismatch samples (F3) | <= 12 mW | 9.32 to 12.69 mW | - | - | missed, pending |
| click: largest output difference, power-up and power-down, 30 samples (F3) | <= 20 mV | 10.2 to 494.6 mV | - | - | missed, pending |
| mode_departure: outputs' departure at the 80 mW tone's mode changes (F4) | <= 20 mV | 201.6 mV | 175.1 mV | 217.8 mV | missed, pending |
| idle_power_corners: idle power at every corner (B2) | <= 12 mW | 9.71 mW | 8.72 mW | 11.19 mW | met |
| vdd_absent_current: channel's VSUP current 5 s after VDD has gone, low rail held (B1) | <= 10 uA | 0.022 uA | 0.017 uA | 0.061 uA | met |
| vsup_surge: channel's largest VSUP current through VDD's return, low rail held (D4) | <= 20 mA | 7.34 mA | 4.94 mA | 8.32 mA | met |
| cascode_sat_margin: stage 1's cascodes, least Vds - Vdsat (B5) | >= 100 mV | 460 mV | 655 mV | 230 mV | met |
| onset_recovery_20k (stretch, R5) | <= 35 us | 15.5 us | 16.1 us | 14.9 us | met |
| onset_headroom_20k (stretch, R5) | >= 0.2 V | 0.148 V | 0.163 V | 0.188 V | missed, pending |
| onset_recovery_1k (stretch, R5) | <= 35 us | 0 us | 0 us | 0 us | met |
| flow_setup_slack / flow_hold_slack: routed controller, worst of ss -40 C and ff 100 C, 5 % derate (without it: 1.398 / 0.178 ns) | >= 0 ns | 1.230 / 0.167 ns | - | - | met |
| flow violations: setup, hold, slew and capacitance, check_setup, DRC (router and Magic), antenna | 0 each | 0 each | - | - | met |
| gatesim_failures: the routed gate netlist through the controller's own test (95 checks) | 0 | 0 | - | - | met |
| faults: planted faults caught by the sign-off (tests/faults) | every one | 4 of 5 (channel 3 of 4, processor 1 of 1) | - | - | the nulling resistor's fault a listed miss (pending) |

![Output waveforms](docs/waveforms.png)

Output waveforms at 10 mW (low rail) and 80 mW (expanded at the peaks, high rail), tt,
from the tone files of the first cut's CI run's thd10 and thd80, schematic netlists
(plotted by `benches/plot_demo.py`; `make demo` redraws it from this commit). The short
common-mode dips at each mode change (row mode_departure, F4) largely cancel in V(OUTP)-V(OUTN).

Output levels (bench `modes`, each mode held, the sign-off run of the first cut's review):
linear 0.699 / 0.700 / 0.698 V, expanded 0.198 / 0.199 / 0.196 V and clamped 0.198 / 0.199 /
0.196 V at tt / slow / fast (design 0.7 V and 0.2 V); not reread from the revision run.

The power amplifier's DC revision (revision run; `docs/review.md`): each amplifier's quiescent
current is held by a loop that senses the smaller of the output devices' currents against a
threshold-referenced current, 2.19 / 2.13 / 2.16 mA at slow / tt / fast (was 1.42 / 2.29 /
3.42 mA, set open-loop); a hold powered from VSUP keeps both output devices off while VDD is
absent (trip 1.2 to 2.2 V); stage 1's PMOS cascodes are biased from a replica of the load. The
revision left a 650 mA, 0.35 us surge from VSUP at every start-up with the rail already held
(both output devices on together); since the design review of the DC revision (D4) the hold
keeps both output devices off until stage 2 has its own bias current and then lets A and B go
one after the other on slow ramps: the channel's largest VSUP current through VDD's return is
7.34 / 4.94 / 8.32 mA at tt / slow / fast (own row vsup_surge, at most 20 mA) and through VDD's
rise in powerup 7.33 / 4.93 / 8.33 mA (`signoff sim` of powerup at each corner on commit
80da481); before, on commit 9a6582c, 648 mA at tt and 653 / 296 / 741 mA (Rebrail design failures, "Supply surge at start-up (D4)").

## Set-up and use

Tools the project needs, on this kind of machine: ngspice 45 with XSPICE d_cosim and
Icarus Verilog 13 (`ivlng`), the SKY130A kit under `$PDK_ROOT`, Python 3 with pip, GNU
make, Magic and Netgen (signoff's drc, lvs and extraction), KLayout and a Python with its
`klayout` module in `$PYTHON_EXE` (the layout script), OpenVAF (the Verilog-A model),
OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys (the controller's flow), and
`signoff`, the project's sign-off tool. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
the pending list, `signoff/pending`, which CI prints.

Two commands do all set-up on a fresh machine and run the work:

    make setup demo     # the main job: the channel at 10 mW and 80 mW at tt
    make setup test     # the tests: measurement tests, the controller's own test, the mult check and both signoff runs

`make demo` draws and extracts the processor (`make layout`), runs the tone deck of `thd10`
and `thd80` at 10 mW and 80 mW at tt (bench `thd_pwr` of `signoff/curves.toml`, which has no
rows, so a pending own row does not stop the demo; a failed simulation does), prints THD,
the output DC of each mode and the expanded-to-linear gain ratio, and writes
`build/demo/waveforms.png`. `make test` is what `.ci/run` calls: the tests of the
measurement scripts (`make test-measure`, pytest on synthetic inputs), the controller's own
test, the mult check, `signoff run signoff/processor.toml` (the drawn processor: drc, lvs, pex,
its threshold row and its planted layout fault) and `signoff run signoff/rebrail.toml` (every
row of the channel with the processor extracted, the model's rows, the controller's flow and
its gate netlist's test, and the planted faults: each a patch under `tests/faults/` that the
sign-off applies to a copy of the project and must catch). `make datasheet` reruns the datasheet's curves (about 20 minutes on
3 cores; not part of CI).

While designing, one bench at one corner:

    signoff sim signoff/rebrail.toml thd10 --corner tt

## Layout of the repository

- `cells/` one block a file (SPICE subcircuits, ports in the architecture's order);
  `processor.spice`, `poweramp.spice` and `channel.spice` are the levels above, which
  the benches include.
- `layout/processor.py` draws the processor with `klayout.db` (`make layout`:
  build/layout/processor.gds, never committed); `layout/merge_fingers.py` makes the netlist
  the benches simulate from signoff's extraction; `layout/png.py` draws `docs/layout.png`.
- `model/` the Verilog-A efficiency model (`make model`, OpenVAF); its benches
  `benches/model_cmd.py` and `benches/closedform_cmd.py`, its equations and closed forms in
  `docs/model.md`.
- `flow/` the controller through OpenROAD-flow-scripts to sky130hd (`make flow`; the benches
  `flow` and `gatesim` run it in sign-off and run the gate netlist through the controller's
  own test).
- `rtl/` the controller and its own Icarus test; `benches/` the decks and their
  Python post scripts, `benches/lib/` the shared bench parts (rail source, input
  network, controller in d_cosim, test bed), `benches/blocks/` block benches.
- `signoff/` the configurations (`rebrail.toml`, the channel; `processor.toml`, the drawn
  processor; `blocks.toml`, block benches), the locked limits' copies and `pending`.
- `tests/` the sign-off step of `make test`; `measure/`, the tests of the measurement
  scripts (their made-up reports and netlists in `tests/cases/`); `faults/`, the planted faults
  (deliberate test bug patches, listed as `[[fault]]` in the sign-off configurations);
  `check_mult.py` (every multi-unit device has `mult` equal to `m`; its test input in
  `tests/cases/`) and `cpu_share.py`, each bench's share of the run's simulation time (printed
  by CI).
- `docs/` the datasheet (`datasheet.md`; its curves by `make datasheet` from the benches of
  `signoff/curves.toml` and `benches/curves/`, drawn by `docs/curves.py`; its row table by
  `docs/datasheet_table.py`), the model (`model.md`), the review table (`review.md`), the
  design failures (`failures.md`) and plots.
