proc_dc: the processor's output levels in each mode, with ideal amplifiers (R1)
* The processor with both amplifiers' input networks (pa_fb), each closed by an ideal
* amplifier that holds its summing node at REF, selects held in each mode by DC
* sources, the bias's sinks ideal. A DC sweep of u through the pins (directly, no
* coupling capacitors) gives each output's level at u = 0 and its gain in each mode,
* and the expanded-to-linear gain ratio (design 2.000 to 0.1 %, R1).
.include $ROOT/cells/processor.spice
.include $ROOT/benches/blocks/proc_nodeset.sp
Vdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vcm vcm 0 {vcm}
* the pins sit at the preamp's input CM (Rb); drive u about it
.param vpin = {0.758*vcm}
Vu u 0 0
Binp inp 0 V = vpin + v(u)
Binn inn 0 V = vpin - v(u)
Xproc inp inn vcm v3p v3n ref cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ ib1 ib2 ib3 vdd dvdd 0 processor
Ib1 ib1 0 10u
Ib2 ib2 0 10u
Ib3 ib3 0 10u
Xfbp v3p sump outp 0 pa_fb
Eampp outp 0 ref sump 1e5
Xfbn v3n sumn outn 0 pa_fb
Eampn outn 0 ref sumn 1e5
Vsp selp_exp 0 0
Vsc selp_clamp 0 0
Vne seln_exp 0 0
Vnc seln_clamp 0 0
Vcs cm_sel 0 0
.control
set num_threads=1
* linear
dc vu -0.02 0.02 0.01
let gl_p = (v(outp)[4] - v(outp)[0]) / 0.04
let gl_n = (v(outn)[4] - v(outn)[0]) / 0.04
let lp = v(outp)[2]
let ln = v(outn)[2]
let rl = v(ref)[2]
echo "lin_outp_v = $&lp"
echo "lin_outn_v = $&ln"
echo "lin_gain_p = $&gl_p"
echo "lin_gain_n = $&gl_n"
echo "ref_lin_v = $&rl"
* expand+: amp P on v1n, amp N on vocm, REF on VREF_EXP
alter vsp dc={dvdd}
alter vnc dc={dvdd}
alter vcs dc={dvdd}
dc vu -0.02 0.02 0.01
let ge_p = (v(outp)[4] - v(outp)[0]) / 0.04
let ep = v(outp)[2]
let en = v(outn)[2]
let re = v(ref)[2]
let ratio = ge_p / dc1.gl_p
echo "exp_outp_v = $&ep"
echo "exp_outn_clamp_v = $&en"
echo "exp_gain_p = $&ge_p"
echo "ref_exp_v = $&re"
echo "gain_ratio = $&ratio"
.endc
.end
