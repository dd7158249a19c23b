psrr: supply rejection from VDD and from VSUP at 217 Hz and 1 kHz, linear mode, low rail (datasheet)
* A measurement bench of signoff/curves.toml (no row). An AC source of 1 V on one supply at a
* time, VDD or VSUP, the other supplies quiet; V(OUTP)-V(OUTN) referred to 1 V of ripple:
* rejection = 20 log10(1 V / |V(OUTP)-V(OUTN)|). Also each output alone and the outputs'
* common mode, which the speaker does not hear (benches/curves/psrr.py prints them all).
* The operating point is held as the noise bench holds it (benches/noise.sp): linear mode by
* the select lines at 0 V, VSUP an ideal source at the low rail (the rail request does not
* move), the pins at AC ground by a balanced source at their DC, VCM Rb / (Rb + Rf), without
* the 0.5 uF coupling capacitors (under signoff's ngspice settings Newton does not converge on
* the whole channel at every corner, and the transient fallback leaves 0.5 uF capacitors
* charged at random; docs/failures.md), and a transient fallback of 200 us. psrr.py stops when
* the outputs are not at their linear levels. Without the capacitors the pins see zero source
* impedance, against 1.5 kohm (217 Hz) and 0.32 kohm (1 kHz) of 0.5 uF from an ideal source.
* On the nominal netlist the two halves differ only by the drawn processor's extraction, so
* the differential figure is that of a matched pair; mismatch lowers it (run with --samples).
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/nodeset_ch.sp
.options sparse
Vdd vdd 0 DC {vdd} AC 0
Vdvdd dvdd 0 {dvdd}
Vcm vcm 0 {vcm}
Vsup vsup 0 DC {vlow} AC 0
.param vpin = {vcm*62.5/82.5}
Vinp inp 0 {vpin}
Vinn inn 0 {vpin}
Xch inp inn vcm outp outn cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ vdd vsup dvdd 0 channel
* linear mode
Vsel1 selp_exp 0 0
Vsel2 selp_clamp 0 0
Vsel3 seln_exp 0 0
Vsel4 seln_clamp 0 0
Vsel5 cm_sel 0 0
Rload outp outn 8
.control
set num_threads=1
* if Newton, gmin and source stepping all fail, ngspice falls back to a transient operating
* point: 200 us, long enough for the bias and the preamp to start (as benches/noise.sp)
optran 1 1 1 0.2u 200u 0
op
let opp = v(outp)
let opn = v(outn)
echo "$&opp $&opn" > op.txt
set wr_singlescale
set wr_vecnames
* 1 V of ripple on VDD, then on VSUP; the complex outputs at 217 Hz, 608.5 Hz and 1 kHz (three
* points: ngspice's `ac lin 2 217 1000` gives the first point only)
alter vdd ac=1
ac lin 3 217 1000
let op_re = real(v(outp))
let op_im = imag(v(outp))
let on_re = real(v(outn))
let on_im = imag(v(outn))
wrdata psrr_vdd.dat op_re op_im on_re on_im
alter vdd ac=0
alter vsup ac=1
ac lin 3 217 1000
let op_re = real(v(outp))
let op_im = imag(v(outp))
let on_re = real(v(outn))
let on_im = imag(v(outn))
wrdata psrr_vsup.dat op_re op_im on_re on_im
.endc
.end
