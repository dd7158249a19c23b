# The Rebrail efficiency model

`model/rebrail.va` is the channel as equations: the processor's modes, the two power
amplifiers' lines, headroom and clipping, the supply currents, the controller's attack and
decay and the benches' rail source. It gives efficiency over records that the transistor
channel cannot afford (specification section 2, rows efficiency_steps, model_agreement,
closed_form_class_b and closed_form_class_g). OpenVAF compiles it (`make model`:
build/model/rebrail.osdi); the command benches `model` (benches/model_cmd.py) and
`closedform` (benches/closedform_cmd.py) load it into ngspice with `pre_osdi`.

It is continuous time only, as OpenVAF needs: no cross, timer, transition, idtmod or
absdelay. Each event of the circuit is a state on an internal node, written with `ddt` and
smooth switches.

Figures on this page come from runs at tt on 2026-12-22, with the processor extracted:
`signoff sim signoff/rebrail.toml model closedform --corner tt`, which printed the same
figures as the three development runs before it (a copy of the configuration with the two
benches added); only the CPU times differ with the machine's load. The sign-off run of the
datasheet reruns both benches.

## 1. Equations

Notation: u = (V(INP) - V(INN)) / 2 is read at the pins. S(x, w) = (1 + tanh(x / w)) / 2
is a smooth switch. Every state is dimensionless, from 0 to 1.

**Processor: comparators and mode.** Each comparator is a Schmitt trigger with a time
constant:

    t_cmp dc_p/dt = S(u - vth_p + hyst_p c_p, w_u) - c_p
    t_cmp dc_n/dt = S(-u - vth_n + hyst_n c_n, w_u) - c_n

It rises when |u| passes vth and falls when |u| drops below vth - hyst. The mode
weights follow the controller's combinational selects:

    e_p = c_p (1 - c_n)    e_n = c_n (1 - c_p)    lin = 1 - e_p - e_n    e = e_p + e_n

Both comparators high at once keeps linear mode, as in rtl/controller.sv.

**Amplifiers.** Each half blends its mode lines:

    OUTP* = lin (vlin_p + glin_p u) + e_p (vexp_p + gexp_p u) + e_n vclamp_p
    OUTN* = lin (vlin_n - glin_n u) + e_n (vexp_n - gexp_n u) + e_p vclamp_n

Each half is then clipped, with smooth min and max, to the range
[headroom_lo, V(VSUP) - headroom_hi]. It drives its pin as an ideal source behind
rout (1 mohm).

**Supply currents.** i_p and i_n are the currents that the halves push into the load. The
half that sources the load current draws it from VSUP; the half that sinks it returns it to
GND. The quiescent currents are added on top:

    I(VSUP) = pos(i_p) + pos(i_n) + iq_vsup(k)
    I(VDD)  = iq_vdd(k)
    I(DVDD) = iq_dvdd
    iq(k)   = iq_lo + (iq_hi - iq_lo) k,    k = (V(VSUP) - vlow) / (vhigh - vlow), held to 0..1

**Controller: attack and decay.** A hold h with input x (0 to 1) obeys

    t_decay dh/dt = kh x (1 - h) - (1 - x) h,    kh = t_decay / t_hold

While x is high, h charges within t_hold (1 us). Once x falls, h decays from 1 with time
constant t_decay, so it stays above 1/e for exactly t_decay. With t_decay = 0 the hold is
x itself. Three states follow from it:

- The armed hold a takes x = e, the controller's "an expansion within the decay time".
- The attack timer obeys `t_attack dA/dt = armed (1 - A) - ka (1 - armed) A`, with
  armed = S(a - 1/e). It expires at A = 1 - 1/e, t_attack after the first expansion, and
  runs on whether or not the expansion lasts. A decay time without expansion clears it.
  With t_attack = 0 it has always expired.
- The request hold r takes x = fire = e x expired.

The request is REQ = 1 - (1 - S(r - 1/e)) (1 - fire). An expansion after the attack time
raises it at once, and it falls t_decay after the last such expansion, as in
rtl/controller.sv. REQ_HI, SELP_EXP and SELN_EXP are these weights times V(DVDD).

