powerup: VDD and VSUP up with DVDD at 0, then DVDD, then RST_N (R6)
* Design review R6: without DVDD every level shifter gives low, each mux3 closes its
* linear switch and mux2 gives VREF_LIN, so the outputs sit at their linear levels and
* no switch pair shorts two mux inputs. Steps: VDD (and VSUP, the rail source at the
* low rail) up in 20 us with DVDD and RST_N at 0, read at 150 us; DVDD up from 200 to
* 210 us, RST_N still low, read at 350 us; RST_N high at 400 us, read at 550 us.
* At each step: the output difference and offset, and the pin currents. Also printed:
* isup_vdd_rise_peak_ma, the largest I(VSUP) (ammeter Vsupm) from 0 to 200 us, through VDD's
* rise and the amplifiers' start with VSUP at the low rail (design review of the DC revision,
* D4: the output devices must not conduct together when stage 2 gets its bias); the deck
* quits non-zero if that measure finds nothing.
* The controller in d_cosim drives its outputs to DVDD, so at DVDD = 0 they are 0 V.
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/controller.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/benches/lib/testbed.sp
Vdd vdd 0 PWL(0 0 20u {vdd})
Vcm vcm 0 PWL(0 0 20u {vcm})
Vdvdd dvdd 0 PWL(0 0 200u 0 210u {dvdd})
Vrst rst_n 0 PWL(0 0 400u 0 401u {dvdd})
Xdrv inp inn drive upk=0 f=1k vpin={vcm*62.5/82.5}
Xtb inp inn outp outn vdd vrail vsup dvdd vcm rst_n req_hi selp_exp seln_exp testbed
+ attack=0 decay=2
Vsupm vrail vsup 0
.control
set num_threads=1
save v(outp) v(outn) v(vsup) v(req_hi) i(vdd) i(vdvdd) i(vsupm)
tran 0.2u 550u 0 0.5u uic
let idd = -i(vdd) * 1e3
let isup = i(vsupm) * 1e3
let idvdd = -i(vdvdd) * 1e3
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2
meas tran od1 find vod at=150u
meas tran oc1 find voc at=150u
meas tran idd1 find idd at=150u
meas tran isup1 find isup at=150u
meas tran idv1 find idvdd at=150u
meas tran od2 find vod at=350u
meas tran oc2 find voc at=350u
meas tran idd2 find idd at=350u
meas tran isup2 find isup at=350u
meas tran idv2 find idvdd at=350u
meas tran od3 find vod at=550u
meas tran oc3 find voc at=550u
meas tran idd3 find idd at=550u
meas tran isup3 find isup at=550u
meas tran idv3 find idvdd at=550u
meas tran odmax max vod from=20u to=550u
meas tran odmin min vod from=20u to=550u
echo "out_diff_v = $&od1"
echo "out_cm_nodvdd_v = $&oc1"
echo "ivdd_nodvdd_ma = $&idd1"
echo "ivsup_nodvdd_ma = $&isup1"
echo "idvdd_nodvdd_ma = $&idv1"
echo "out_diff_v = $&od2"
echo "out_cm_reset_v = $&oc2"
echo "ivdd_reset_ma = $&idd2"
echo "ivsup_reset_ma = $&isup2"
echo "idvdd_reset_ma = $&idv2"
echo "out_diff_v = $&od3"
echo "out_cm_run_v = $&oc3"
echo "ivdd_run_ma = $&idd3"
echo "ivsup_run_ma = $&isup3"
echo "idvdd_run_ma = $&idv3"
echo "out_diff_max_v = $&odmax"
echo "out_diff_min_v = $&odmin"
let vod_mv = abs(vod) * 1e3
meas tran odpk max vod_mv from=20u to=550u
echo "out_diff_peak_mv = $&odpk"
let isrise = -1e30
meas tran isrise max isup from=0 to=200u
if isrise < -1e29
  echo "Error: measure isrise found nothing"
  quit 1
end
echo "isup_vdd_rise_peak_ma = $&isrise"
.endc
.end
