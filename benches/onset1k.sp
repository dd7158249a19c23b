onset1k: entry to expansion from the low rail, a full-scale burst at 1e3 Hz (R5)
* Design review R5: from the low rail, a burst to full scale (u = 0.65 V peak, where a
* 20 kHz tone slews 75 mV/us of u at the threshold and OUTP peaks at 2.8 V, 0.2 V
* under the slow corner's VDD). The channel, the controller in d_cosim (attack 0,
* decay 5 ms), the shared rail source. Post script benches/onset.py prints the least
* headroom to GND or VSUP during the burst and the recovery time: from the first
* expansion to the last time V(OUTP)-V(OUTN) is more than 0.1 V from 4u.
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/controller.sp
.include $ROOT/benches/lib/testbed.sp
* power-up (the bench starts with `uic`): VDD and VCM in 10 us, DVDD from 20 to 30 us,
* RST_N at 40 us; the burst starts at 150 us (the channel has settled by 100 us: bias, preamp and
* amplifiers start within tens of us, the coupling capacitors start charged)
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vrst rst_n 0 PWL(0 0 40u 0 41u {dvdd})
* the burst (from t0): 2 whole cycles from t0, starting and ending at a zero crossing
.param fb = 1e3
.param t0 = 150u
.param t1 = {150u + 2 / fb}
Bsp sp 0 V = 0.65 * sin(2 * 3.14159265358979 * fb * (time - t0)) * (time > t0) * (time < t1)
Bsn sn 0 V = -v(sp)
* the coupling capacitors start charged to the pins' DC, VCM Rb / (Rb + Rf)
Cinp sp inp 0.5u IC={-vcm*62.5/82.5}
Cinn sn inn 0.5u IC={-vcm*62.5/82.5}
Xtb inp inn outp outn vdd vrail vsup dvdd vcm rst_n req_hi selp_exp seln_exp testbed attack=0 decay=0
Vsupm vrail vsup 0
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req_hi)
tran 0.1u 2.2m 0 0.5u uic
linearize v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
let vsup = v(vsup)
let selp_exp = v(selp_exp)
let seln_exp = v(seln_exp)
set wr_singlescale
set wr_vecnames
wrdata burst.dat outp outn inp inn vsup selp_exp seln_exp
.endc
.end
