vdd_absent: VSUP current with VDD gone and the low rail held (row vdd_absent_current)
* Design review of the built specification, B1, and of the plan for the revision, P10: with
* VDD gone and VSUP held by the rail source, nothing in pa_ota's stages 2 and 3 is biased;
* the VSUP-powered hold of each amplifier (pa_ota, section "VDD-absent hold (VSUP)") must
* keep MP's gate (A) at VSUP and MN's gate (B) at GND. Row: at most 10 uA from VSUP for the
* whole channel, 5 s after VDD has gone, at every corner.
* The whole channel (cells/channel.spice with the processor and both power amplifiers),
* the shared rail source (benches/lib/rail.sp) with its REQ input held low by a source (the
* low rail), the input network silent (benches/lib/drive.sp), 8 ohm between the outputs,
* DVDD and VCM present throughout. No controller in d_cosim: its 1 MHz clock would force
* time points through the 5 s of the record, and it draws from DVDD, not from VSUP; the
* select lines are held at linear mode by sources instead (all low: each mux3 closes its
* linear switch as the NOR of the other two, mux2 gives VREF_LIN).
* Record (`uic`, as the other benches): VDD and VCM up in 10 us, DVDD from 20 to 30 us;
* idle to 300 us; VDD falls to 0 from 300 to 320 us; VDD at 0 for 5 s; VDD returns from
* 5.00032 to 5.00034 s (20 us); 1 ms after the return. Never an operating point at VDD = 0
* (tool notes: it can be a false one).
* Time steps: the source Vgrid only sets breakpoints (its value is 0): 1 us from the fall's
* start to 10 us after its end, 2 us to 20 us after it, then a geometric grid to 10 ms; points at the start of the 10 ms average
* before the return; 1 us through the return and 10 us after it, then 10 to 100 us. Between
* them the step grows to the 50 ms maximum (the creep on leakage takes seconds).
* Prints (name = number):
*   vsup_ua_5s            I(VSUP) at the VSUP pin (ammeter Vsupm), the whole channel,
*                         averaged over the last 10 ms before VDD returns (4.99032 to
*                         5.00032 s: 5 s after the fall), uA
*   isup_idle_ma          I(VSUP) averaged over 250 to 300 us, before the fall, mA
*   isup_fall_peak_ma     largest I(VSUP) from the start of the fall to 10 ms after it, mA
*   isup_fall_charge_uc   charge drawn from VSUP over that window (300 us to 10.32 ms), uC
*   vsup_surge_ma         largest I(VSUP) through VDD's return, from its start (5.00032 s) to
*                         the end of the record, mA (row vsup_surge: the output devices must
*                         not conduct together when stage 2 gets its bias back)
*   a_vsup_p_mv, a_vsup_n_mv   V(A) - V(VSUP) of amplifier P and N at 5.00032 s, mV
*   b_p_mv, b_n_mv        V(B) of amplifier P and N at 5.00032 s, mV
*   out_p_v, out_n_v      V(OUTP), V(OUTN) at 5.00032 s, V
*   vod_fall_peak_mv      largest |V(OUTP)-V(OUTN)| from 300 us to 10.32 ms, mV
*   vod_return_peak_mv    largest |V(OUTP)-V(OUTN)| from 5.00032 s to the end, mV
*   vod_end_mv            V(OUTP)-V(OUTN) averaged over the last 100 us, mV
*   time_points           time points of the record (CPU: most go to the start-up and the
*                         return; ngspice alone took 109 / 98 / 87 s at tt / slow / fast)
* The deck quits non-zero and prints no figure if the transient stops short of its end or
* any measure finds nothing (a failed meas keeps its old value).
.include $ROOT/cells/processor.spice
.include $ROOT/cells/poweramp.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/lib/rail.sp
.include $ROOT/benches/lib/drive.sp
Vdd vdd 0 PWL(0 0 10u {vdd} 300u {vdd} 320u 0 5.00032 0 5.00034 {vdd})
Vcm vcm 0 PWL(0 0 10u {vcm})
Vdvdd dvdd 0 PWL(0 0 20u 0 30u {dvdd})
* no input: the sources are silent, the 0.5 uF capacitors stay in place
Xdrv inp inn drive upk=0 f=1k vpin={vcm*62.5/82.5}
Xch inp inn vcm outp outn cmp_p cmp_n selp_exp selp_clamp seln_exp seln_clamp cm_sel
+ vdd vsup dvdd 0 channel
* the select lines held at linear mode
Vpe selp_exp 0 0
Vpc selp_clamp 0 0
Vne seln_exp 0 0
Vnc seln_clamp 0 0
Vcs cm_sel 0 0
* the rail source, its request held low: the low rail throughout
Vreq req 0 0
Xrail req vrail 0 rail vlo={vlow} vhi={vdd} vth={dvdd/2}
* ammeter at the VSUP pin
Vsupm vrail vsup 0
Rload outp outn 8
* breakpoints only (value 0): the time grid through the two edges
Vgrid tgrid 0 PWL(0 0 300u 0 301u 0 302u 0 303u 0 304u 0 305u 0 306u 0 307u 0 308u 0 309u 0
+ 310u 0 311u 0 312u 0 313u 0 314u 0 315u 0 316u 0 317u 0 318u 0 319u 0 320u 0 321u 0 322u 0
+ 323u 0 324u 0 325u 0 326u 0 327u 0 328u 0 329u 0 330u 0 332u 0 334u 0 336u 0 338u 0 340u 0
+ 345u 0 350u 0 360u 0 380u 0 420u 0 500u 0 660u 0 1m 0 1.6m 0 3m 0 6m 0 10.32m 0
+ 4.99032 0 4.995 0 5.00032 0 5.000321 0 5.000322 0 5.000323 0 5.000324 0 5.000325 0
+ 5.000326 0 5.000327 0 5.000328 0 5.000329 0 5.00033 0 5.000331 0 5.000332 0 5.000333 0
+ 5.000334 0 5.000335 0 5.000336 0 5.000337 0 5.000338 0 5.000339 0 5.00034 0 5.000341 0
+ 5.000342 0 5.000343 0 5.000344 0 5.000345 0 5.000346 0 5.000347 0 5.000348 0 5.000349 0
+ 5.00035 0 5.00036 0 5.00037 0 5.00038 0 5.0004 0 5.00045 0 5.0005 0 5.0006 0 5.0007 0
+ 5.0008 0 5.0009 0 5.001 0 5.0011 0 5.0012 0 5.0013 0 5.00132 0)
Rgrid tgrid 0 1meg
.control
set num_threads=1
save v(outp) v(outn) v(vsup) v(vdd) i(vsupm) v(xch.xampp.x2.a) v(xch.xampp.x2.b) v(xch.xampn.x2.a) v(xch.xampn.x2.b)
* KLU: 109 s against 162 s with the default solver at tt, same figures (vsup_ua_5s 0.0094)
option klu
tran 1u 5.00132 0 50m uic
let tend = time[length(time) - 1]
if tend < 5.0013
  echo "Error: the transient stopped at $&tend s"
  quit 1
