thd10: THD at 1 kHz, 10 mW into 8 ohm, low rail (row thd_10mw)
* Specification section 2: 0.4 V peak differential output (u = 0.1 V peak), low rail, no expansion, THD of V(OUTP)-V(OUTN) from harmonics 2 to 10 over whole cycles after settling.
* The channel, the controller in d_cosim (attack 0, decay 20 ms), the shared rail
* source and the 8 ohm load (benches/lib/testbed.sp); 1 kHz through 0.5 uF from a
* balanced source; post script benches/thd.py (THD from harmonics 2 to 10 over the
* last two whole cycles, output levels of each mode, efficiency).
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/controller.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/benches/lib/testbed.sp
* power-up (the bench starts with `uic`): VDD and VCM in 10 us, DVDD from 20 to 30 us,
* RST_N at 40 us; the rail source holds the low rail from the start
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vrst rst_n 0 PWL(0 0 40u 0 41u {dvdd})
* u = 0.1 V peak: 0.4 V peak differential, 10 mW into 8 ohm
Xdrv inp inn drive upk=0.1 f=1k vpin={vcm*62.5/82.5}
Xtb inp inn outp outn vdd vrail vsup dvdd vcm rst_n req_hi selp_exp seln_exp testbed
+ attack=0 decay=2
* ammeter at the VSUP pin
Vsupm vrail vsup 0
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req_hi) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm) v(xtb.xch.xproc.xpre.tail) v(xtb.xch.xproc.xcmpp.tail) v(xtb.xch.xproc.xcmpn.tail) v(xtb.xch.xampp.x2.tl) v(xtb.xch.xampn.x2.tl)
* power-up and 1 ms of settling, then two whole cycles on a 0.5 us grid
tran 0.5u 3m 0.9m 0.5u uic
linearize v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req_hi) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
let vsup = v(vsup)
let selp_exp = v(selp_exp)
let seln_exp = v(seln_exp)
let vddv = v(vdd)
let dvddv = v(dvdd)
let ivdd = -i(vdd)
let idvdd = -i(vdvdd)
let ivsup = i(vsupm)
let reqhi = v(req_hi)
set wr_singlescale
set wr_vecnames
wrdata tone.dat outp outn inp inn vsup selp_exp seln_exp vddv dvddv ivdd idvdd ivsup reqhi
* R4: headroom of each PMOS input pair's tail source, VDD - V(tail), least over the
* window (read from the transient itself, not the linearized copy)
setplot tran1
let hpre = v(vdd) - v(xtb.xch.xproc.xpre.tail)
let hcmpp = v(vdd) - v(xtb.xch.xproc.xcmpp.tail)
let hcmpn = v(vdd) - v(xtb.xch.xproc.xcmpn.tail)
let hpap = v(vdd) - v(xtb.xch.xampp.x2.tl)
let hpan = v(vdd) - v(xtb.xch.xampn.x2.tl)
meas tran pre_pair_headroom_v min hpre
meas tran cmp_pair_headroom_p_v min hcmpp
meas tran cmp_pair_headroom_n_v min hcmpn
meas tran pa_pair_headroom_p_v min hpap
meas tran pa_pair_headroom_n_v min hpan
* the rail condition (REQ_HI and VSUP) is checked by benches/thd.py --rail, which stops the run when it is broken
.endc
.end
