idle: idle power on the low rail at VDD 3.3 V, from a transient (row idle_power)
* Specification section 2: VDD 3.3 V, low rail, no input, after start-up, from a
* transient: VDD I(VDD) + VSUP I(VSUP) + DVDD I(DVDD). Never from an operating point
* (a failed one silently becomes a transient one and leaves latches metastable): the
* supplies ramp up from zero, VDD in 10 us, DVDD from 20 to 30 us, RST_N at 40 us, and
* the power is averaged from 300 to 400 us. The channel, the controller in d_cosim
* and the shared rail source (benches/lib/testbed.sp); the inputs' sources are silent.
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/controller.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/benches/lib/testbed.sp
Vdd vdd 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vrst rst_n 0 PWL(0 0 40u 0 41u {dvdd})
* no input: the sources are silent, the 0.5 uF capacitors stay in place
Xdrv inp inn drive upk=0 f=1k vpin={vcm*62.5/82.5}
Xtb inp inn outp outn vdd vrail vsup dvdd vcm rst_n req_hi selp_exp seln_exp testbed
+ attack=0 decay=2
* ammeter at the VSUP pin
Vsupm vrail vsup 0
.control
set num_threads=1
save v(outp) v(outn) v(vsup) v(vdd) v(dvdd) v(req_hi) i(vdd) i(vdvdd) i(vsupm)
tran 0.2u 400u 0 0.5u uic
let pvdd = -v(vdd) * i(vdd)
let pvsup = v(vsup) * i(vsupm)
let pdvdd = -v(dvdd) * i(vdvdd)
let ptot = pvdd + pvsup + pdvdd
meas tran p_avg avg ptot from=300u to=400u
meas tran pvdd_avg avg pvdd from=300u to=400u
meas tran pvsup_avg avg pvsup from=300u to=400u
meas tran pdvdd_avg avg pdvdd from=300u to=400u
let vodv = v(outp) - v(outn)
meas tran vod avg vodv from=300u to=400u
meas tran voutp avg v(outp) from=300u to=400u
meas tran reqmax max v(req_hi) from=300u to=400u
let power_mw = p_avg * 1e3
let vdd_mw = pvdd_avg * 1e3
let vsup_mw = pvsup_avg * 1e3
let dvdd_mw = pdvdd_avg * 1e3
echo "power_mw = $&power_mw"
echo "vdd_mw = $&vdd_mw"
echo "vsup_mw = $&vsup_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "out_offset_v = $&vod"
echo "outp_dc_v = $&voutp"
echo "req_hi_max_v = $&reqmax"
.endc
.end
