vcm_thresh: rising expansion threshold with VCM at 1.65 V or following VDD / 2 (datasheet, host's VCM)
* A measurement bench of signoff/curves.toml (no row): benches/thresh.sp with the host's VCM as a
* parameter. vcm_half = 0: VCM is the specification's 1.65 V ({vcm}); vcm_half = 1: VCM = VDD / 2,
* a host whose reference follows its supply. Run as
*   signoff sim signoff/curves.toml vcm_thresh --corner tt --at vdd=3.0,3.6 --at vcm_half=0,1
* (nominal netlist; the deck has no default for vcm_half: a run without --at stops on it).
* Everything else is thresh.sp's: the processor with both amplifiers' input networks on its
* outputs, each closed by an ideal amplifier that holds its summing node at REF, the bias cell,
* the controller in d_cosim; a slow ramp of u in each polarity, read at the pins inside the
* 0.5 uF coupling capacitors when the select line crosses 0.9 V. The ramps span +/- 0.185 to
* 0.315 V (thresh.sp: 0.215 to 0.285 V), so that a threshold moved by VCM's 9 % still falls in
* the slow part.
.include $ROOT/cells/processor.spice
.include $ROOT/benches/lib/controller.sp
* reltol 1e-3 as thresh.sp (0.2 mV of the threshold)
.option reltol=1e-3
.param vcmx = {vcm_half > 0.5 ? vdd/2 : vcm}
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcmx})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vrst rst_n 0 PWL(0 0 40u 0 41u {dvdd})
* u: 0 to 150 us, to +0.185 V by 160 us, +0.185 to +0.315 V at 2 mV/us (160 to 225 us), back to 0
* by 235 us (linear again), to -0.185 V by 250 us, and -0.185 to -0.315 V at 2 mV/us (250 to 315 us)
Vsp sp 0 PWL(0 0 150u 0 160u 0.185 225u 0.315 230u 0.315 235u 0 240u 0 250u -0.185 315u -0.315)
Esn sn 0 sp 0 -1
* the coupling capacitors start charged to the pins' DC, VCM Rb / (Rb + Rf)
Cinp sp inp 0.5u IC={-vcmx*62.5/82.5}
Cinn sn inn 0.5u IC={-vcmx*62.5/82.5}
Xproc inp inn vcm v3p v3n ref cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ ib1 ib2 ib3 vdd dvdd 0 processor
Xbias ib1 ib2 ib3 nc4 nc5 nc6 nc7 nc8 vdd 0 bias
* each power amplifier's input network (Ri, Rf), closed by an ideal amplifier that holds the
* summing node at REF: 100 dB, 10 MHz gain-bandwidth (1 mS into 16 pF), a unity buffer
Xfbp v3p sump outp 0 pa_fb
Gampp 0 oap ref sump 1m
Roap oap 0 100Meg
Coap oap 0 16p
Eoutp outp 0 oap 0 1
Xfbn v3n sumn outn 0 pa_fb
Gampn 0 oan ref sumn 1m
Roan oan 0 100Meg
Coan oan 0 16p
Eoutn outn 0 oan 0 1
Xctl cmp_p cmp_n rst_n selp_exp selp_clamp seln_exp seln_clamp cm_sel req_hi dvdd 0
+ ctl_cosim attack=0 decay=2
.control
set num_threads=1
save v(inp) v(inn) v(selp_exp) v(seln_exp) v(vcm) v(vdd)
tran 0.1u 315u 0 0.2u uic
meas tran tp when v(selp_exp)=0.9 rise=1 from=150u
meas tran tn when v(seln_exp)=0.9 rise=1 from=240u
let upos = (v(inp) - v(inn)) / 2 * 1000
let uneg = (v(inn) - v(inp)) / 2 * 1000
meas tran rise_p find upos at=tp
meas tran rise_n find uneg at=tn
meas tran vcm_v find v(vcm) at=150u
meas tran vdd_v find v(vdd) at=150u
echo "vdd_v = $&vdd_v"
echo "vcm_v = $&vcm_v"
echo "rise_p_mv = $&rise_p"
echo "rise_n_mv = $&rise_n"
.endc
.end
