pa_lg: power amplifier loop gain unloaded (the bridge's common mode at idle), gain margin
* One amplifier (pa_fb + pa_ota), IN through Rsrc + Ron = 5.05 kohm, OUT idle at 0.7 V with no
* load (in the bridge's common mode the 8 ohm load carries no current): low rail, then VSUP = VDD.
* Loop broken at pa_ota's INM, Middlebrook double injection as in benches/pm.sp. Prints the phase
* margin at the last downward 0 dB crossing and the gain margin: the largest |T| at which the
* phase passes -180 deg (mod 360) below 100 MHz (pa_lg.py reads the written T). Also written, low
* rail: OUT/A, OUT/V1 (pa_lg_n1.txt) and the stage-2 nodes against V1 (pa_lg_i1.txt: DA DB DN A B X Z TA).
* ib: the current the bias cell sinks from IB1 and IB2 (10 uA; 6 uA at ss, 16 uA at ff: run with --at ib=...)
.param ib=10u
.param rail=1 vref=1.41 dvin=0
.param vsup={rail>1.5 ? vdd : vlow}
VDD vdd 0 {vdd}
VSUP vsup 0 {vsup}
VREF ref 0 {vref}
IB1 ib1 0 {ib}
IB2 ib2 0 {ib}
IB3 ib3 0 {ib}
IB4 ib4 0 {ib}
VIN vin 0 {(5*vref-0.7)/4 + dvin}
RS vin in 5.05k
XF in sum out 0 pa_fb
XO inm ref out ib1 ib2 vdd vsup 0 pa_ota
VINJ inm sum dc 0 ac 1
RSI vin ini 5.05k
XFI ini sumi outi 0 pa_fb
XOI inmi ref outi ib3 ib4 vdd vsup 0 pa_ota
VMI inmi sumi dc 0
IINJ 0 sumi dc 0 ac 1
.control
set num_threads=1
foreach r 1 2
  alterparam rail = $r
  alterparam dvin = 0
  reset
  op
  let dv = (v(out) - 0.7)/4
  set dvs = "$&dv"
  alterparam dvin = $dvs
  reset
  op
  ac dec 40 10 1g
  let tv = -v(sum)/v(inm)
  let iff = -i(vmi)
  let ti = (1 - iff)/iff
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = -1
  let phu = 1000
  meas ac ugf when tdb=0 fall=last
  meas ac phu find tph when tdb=0 fall=last
  if ugf < 0
    echo "Error: run $r: no loop crossover found"
    quit 1
  end
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "r{$r}_pm_deg = $&pm"
  echo "r{$r}_ugf_mhz = $&ugfm"
  let a3 = v(out)/v(xo.a)
  let a23 = v(out)/v(xo.v1)
  if $r = 1
    wrdata pa_lg_1.txt tdb tph
    wrdata pa_lg_n1.txt db(a3) 180/pi*cph(a3) db(a23) 180/pi*cph(a23)
    * stage-2 internal nodes against V1 (diagnostics)
    wrdata pa_lg_i1.txt db(v(xo.da)/v(xo.v1)) 180/pi*cph(v(xo.da)/v(xo.v1)) db(v(xo.db)/v(xo.v1)) 180/pi*cph(v(xo.db)/v(xo.v1)) db(v(xo.dn)/v(xo.v1)) 180/pi*cph(v(xo.dn)/v(xo.v1)) db(v(xo.a)/v(xo.v1)) 180/pi*cph(v(xo.a)/v(xo.v1)) db(v(xo.b)/v(xo.v1)) 180/pi*cph(v(xo.b)/v(xo.v1)) db(v(xo.x)/v(xo.v1)) 180/pi*cph(v(xo.x)/v(xo.v1)) db(v(xo.z)/v(xo.v1)) 180/pi*cph(v(xo.z)/v(xo.v1)) db(v(xo.ta)/v(xo.v1)) 180/pi*cph(v(xo.ta)/v(xo.v1))
  else
    wrdata pa_lg_2.txt tdb tph
    wrdata pa_lg_n2.txt db(a3) 180/pi*cph(a3) db(a23) 180/pi*cph(a23)
  end
end
.endc
.end
