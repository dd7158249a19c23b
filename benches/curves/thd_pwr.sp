thd_pwr: THD and efficiency at 1 kHz against output power (datasheet curves 1 and 3, mode change of curve 4)
* A curve bench of signoff/curves.toml (no row): the tone of thd10, thd80 and thd300 at
* any level. The level is the parameter upk, the peak of u = (V(INP) - V(INN)) / 2 at the
* source, set by `signoff sim signoff/curves.toml thd_pwr --at upk=...` (docs/datasheet.mk
* lists the points): P = (4 upk)^2 / (2 x 8 ohm) = upk^2 W into 8 ohm. The deck has no default
* for upk: a run without --at stops on the undefined parameter.
* The channel, the controller in d_cosim (attack 0, decay 20 ms), the shared rail source and
* the 8 ohm load (benches/lib/testbed.sp); 1 kHz through 0.5 uF from a balanced source
* (benches/lib/drive.sp). Post script benches/curves/thd_point.py: benches/thd.py on the last
* two whole cycles, with the rail condition that the level implies (low rail below the
* threshold, high rail with --modes above it).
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
Xdrv inp inn drive upk={upk} f=1k vpin={vcm*62.5/82.5}
Xtb inp inn outp outn vdd vrail vsup dvdd vcm rst_n req_hi selp_exp seln_exp testbed
+ attack=0 decay=2
* ammeter at the VSUP pin
Vsupm vrail vsup 0
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req_hi) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm)
* power-up and 1 ms of settling, then two whole cycles on a 0.5 us grid; the largest step
* 0.4 us at every level, as thd80 (d_cosim at the mode changes)
tran 0.5u 3m 0.9m 0.4u uic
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
* the transient's own time points (benches/thd.py, mode_departure_mv, and the zoomed
* waveforms of docs/curves.py across a mode change): the 0.5 us grid could step over a
* spike shorter than it
setplot tran1
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
let vsup = v(vsup)
let selp_exp = v(selp_exp)
let seln_exp = v(seln_exp)
let reqhi = v(req_hi)
wrdata raw.dat outp outn inp inn selp_exp seln_exp vsup reqhi
* the rail condition (REQ_HI and VSUP) is checked by benches/thd.py --rail, which stops the run when it is broken
.endc
.end
