thd_freq: THD at 10 mW against frequency, linear mode held (datasheet curve 2)
* A curve bench of signoff/curves.toml (no row). The frequency is the parameter f, set by
* `signoff sim signoff/curves.toml thd_freq --at f=...` (docs/datasheet.mk lists the points);
* the deck has no default for f: a run without --at stops on the undefined parameter.
* At 10 mW nothing expands (u = 0.1 V peak against the 250 mV threshold), so the select lines
* are held at 0 V by the bench (linear mode, REF at VREF_LIN) in place of the controller and its
* 1 MHz clock, and the time step follows the period: the transient's largest step and the grid
* of the analysed cycles are both period / 1000 (harmonic 10 at bin 20 of 1000).
* The channel, the shared rail source with its request held low (VSUP the low rail behind
* 0.1 ohm and 10 uF) and 8 ohm; each pin driven through 0.5 uF (benches/lib/drive.sp).
* The output is held at 10 mW at every frequency: the source's peak is 0.1 V times
* sqrt(1 + (fc / f)^2), which undoes the input high-pass (0.5 uF into the 20 kohm input
* resistor, fc = 15.9 Hz; 0.78 of the level at 20 Hz without it). The coupling capacitors start
* charged as the tone's steady state has them (drive.sp): the 10 ms time constant is not
* excited by the tone's start, and the bench settles for max(0.5 ms, one period) after the
* power-up before two whole cycles are analysed by benches/thd.py (harmonics 2 to 10 of
* V(OUTP)-V(OUTN); benches/curves/thd_point.py frequency).
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/drive.sp
.param per = {1/f}
.param fcin = {1/(2*3.14159265358979*20e3*0.5e-6)}
.param usrc = {0.1*sqrt(1 + (fcin/f)*(fcin/f))}
.param tset = {max(0.5e-3, per)}
.param tstp = {per/1000}
* power-up (the bench starts with `uic`): VDD and VCM in 10 us, DVDD from 20 to 30 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Xdrv inp inn drive upk={usrc} f={f} vpin={vcm*62.5/82.5}
Xch inp inn vcm outp outn cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ vdd vsup dvdd 0 channel
* linear mode: every select line at 0 V
Vsel1 selp_exp 0 0
Vsel2 selp_clamp 0 0
Vsel3 seln_exp 0 0
Vsel4 seln_clamp 0 0
Vsel5 cm_sel 0 0
* the rail source, its request held low (written as REQ_HI for benches/thd.py's rail check)
Vreq req 0 0
Xrail req vrail 0 rail vlo={vlow} vhi={vdd} vth={dvdd/2}
* ammeter at the VSUP pin
Vsupm vrail vsup 0
Rload outp outn 8
* settling, then two whole cycles written on the period / 1000 grid
.tran {tstp} {tset + 2*per} {tset - 10*tstp} {tstp} uic
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req) v(vdd) v(dvdd) i(vsupm)
run
linearize v(outp) v(outn) v(inp) v(inn) v(vsup) v(selp_exp) v(seln_exp) v(req) v(vdd) v(dvdd)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
let vsup = v(vsup)
let selp_exp = v(selp_exp)
let seln_exp = v(seln_exp)
let vddv = v(vdd)
let dvddv = v(dvdd)
let reqhi = v(req)
set wr_singlescale
set wr_vecnames
wrdata tone.dat outp outn inp inn vsup selp_exp seln_exp vddv dvddv reqhi
.endc
.end