**Rail source** (benches/lib/rail.sp). Two slew-limited followers,
`dy/dt = x / (tau sqrt(x^2 + w_f^2))` with x = target - y, move y toward its target at
1 / tau:

- The delay: y_d follows REQ with tau = 2 t_delay, so it crosses 1/2 t_delay after REQ
  changes.
- The edge: the ramp r follows S(y_d - 1/2) with tau = t_rise rising and t_fall falling.

The rail is `V(VRAIL) = vlow + (vhigh - vlow) r`, behind r_rail. Each follower with
tau = 0 is y = target, so the rail is then instant. In the model bench, the rail source's
10 uF with 10 mohm of ESR sits at VRAIL and an ammeter runs from VRAIL to VSUP, as in
benches/lib/testbed.sp.

**Smoothing** (numerical, not figures of the circuit):

| parameter | value | what it smooths |
|---|---|---|
| w_u | 0.1 mV of u | the comparators |
| w_s | 1e-3 | the delayed request |
| w_f | 1e-2 | where a rail follower settles (a 0.2 us tail on a 20 us edge) |
| w_h | 1e-6 | a hold's release (0.2 us at 20 ms) |
| w_v | 1 mV | the clipping |
| w_i | 1 uA | which half draws from VSUP |

A check of the timing on the model alone, outside the benches (a 200 mW burst for 10 ms,
then 5 mW):

- REQ rose with the first expansion, at u = 251.3 mV.
- VSUP left the low rail 6.3 us after REQ: the 5 us delay, then the edge through the 0.1 ohm
  and the 10 uF.
- VSUP fell to 1.45 V 54.8 us after REQ fell.
- REQ fell 20.0 ms after the last expansion.
- With t_attack = 200 us, REQ rose 200.6 us after the first expansion.

## 2. Where each parameter comes from

The bench `model` reads every block figure from transistor runs in its own run folder, at
the corner it runs. The processor in those runs is the extracted one, from
$SIGNOFF_NETLIST. No figure is typed in, cached or shared with another bench. Values are
at tt, from the model run named above.

| parameter | meaning | source | tt |
|---|---|---|---|
| vth_p, vth_n | rising threshold in u, each polarity | block run `threshold`: the processor with both amplifiers' input networks on ideal amplifiers and the controller in d_cosim (as benches/thresh.sp). u at the pins ramps at 2 mV/us; the u where the expansion select rises | 251.35 / 250.51 mV |
| hyst_p, hyst_n | hysteresis in u | the same run, ramped back down: the threshold less the u where the select falls | 23.47 / 22.78 mV |
| glin_p, glin_n, vlin_p, vlin_n | linear lines of OUTP and OUTN | block run `channel`: the channel into 8 ohm, select lines held by sources, u ramped -0.2 to 0.2 V at the pins on the high rail; a straight-line fit | 2.0006, 2.0042; 0.6971, 0.7011 V |
| gexp_p, vexp_p, vclamp_n | expand + lines | the same run, expand + held, u 0.25 to 0.45 V | 4.0067; 0.1948 V; 0.1979 V |
| gexp_n, vexp_n, vclamp_p | expand - lines | the same run, expand - held, u -0.25 to -0.45 V | 4.0078; 0.1943 V; 0.1978 V |
| headroom_hi, headroom_lo | least distance to VSUP and to GND when clipped | the same run, linear mode on the low rail with u = +/-0.45 V: both halves clip, at 149 mA in the load | 0.058 V, 0.147 V |
| iq_vdd_lo, iq_vsup_lo, iq_dvdd | quiescent currents on the low rail | the same run, idle in linear mode, VSUP = vlow, averaged over 250 to 300 us of the transient | 0.7705 mA, 5.257 mA, 25 pA |
| iq_vdd_hi, iq_vsup_hi | quiescent currents on the high rail | the same run, VSUP = VDD, averaged over 400 to 450 us | 0.7705 mA, 8.872 mA |
| t_attack, t_decay | attack and decay | rtl/controller.sv's count for the codes that benches/thd80.sp sets (ATTACK 0, DECAY 2), over the 1 MHz clock of benches/lib/controller.sp | 0, 20 ms |
| t_delay, t_rise, t_fall, r_rail | rail source | benches/lib/rail.sp (its capacitor and ESR too) | 5 us, 20 us, 50 us, 0.1 ohm |
| vlow, vhigh | the rails | the corner: {vlow} and {vdd} | 1.4 V, 3.3 V |
| t_cmp | decision time of comparator and selects | the model's default, 50 ns: the comparators' 50 to 65 ns decision (benches/thresh.sp). Not measured by the bench; at 1 kHz it moves no figure | 50 ns |