end
let isup = i(vsupm)
let vod = v(outp) - v(outn)
let vodabs = abs(vod)
let vap = v(xch.xampp.x2.a) - v(vsup)
let van = v(xch.xampn.x2.a) - v(vsup)
let vbp = v(xch.xampp.x2.b)
let vbn = v(xch.xampn.x2.b)
* every measure starts from a value it can't return, and is checked
let i5 = -1e30
let iidle = -1e30
let ipk = -1e30
let isr = -1e30
let qf = -1e30
let ap = -1e30
let an = -1e30
let bp = -1e30
let bn = -1e30
let op = -1e30
let on = -1e30
let vpkf = -1e30
let vpkr = -1e30
let vend = -1e30
meas tran i5 avg isup from=4.99032 to=5.00032
meas tran iidle avg isup from=250u to=300u
meas tran ipk max isup from=300u to=10.32m
meas tran isr max isup from=5.00032 to=5.00132
meas tran qf integ isup from=300u to=10.32m
meas tran ap find vap at=5.00032
meas tran an find van at=5.00032
meas tran bp find vbp at=5.00032
meas tran bn find vbn at=5.00032
meas tran op find v(outp) at=5.00032
meas tran on find v(outn) at=5.00032
meas tran vpkf max vodabs from=300u to=10.32m
meas tran vpkr max vodabs from=5.00032 to=5.00132
meas tran vend avg vod from=5.00122 to=5.00132
let nbad = 0
foreach m i5 iidle ipk isr qf ap an bp bn op on vpkf vpkr vend
  if $m < -1e29
    echo "Error: measure $m found nothing"
    let nbad = nbad + 1
  end
end
if nbad > 0
  quit 1
end
let vsup_ua_5s = i5 * 1e6
let isup_idle_ma = iidle * 1e3
let isup_fall_peak_ma = ipk * 1e3
let isup_fall_charge_uc = qf * 1e6
let vsup_surge_ma = isr * 1e3
let a_vsup_p_mv = ap * 1e3
let a_vsup_n_mv = an * 1e3
let b_p_mv = bp * 1e3
let b_n_mv = bn * 1e3
let vod_fall_peak_mv = vpkf * 1e3
let vod_return_peak_mv = vpkr * 1e3
let vod_end_mv = vend * 1e3
let npts = length(time)
echo "vsup_ua_5s = $&vsup_ua_5s"
echo "isup_idle_ma = $&isup_idle_ma"
echo "isup_fall_peak_ma = $&isup_fall_peak_ma"
echo "isup_fall_charge_uc = $&isup_fall_charge_uc"
echo "vsup_surge_ma = $&vsup_surge_ma"
echo "a_vsup_p_mv = $&a_vsup_p_mv"
echo "a_vsup_n_mv = $&a_vsup_n_mv"
echo "b_p_mv = $&b_p_mv"
echo "b_n_mv = $&b_n_mv"
echo "out_p_v = $&op"
echo "out_n_v = $&on"
echo "vod_fall_peak_mv = $&vod_fall_peak_mv"
echo "vod_return_peak_mv = $&vod_return_peak_mv"
echo "vod_end_mv = $&vod_end_mv"
echo "time_points = $&npts"
.endc
.end
