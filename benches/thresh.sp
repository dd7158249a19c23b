thresh: rising expansion threshold referred to the input, each polarity (row threshold)
* Specification section 2: a slow ramp of |u| in each polarity; the u at which the
* select lines change to expansion; untrimmed; 30 mismatch samples at each corner.
* The processor with both amplifiers' input networks on its outputs (R1: the taps
* carry their DC into Ri), each closed by an ideal amplifier that holds its summing
* node at REF as the power amplifier does, and the controller in d_cosim. u is read
* at the pins, inside the 0.5 uF coupling capacitors. The select lines cross 0.9 V, within
* the middle of DVDD's swing at every corner.
.include $ROOT/cells/processor.spice
.include $ROOT/benches/lib/controller.sp
* power-up (the bench starts with `uic`): VDD and VCM in 10 us, DVDD from 20 to 30 us,
* RST_N at 40 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vrst rst_n 0 PWL(0 0 40u 0 41u {dvdd})
* u: 0 to +0.3 V in 300 us (1 mV/us), back to 0, then 0 to -0.3 V in 300 us
Vsp sp 0 PWL(0 0 150u 0 450u 0.3 500u 0.3 550u 0 600u 0 900u -0.3 950u -0.3)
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
* each power amplifier's input network (Ri, Rf), closed by an ideal amplifier that
* holds the summing node at REF: 100 dB, 10 MHz gain-bandwidth (1 mS into 16 pF), a
* unity buffer to the output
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
save v(inp) v(inn) v(selp_exp) v(seln_exp)
tran 0.1u 950u 0 0.2u uic
meas tran tp when v(selp_exp)=0.9 rise=1 from=100u
meas tran tn when v(seln_exp)=0.9 rise=1 from=100u
let upos = (v(inp) - v(inn)) / 2 * 1000
let uneg = (v(inn) - v(inp)) / 2 * 1000
meas tran rise_p find upos at=tp
meas tran rise_n find uneg at=tn
echo "rise_mv = $&rise_p"
echo "rise_mv = $&rise_n"
.endc
.end