The run writes the `.model` line it used to model_params.txt in its run folder. It stops
if a block run fails, if a mode was not held (a gain more than 5 % from 2 or 4, an idle
output not near 0.7 V), or if the outputs did not clip.

## 3. The model bench's figures

The same command first runs the transistor channel on benches/thd80.sp as it stands and
reads it with benches/thd.py and the thd80 bench's arguments. It then runs the model on the
same record: the same transient, and at the pins the same tone that the 0.5 uF and 20 kohm
input network passes. benches/thd.py reads both. At tt:

| figure | model | transistors |
|---|---|---|
| 80 mW, 1 kHz: efficiency | 24.387 % | 25.051 % |
| output power | 79.88 mW | 80.18 mW |
| power drawn (VDD, VSUP, DVDD) | 327.55 mW | 320.06 mW |
| CPU time of the 3 ms record | 0.113 s | 103.3 s (914 times the model's) |

- **agreement_80mw_points = 0.664** (row model_agreement, at most 2).
- The model draws 7.5 mW more than the transistors, about 2.3 mA from the 3.3 V rail. It
  adds the whole idle VSUP current (8.87 mA on the high rail) to the load current. In the
  class-AB output stage, the device that does not conduct gives up part of its quiescent
  current under drive. The model therefore reads low: it is the pessimistic side of the
  transistors.

**step_efficiency_pct = 37.566** (row efficiency_steps, at least 33). The run:

- A 1 kHz tone at the pins, 200 ms at 5 mW and 200 ms at 200 mW in turn: twelve levels and
  eleven steps over 2.4 s. Each level is set by the 6 dB gain (a differential output of
  4u), and the steps fall at whole cycles.
- ATTACK 0, DECAY 20 ms, VDD 3.3 V, the rail source of the benches.
- Efficiency is the energy into 8 ohm over the energy drawn from VDD, VSUP (at the pin) and
  DVDD, over the whole record.
- The mean output was 102.42 mW and the mean power drawn 272.64 mW: VSUP 270.10 mW, VDD
  2.54 mW, DVDD 0.05 nW.
- The bench checks the rail 190 ms into every level: low at each 5 mW level, after the
  20 ms hold, and high at each 200 mW level.
- CPU: 5.1 s for the 2.4 s record.

The whole bench took about 2.8 CPU-minutes: the two block runs (21 s and 36 s), the
transistor run and the model runs. The transistor run is most of it. CPU times move with the
machine's load: three runs of the same bench on a shared machine gave the transistor run 81
to 103 s, and every figure other than the times repeated to the last digit.

## 4. The closed forms, and the model in its closed-form settings

**Assumptions.** Gaussian audio of rms sigma, differential, into a bridge of R = 8 ohm:
p(v) = exp(-v^2 / 2 sigma^2) / (sqrt(2 pi) sigma) ("A speaker driver for a single phase
supply class G & I", section 2, equation (1)). With zero headroom and zero quiescent
current:

- The load current v / R flows from the rail V through the sourcing half and back to GND
  through the sinking half.
- The power drawn is V |v| / R.
- The power delivered is v^2 / R.
- Crest factor 15 dB on a 3.3 V differential peak: sigma = 3.3 / 10^(15/20) = 0.58685 V.

**Class B**, rail V_H = 3.3 V:

    E[v^2] = sigma^2,  E|v| = sqrt(2/pi) sigma
    eta_B = sigma^2 / (V_H sqrt(2/pi) sigma) = sqrt(pi/2) / CF = 1.25331 / 5.62341 = 22.287 %

**Class G**, rails V_L = 1.4 V and V_H = 3.3 V, switching at the low rail's limit. The limit
on the bridge is L = V_L: with zero headroom each half swings from 0 to V_L about V_L / 2,
in opposite phase. The tail of |v| beyond L is

    E[|v|; |v| > L] = sqrt(2/pi) sigma g,    g = exp(-L^2 / 2 sigma^2) = exp(-2.8456) = 0.05810

so

    eta_G = sigma^2 / (sqrt(2/pi) sigma (V_L (1 - g) + V_H g))
          = 0.58685 / (0.79788 (1.4 + 1.9 x 0.05810)) = 48.696 %

The published design's own figures (its equations (3) to (8): 38.3 % for class G and
16.99 % for class AB) keep 0.2 V of headroom. They switch at 1 V and stop integrating at
2.9 V, so they are not these.

**The model's closed-form settings** (benches/closedform_cmd.py):

- gains 2 and 4, vlin = V_L / 2, vexp = vclamp = 0;
- vth = V_L / 4, so a linear half reaches V_L just where the mode changes;
- no hysteresis and t_cmp = 0;
- zero headroom and zero quiescent currents;
- t_attack = t_decay = t_delay = t_rise = t_fall = 0, r_rail 1 uohm and no capacitor.

Every state is then algebraic and the rail follows the signal sample by sample. The power
drawn is V_rail(v) |v| / R at every instant, which is the closed form's integrand. Class B
holds the rail: the model's low rail is set to V_H.

**The record.** tests/cases/gauss_audio.py makes it in the run folder:

- 200,000 independent Gaussian samples at 48 kHz from numpy's PCG64 generator, seed 1;
- the rms is 15 dB under a full scale of 1.65 V of differential input (3.3 V out);
- each sample is held until the next (XSPICE filesource, amplstep);
- the transient takes one step a sample.

Also printed: the same arithmetic done on the record's samples (`*_samples_pct`). It tells
the record's sampling apart from the model.

| row | closed form | the record's samples, seed 1 | model, seed 1 | model, seed 2 | limit |
|---|---|---|---|---|---|
| closed_form_class_b | 22.287 % | 22.283 % | 22.269 % | 22.320 % | 22.3 +/- 0.5 % |
| closed_form_class_g | 48.696 % | 48.608 % | 48.588 % | 48.717 % | 48.7 +/- 0.5 % |

- Seed 1 is the bench's own run named above.
- Seed 2 is the same script run once outside signoff, with the tt settings:
  `SIGNOFF_DIR=build/dev/seed2 SIGNOFF_VDD=3.3 SIGNOFF_VLOW=1.4 SIGNOFF_DVDD=1.8 python3 benches/closedform_cmd.py --seed 2`.
- The two seeds agree within 0.051 point (class B) and 0.129 point (class G), against
  0.2 point asked.
- The model lies within 0.02 point of its record's own arithmetic. The difference is the
  clipping's smoothing: the clamped half sits w_v / 2 = 0.5 mV above 0 V.
- CPU: about 2 s for each case.

## 5. What the model leaves out

- **Quiescent current under drive.** The VSUP quiescent current stays the idle current
  under drive. Section 3 shows what that costs at 80 mW: 0.66 point, on the pessimistic
  side.
- **Gains and levels.** They come from slow ramps on the high rail. The common-mode spikes
  at the mode changes (docs/failures.md, F4) and the outputs' small signal-dependent
  departures are not in the model.
- **Clipping.** It uses one headroom per side, measured at about 150 mA on the low rail. The
  drop across the output devices at other currents is not modelled.
- **Input network.** The model reads u at the pins. The benches give it the tone that the
  input network passes; the network itself is not in the model.
- **The model bench's rows are at tt only** (the locked rows say so). At another corner,
  the block runs would take that corner's figures.
