vcm_modes: output levels of each mode with VCM at 1.65 V or following VDD / 2 (datasheet, host's VCM)
* A measurement bench of signoff/curves.toml (no row): benches/modes.sp with the host's VCM as a
* parameter. vcm_half = 0: VCM is the specification's 1.65 V ({vcm}); vcm_half = 1: VCM = VDD / 2,
* a host whose reference follows its supply. Run as
*   signoff sim signoff/curves.toml vcm_modes --corner tt --at vdd=3.0,3.6 --at vcm_half=0,1
* (nominal netlist; the deck has no default for vcm_half: a run without --at stops on it).
* Everything else is modes.sp's: the channel with its select lines held by the bench in each mode
* in turn (linear 0..1.5 ms, expand+ 1.5..3 ms, expand- 3..4.5 ms), a small 1 kHz tone (u = 20 mV
* peak) through the 0.5 uF input network, the shared rail source at the low rail, 8 ohm. Post
* script benches/modes.py: each output fitted against u over the last whole cycle of each mode
* (design 0.7 V linear, 0.2 V expanded and clamped, at VCM = 1.65 V).
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/drive.sp
.param vcmx = {vcm_half > 0.5 ? vdd/2 : vcm}
* power-up (the bench starts with `uic`): VDD and VCM in 10 us, DVDD from 20 to 30 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Vcm vcm 0 PWL(0 0 10u {vcmx})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Xdrv inp inn drive upk=0.02 f=1k vpin={vcmx*62.5/82.5}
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
save v(outp) v(outn) v(inp) v(inn) v(vcm) v(vdd)
tran 0.5u 4.5m 0 0.5u uic
meas tran vcm_v find v(vcm) at=1m
meas tran vdd_v find v(vdd) at=1m
echo "vdd_v = $&vdd_v"
echo "vcm_v = $&vcm_v"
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
