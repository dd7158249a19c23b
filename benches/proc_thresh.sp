proc_thresh: rising expansion threshold at the processor's own pins, each polarity (row processor_threshold)
* The processor's own sign-off (signoff/processor.toml): the specification's threshold
* row (section 2) taken at the processor's pins, on the drawn and extracted processor,
* nominal netlist, at every corner, with the bias currents from ideal 10 uA sinks (the
* channel's row, bench thresh, runs the bias cell and 30 mismatch samples).
* A slow ramp of |u| in each polarity; the u at which the select lines change to
* expansion; untrimmed.
* The processor with both amplifiers' input networks on its outputs (R1: the taps
* carry their DC into Ri), each closed by an ideal amplifier that holds its summing
* node at REF as the power amplifier does, and the controller in d_cosim. u is read
* at the pins, inside the 0.5 uF coupling capacitors. The select lines cross 0.9 V, within
* the middle of DVDD's swing at every corner.
.include $ROOT/cells/processor.spice
.include $ROOT/benches/lib/controller.sp
* reltol 1e-3 here (the configuration sets 1e-4 for every deck): the rising threshold reads
* the same to 0.2 mV (tt: 250.73 / 250.25 mV at 1e-4, 250.72 / 250.06 mV at 1e-3, one run
* each of this ramp) in 2.6 times less time, which the 90 mismatch runs need
.option reltol=1e-3
* The transient starts from the DC operating point (supplies up, u = 0): the settled state
* itself. Started instead from a power-up with `uic`, the rising threshold still read 5 mV
* high 110 us later and 1 mV high 160 us later (the bias and the preamp's slow CM path
* settling), at two and a half times the cost. ngspice reaches this operating point by gmin
* stepping; a failed one would silently become a transient one, so the deck checks the state
* before the ramp (both select lines low, V1P and V1N within 50 mV of VCM) and voids the run
* otherwise. RST_N is released at 2 us.
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vdvdd dvdd 0 {dvdd}
Vrst rst_n 0 PWL(0 0 2u 0 2.1u {dvdd})
* operating-point hints for the preamp, which has more than one DC solution while the solver
* homes in (both outputs low or high): its tt operating point rounded, as benches/lib/nodeset_ch.sp
.nodeset v(xproc.v1p)=1.65 v(xproc.v1n)=1.65 v(xproc.xpre.xa)=1.25 v(xproc.xpre.xb)=1.25
.nodeset v(xproc.xpre.ya)=0.93 v(xproc.xpre.yb)=0.93 v(xproc.xpre.xpa)=2.02 v(xproc.xpre.xpb)=2.02 v(xproc.xpre.tail)=2.45
.nodeset v(xproc.xpre.pa)=1.6 v(xproc.xpre.pb)=1.6 v(xproc.xpre.la)=0.45 v(xproc.xpre.lb)=0.45 v(xproc.xpre.vbl)=1.53
.nodeset v(xproc.xpre.cd1)=1.0 v(xproc.xpre.cd2)=1.2 v(xproc.xpre.ct)=0.6 v(xproc.xpre.cms)=1.65 v(xproc.xpre.vcn)=1.64
.nodeset v(xproc.xpre.ni)=1.38 v(xproc.xpre.nsd)=1.45
* u: held at 0 to 5 us, brought to +0.215 V by 15 us, then the slow ramp of the row: +0.215 to
* +0.285 V at 2 mV/us (15 to 50 us; the comparator's 50 to 65 ns decision is 0.13 mV of u at this
* rate), 10 mV beyond each end of the row's 225 to 275 mV; back to 0 by 60 us (linear again),
* to -0.215 V by 70 us, and -0.215 to -0.285 V at 2 mV/us (70 to 105 us). Only the part around
* the limits is ramped slowly; a threshold outside it still reads correctly on the climb
* (below) or fails its measure (above).
Vsp sp 0 PWL(0 0 5u 0 15u 0.215 50u 0.285 55u 0.285 60u 0 65u 0 70u -0.215 105u -0.285)
Esn sn 0 sp 0 -1
* the coupling capacitors (charged to the pins' DC by the operating point)
Cinp sp inp 0.5u
Cinn sn inn 0.5u
Xproc inp inn vcm v3p v3n ref cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ ib1 ib2 ib3 vdd dvdd 0 processor
* the bias's 10 uA sinks
Ib1 ib1 0 10u
Ib2 ib2 0 10u
Ib3 ib3 0 10u
* each power amplifier's input network, as ideal resistors of pa_fb's values (Ri 9.95 kohm,
* Rf 60 kohm), so that the bench holds the processor alone (the processor's own sign-off);
* closed by an ideal amplifier that holds the summing node at REF: 100 dB, 10 MHz
* gain-bandwidth (1 mS into 16 pF), a unity buffer to the output
Rip v3p sump 9.95k
Rfp sump outp 60k
Gampp 0 oap ref sump 1m
Roap oap 0 100Meg
Coap oap 0 16p
Eoutp outp 0 oap 0 1
Rin v3n sumn 9.95k
Rfn sumn outn 60k
Gampn 0 oan ref sumn 1m
Roan oan 0 100Meg
Coan oan 0 16p
Eoutn outn 0 oan 0 1
Xctl cmp_p cmp_n rst_n selp_exp selp_clamp seln_exp seln_clamp cm_sel req_hi dvdd 0
+ ctl_cosim attack=0 decay=2
.control
set num_threads=1
save v(inp) v(inn) v(selp_exp) v(seln_exp) v(xproc.v1p) v(xproc.v1n) v(vcm)
tran 0.1u 105u 0 0.2u
* the operating point must be the linear, settled state (see above)
meas tran sel0 max v(selp_exp) from=2.5u to=5u
meas tran seln0 max v(seln_exp) from=2.5u to=5u
meas tran v1p0 find v(xproc.v1p) at=4u
meas tran v1n0 find v(xproc.v1n) at=4u
meas tran vcm0 find v(vcm) at=4u
let op_bad = (sel0 gt 0.3) + (seln0 gt 0.3) + (abs(v1p0 - vcm0) gt 0.05) + (abs(v1n0 - vcm0) gt 0.05)
if op_bad gt 0
  echo "error: the operating point is not the linear state: selects $&sel0 $&seln0 V, V1P $&v1p0 V, V1N $&v1n0 V"
  meas tran op_void when v(vdd)=1e6
  echo "op_void = $&op_void"
end
meas tran tp when v(selp_exp)=0.9 rise=1 from=5u
meas tran tn when v(seln_exp)=0.9 rise=1 from=62u
let upos = (v(inp) - v(inn)) / 2 * 1000
let uneg = (v(inn) - v(inp)) / 2 * 1000
meas tran rise_p find upos at=tp
meas tran rise_n find uneg at=tn
echo "rise_mv = $&rise_p"
echo "rise_mv = $&rise_n"
.endc
.end
