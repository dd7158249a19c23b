click: offset, idle power and output steps through power-up and power-down, under mismatch
* Own rows (a review of the first cut, F3): on the nominal netlist the two halves are
* identical, so every differential figure at idle is zero; this bench runs at tt with 30
* mismatch samples. One transient:
*   power-up   VDD and VCM up in 20 us (VSUP held at the low rail by the rail source),
*              DVDD and RST_N at 0; DVDD up from 60 to 70 us; RST_N high at 90 us
*   idle       no input (silent sources behind the 0.5 uF capacitors), 150 to 200 us:
*              the output offset across the speaker and the power drawn from VDD, VSUP
*              and DVDD (as the idle bench, specification section 2, idle_power)
*   power-down RST_N low at 210 us; DVDD down from 220 to 230 us; VDD and VCM down from
*              240 to 260 us (the rail source keeps VSUP at the low rail); end at 300 us
* Prints: offset_mv (V(OUTP)-V(OUTN) averaged over the idle window) and its magnitude,
* power_mw, and click_mv, the largest |V(OUTP)-V(OUTN)| anywhere in the record: the
* speaker is at rest before power-up, so every departure from zero is a step that a
* listener hears (the offset's own arrival included). Also the largest |V(OUTP)-V(OUTN)|
* in the power-up and power-down parts separately.
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/controller.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/benches/lib/testbed.sp
Vdd vdd 0 PWL(0 0 20u {vdd} 240u {vdd} 260u 0)
Vcm vcm 0 PWL(0 0 20u {vcm} 240u {vcm} 260u 0)
Vdvdd dvdd 0 PWL(0 0 60u 0 70u {dvdd} 220u {dvdd} 230u 0)
Vrst rst_n 0 PWL(0 0 90u 0 91u {dvdd} 210u {dvdd} 211u 0)
Xdrv inp inn drive upk=0 f=1k vpin={vcm*62.5/82.5}
Xtb inp inn outp outn vdd vrail vsup dvdd vcm rst_n req_hi selp_exp seln_exp testbed
+ attack=0 decay=2
* ammeter at the VSUP pin
Vsupm vrail vsup 0
.control
set num_threads=1
save v(outp) v(outn) v(vsup) v(vdd) v(dvdd) i(vdd) i(vdvdd) i(vsupm)
tran 0.2u 300u 0 0.5u uic
let pvdd = -v(vdd) * i(vdd)
let pvsup = v(vsup) * i(vsupm)
let pdvdd = -v(dvdd) * i(vdvdd)
let ptot = pvdd + pvsup + pdvdd
meas tran p_avg avg ptot from=150u to=200u
let vod = v(outp) - v(outn)
meas tran vod_avg avg vod from=150u to=200u
let vod_abs = abs(vod)
meas tran pk_all max vod_abs from=0 to=300u
meas tran pk_up max vod_abs from=0 to=150u
meas tran pk_down max vod_abs from=200u to=300u
let power_mw = p_avg * 1e3
let offset_mv = vod_avg * 1e3
let offset_abs_mv = abs(vod_avg) * 1e3
let click_mv = pk_all * 1e3
let click_up_mv = pk_up * 1e3
let click_down_mv = pk_down * 1e3
echo "power_mw = $&power_mw"
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "click_mv = $&click_mv"
echo "click_up_mv = $&click_up_mv"
echo "click_down_mv = $&click_down_mv"
.endc
.end
