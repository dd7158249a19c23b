pm: power amplifier loop gain and phase margin, each bridge state (R8, R9)
* One amplifier (pa_fb + pa_ota) in its own closed loop: IN driven through Rsrc + Ron =
* 5.05 kohm from a DC source, 8 ohm from OUT to the other bridge node's voltage, REF 1.41 V.
* The loop is broken at pa_ota's INM gate. Middlebrook's double injection, on two identical
* copies of the loop in one .ac (a series voltage VINJ between SUM and INM; a shunt current
* IINJ into SUM), gives the loop gain T with the input-pair capacitance included:
*   Tv = -v(sum)/v(inm), Ti = i_return/i_forward, T = (Tv Ti - 1)/(Tv + Ti + 2).
* States: low rail (VSUP = vlow) OUT 0.2 (other 1.2), 0.7 (0.7), 1.2 (0.2);
* high rail (VSUP = vdd) OUT vdd-0.2 (other 0.2), 0.2 (other vdd-0.2).
* The input DC is (5 REF - vo)/4 + dvin, where dvin is corrected twice from .op so that OUT
* lands on the state's level (resistor corners and offset move it).
* pm_deg is read at the LAST downward 0 dB crossing of |T| (a loop that climbs back over 0 dB
* above its first crossover is judged where it finally falls through). gm_db is the gain margin:
* -|T| in dB at every frequency (10 Hz to 1 GHz) where the phase of T crosses -180 + 360 k deg,
* each echoed, the worst printed (gm_mhz its frequency, gm_crossings their count); a peak of the
* loop above its crossover that the phase margin misses shows here. The deck quits with an
* error when a measure finds nothing (a failed meas would keep an old value). Also printed:
* ugf_mhz, lg3k_db, lg10k_db, the output voltage and current reached (vout_v, iout_ma), and the
* forward gains at 10 Hz, INM to V1 (a1_dc_db) and V1 to OUT (a23_dc_db).
* Bias: the bias cell itself (cells/bias.spice) feeds IB1 and IB2, so each corner runs at the
* constant-gm bias's own current (about 7.3 / 10.3 / 13.9 uA at slow / tt / fast). Each copy
* has a bias cell of its own: one cell shared by the two copies couples them through its
* outputs' capacitance and voids the double injection above a few MHz (a shared cell read a
* phase crossing near 126 MHz). The unused outputs are left open, as IB8 is in the channel.
.param st=1 vref=1.41 dvin=0
.param vsup={st>3.5 ? vdd : vlow}
.param vo={st==1 ? 0.2 : st==2 ? 0.7 : st==3 ? 1.2 : st==4 ? vdd-0.2 : 0.2}
.param voth={st==1 ? 1.2 : st==2 ? 0.7 : st==3 ? 0.2 : st==4 ? 0.2 : vdd-0.2}
VDD vdd 0 {vdd}
VSUP vsup 0 {vsup}
VREF ref 0 {vref}
VTGT tgt 0 {vo}
VOTH oth 0 {voth}
XBIASV ib1 ib2 ncv3 ncv4 ncv5 ncv6 ncv7 ncv8 vdd 0 bias
XBIASI ib3 ib4 nci3 nci4 nci5 nci6 nci7 nci8 vdd 0 bias
* copy V: voltage injection (VINJ ac 1 in series between SUM and INM)
VIN vin 0 {(5*vref-vo)/4 + dvin}
RS vin in 5.05k
RL out oth 8
XF in sum out 0 pa_fb
XO inm ref out ib1 ib2 vdd vsup 0 pa_ota
VINJ inm sum dc 0 ac 1
* copy I: current injection (IINJ ac 1 into SUM; VMI senses the current into INM)
RSI vin ini 5.05k
RLI outi oth 8
XFI ini sumi outi 0 pa_fb
XOI inmi ref outi ib3 ib4 vdd vsup 0 pa_ota
VMI inmi sumi dc 0
IINJ 0 sumi dc 0 ac 1
.control
set num_threads=1
foreach st 1 2 3 4 5
  alterparam st = $st
  alterparam dvin = 0
  reset
  op
  let dv = (v(out) - v(tgt))/4
  set dvs = "$&dv"
  alterparam dvin = $dvs
  reset
  op
  let dv = $dvs + (v(out) - v(tgt))/4
  set dvs = "$&dv"
  alterparam dvin = $dvs
  reset
  op
  let vout = v(out)
  let iout = (v(out) - v(oth))/8*1e3
  let vs = v(vsup)
  let vinv = v(vin)
  let verr = (v(out) - v(tgt))*1e3
  echo "state = $st"
  echo "vsup_v = $&vs"
  echo "vin_v = $&vinv"
  echo "vout_v = $&vout"
  echo "vout_err_mv = $&verr"
  echo "iout_ma = $&iout"
  ac dec 40 10 1g
  let tv = -v(sum)/v(inm)
  let iff = -i(vmi)
  let ti = (1 - iff)/iff
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = -1
  let phu = 1000
  let lg3k = -1000
  let lg10k = -1000
  meas ac ugf when tdb=0 fall=last
  meas ac phu find tph when tdb=0 fall=last
  let a1db = db(v(xo.v1)/v(inm))
  let a23db = db(v(out)/v(xo.v1))
  meas ac a1_dc_db find a1db at=10
  meas ac a23_dc_db find a23db at=10
  meas ac lg3k find tdb at=3e3
  meas ac lg10k find tdb at=1e4
  if ugf < 0
    echo "Error: state $st: no loop crossover found"
    quit 1
  end
  if phu > 999
    echo "Error: state $st: phase at crossover not measured"
    quit 1
  end
  if lg3k < -999
    echo "Error: state $st: loop gain at 3 kHz not measured"
    quit 1
  end
  if lg10k < -999
    echo "Error: state $st: loop gain at 10 kHz not measured"
    quit 1
  end
  * gain margin: every frequency where the phase of T crosses -180 + 360 k (k any integer),
  * interpolated in log f; gm = -|T| there (dB). Each crossing is echoed; gm_db is the worst.
  let kph = floor((real(tph) + 180)/360)
  let tdr = real(tdb)
  let tpr = real(tph)
  let fr = real(frequency)
  let nf = length(fr)
  let nx = 0
  let gmw = 1000
  let fgw = -1
  let jx = 0
  while jx < nf - 1
    let k0 = kph[jx]
    let k1 = kph[jx+1]
    if k0 <> k1
      let kb = k0
      if k1 > k0
        let kb = k1
      end
      let pb = 360*kb - 180
      let w = (pb - tpr[jx])/(tpr[jx+1] - tpr[jx])
      let gx = -(tdr[jx] + w*(tdr[jx+1] - tdr[jx]))
      let fx = exp(ln(fr[jx]) + w*(ln(fr[jx+1]) - ln(fr[jx])))/1e6
      echo "state $st: crossing of $&pb deg at $&fx MHz: gain margin $&gx dB"
      if gx < gmw
        let gmw = gx
        let fgw = fx
      end
      let nx = nx + 1
    end
    let jx = jx + 1
  end
  if nx = 0
    echo "Error: state $st: no -180 deg phase crossing of T up to 1 GHz (gain margin not measured)"
    quit 1
  end
  echo "gm_db = $&gmw"
  echo "gm_mhz = $&fgw"
  echo "gm_crossings = $&nx"
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfm"
  echo "lg3k_db = $&lg3k"
  echo "lg10k_db = $&lg10k"
  if $st = 1
    wrdata pm_s1.txt tdb tph
  end
  if $st = 2
    wrdata pm_s2.txt tdb tph
  end
  if $st = 3
    wrdata pm_s3.txt tdb tph
  end
  if $st = 4
    wrdata pm_s4.txt tdb tph
  end
  if $st = 5
    wrdata pm_s5.txt tdb tph
  end
end
.endc
.end
