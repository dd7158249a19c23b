modes: output levels and gains of each mode, and the expanded-to-linear gain ratio (R1)
* Design review R1: every mux input has the same signal source resistance, so the
* expanded path has exactly twice the linear path's gain (2.000 to 0.1 %), and VREF_LIN
* and VREF_EXP put the outputs at 0.7 V and 0.2 V. The channel with its select lines
* held by the bench in each mode in turn (linear 0..1.5 ms, expand+ 1.5..3 ms, expand-
* 3..4.5 ms), a small 1 kHz tone (u = 20 mV peak) through the 0.5 uF input network, the
* shared rail source at the low rail, 8 ohm. Post script benches/modes.py fits each
* output against u over the last whole cycle of each mode.
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/drive.sp
* power-up (the bench starts with `uic`): VDD and VCM in 10 us, DVDD from 20 to 30 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Xdrv inp inn drive upk=0.02 f=1k vpin={vcm*62.5/82.5}
Xch inp inn vcm outp outn cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ vdd vsup dvdd 0 channel
* the select lines: expand+ from 1.5 ms, expand- from 3 ms (10 ns edges)
Vpe selp_exp 0 PWL(0 0 1.5m 0 1.50001m {dvdd} 3m {dvdd} 3.00001m 0)
Vnc seln_clamp 0 PWL(0 0 1.5m 0 1.50001m {dvdd} 3m {dvdd} 3.00001m 0)
Vpc selp_clamp 0 PWL(0 0 3m 0 3.00001m {dvdd})
Vne seln_exp 0 PWL(0 0 3m 0 3.00001m {dvdd})
Vcs cm_sel 0 PWL(0 0 1.5m 0 1.50001m {dvdd})
* the rail source, its request held low
Vreq req 0 0
Xrail req vsup 0 rail vlo={vlow} vhi={vdd} vth={dvdd/2}
Rload outp outn 8
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 0.5u 4.5m 0 0.5u uic
linearize v(outp) v(outn) v(inp) v(inn)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
wrdata modes.dat outp outn inp inn
.endc
.end
