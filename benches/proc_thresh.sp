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
* power-up (the bench starts with `uic`): VDD and VCM in 10 us, DVDD from 20 to 30 us,
* RST_N at 40 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vrst rst_n 0 PWL(0 0 40u 0 41u {dvdd})
* u: held at 0 to 150 us (power-up and settling: read at 110 us the rising threshold sat 5 mV
* high, at 160 us 1 mV, against the same deck with ideal bias sinks, tt), brought to +0.215 V by
* 160 us, then the slow ramp of the row: +0.215 to +0.285 V at 2 mV/us (160 to 195 us; the
* comparator's 50 to 65 ns decision is 0.13 mV of u at this rate), 10 mV beyond each end of the
* row's 225 to 275 mV; back to 0 by 205 us (linear again), to -0.215 V by 215 us, and -0.215 to
* -0.285 V at 2 mV/us (215 to 250 us). Only the part around the limits is ramped slowly; a
* threshold outside it still reads correctly on the climb (below) or fails its measure (above).
Vsp sp 0 PWL(0 0 150u 0 160u 0.215 195u 0.285 200u 0.285 205u 0 210u 0 215u -0.215 250u -0.285)
Esn sn 0 sp 0 -1
* the coupling capacitors start charged to the pins' DC, VCM Rb / (Rb + Rf)
Cinp sp inp 0.5u IC={-vcm*62.5/82.5}
Cinn sn inn 0.5u IC={-vcm*62.5/82.5}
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
save v(inp) v(inn) v(selp_exp) v(seln_exp)
tran 0.1u 250u 0 0.2u uic
meas tran tp when v(selp_exp)=0.9 rise=1 from=150u
meas tran tn when v(seln_exp)=0.9 rise=1 from=207u
let upos = (v(inp) - v(inn)) / 2 * 1000
let uneg = (v(inn) - v(inp)) / 2 * 1000
meas tran rise_p find upos at=tp
meas tran rise_n find uneg at=tn
echo "rise_mv = $&rise_p"
echo "rise_mv = $&rise_n"
.endc
.end
