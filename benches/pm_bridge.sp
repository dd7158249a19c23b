pm_bridge: loop gain of the two power amplifiers joined in the bridge, common and differential
* Both amplifiers on the same REF (1.41 V), each IN driven through Rsrc + Ron = 5.05 kohm from a
* DC source, 8 ohm from OUTP to OUTN. States: low rail (OUTP, OUTN) = (0.2, 1.2), (0.7, 0.7),
* (1.2, 0.2); high rail (vdd-0.2, 0.2) and (0.2, vdd-0.2).
* The poweramp cell ties pa_ota's INM to SUM inside, so there is no point to break in it: the
* loop-gain copies below instantiate the same two blocks poweramp holds (pa_fb, pa_ota) with the
* SUM-INM wire opened; a bridge of full poweramp cells (XPP, XPN) runs beside them with the same
* inputs and its outputs are printed against the broken copies' (vfull_*).
* Middlebrook double injection on two identical bridges in one .ac: copy V has series voltage
* sources SUM->INM in both halves, copy I shunt currents into both SUM nodes; injections equal
* (common mode, s = +1) or opposite (differential, s = -1):
*   Tv = -(v(sump) + s v(sumn)) / (v(inmp) + s v(inmn)),  Ti = (iRp + s iRn) / (iFp + s iFn),
*   T = (Tv Ti - 1) / (Tv + Ti + 2), read at the last downward 0 dB crossing (pm_*_deg) and at
* every crossing of its phase through -180 + 360 k deg, 10 Hz to 1 GHz (gain margin -|T| dB, each
* echoed; gm_cm_db / gm_dm_db the worst, gm_*_mhz where).
* The unloaded common mode of state 2 (both outputs idle at 0.7 V) is the case that catches a
* loop climbing back over 0 dB at 8 to 13 MHz; its T is written to pmb_s2_cm.txt.
.include $ROOT/cells/poweramp.spice
* Bias: bias cells (cells/bias.spice) feed the twelve IB pins, so each corner runs at the
* constant-gm bias's own current (about 7.3 / 10.3 / 13.9 uA at slow / tt / fast). Each copy
* (V, I, and the full-amplifier pair) has a bias cell of its own: one cell shared by the copies
* couples them through its outputs' capacitance and voids the double injection above a few MHz.
* The unused outputs are left open, as IB8 is in the channel.
.param st=1 vref=1.41 dvp=0 dvn=0 sgn=1
.param vsup={st>3.5 ? vdd : vlow}
.param vop={st==1 ? 0.2 : st==2 ? 0.7 : st==3 ? 1.2 : st==4 ? vdd-0.2 : 0.2}
.param von={st==1 ? 1.2 : st==2 ? 0.7 : st==3 ? 0.2 : st==4 ? 0.2 : vdd-0.2}
VDD vdd 0 {vdd}
VSUP vsup 0 {vsup}
VREF ref 0 {vref}
VTP tgp 0 {vop}
VTN tgn 0 {von}
VINP vinp 0 {(5*vref-vop)/4 + dvp}
VINN vinn 0 {(5*vref-von)/4 + dvn}
XBIASV ib1 ib2 ib3 ib4 ncv5 ncv6 ncv7 ncv8 vdd 0 bias
XBIASI ib5 ib6 ib7 ib8 nci5 nci6 nci7 nci8 vdd 0 bias
XBIASF ib9 ib10 ib11 ib12 ncf5 ncf6 ncf7 ncf8 vdd 0 bias
* copy V
RSP vinp inp 5.05k
RSN vinn inn 5.05k
XFP inp sump outp 0 pa_fb
XOP inmp ref outp ib1 ib2 vdd vsup 0 pa_ota
XFN inn sumn outn 0 pa_fb
XON inmn ref outn ib3 ib4 vdd vsup 0 pa_ota
RL outp outn 8
VJP inmp sump dc 0 ac 1
VJN inmn sumn dc 0 ac 1
* copy I
RSPI vinp inpi 5.05k
RSNI vinn inni 5.05k
XFPI inpi sumpi outpi 0 pa_fb
XOPI inmpi ref outpi ib5 ib6 vdd vsup 0 pa_ota
XFNI inni sumni outni 0 pa_fb
XONI inmni ref outni ib7 ib8 vdd vsup 0 pa_ota
RLI outpi outni 8
VMP inmpi sumpi dc 0
VMN inmni sumni dc 0
IJP 0 sumpi dc 0 ac 1
IJN 0 sumni dc 0 ac 1
* full poweramp cells, same inputs (operating-point check)
RSPF vinp inpf 5.05k
RSNF vinn innf 5.05k
XPP inpf ref outpf ib9 ib10 vdd vsup 0 poweramp
XPN innf ref outnf ib11 ib12 vdd vsup 0 poweramp
RLF outpf outnf 8
.control
set num_threads=1
foreach st 1 2 3 4 5
  alterparam st = $st
  alterparam dvp = 0
  alterparam dvn = 0
  reset
  op
  let ep = (v(outp) - v(tgp))/4
  let en = (v(outn) - v(tgn))/4
  set dps = "$&ep"
  set dns = "$&en"
  alterparam dvp = $dps
  alterparam dvn = $dns
  reset
  op
  let ep = $dps + (v(outp) - v(tgp))/4
  let en = $dns + (v(outn) - v(tgn))/4
  set dps = "$&ep"
  set dns = "$&en"
  alterparam dvp = $dps
  alterparam dvn = $dns
  reset
  op
  let voutp = v(outp)
  let voutn = v(outn)
  let dfull = 1e3*max(abs(v(outpf) - v(outp)), abs(v(outnf) - v(outn)))
  let iout = (v(outp) - v(outn))/8*1e3
  let vs = v(vsup)
  echo "state = $st"
  echo "vsup_v = $&vs"
  echo "voutp_v = $&voutp"
  echo "voutn_v = $&voutn"
  echo "iout_ma = $&iout"
  echo "vfull_diff_mv = $&dfull"
  foreach md 1 2
    if $md = 1
      alter @vjn[acphase] = 0
      alter @ijn[acphase] = 0
      set sg = 1
    else
      alter @vjn[acphase] = 180
      alter @ijn[acphase] = 180
      set sg = -1
    end
    ac dec 40 10 1g
    let s = $sg
    let tv = -(v(sump) + s*v(sumn))/(v(inmp) + s*v(inmn))
    let ifp = -i(vmp)
    let ifn = -i(vmn)
    let irp = 1 - ifp
    let irn = s - ifn
    let ti = (irp + s*irn)/(ifp + s*ifn)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let ugf = -1
    let phu = 1000
    let lg3k = -1000
    meas ac ugf when tdb=0 fall=last
    meas ac phu find tph when tdb=0 fall=last
    meas ac lg3k find tdb at=3e3
    if ugf < 0
      echo "Error: state $st mode $md: no loop crossover found"
      quit 1
    end
    if phu > 999
      echo "Error: state $st mode $md: phase at crossover not measured"
      quit 1
    end
    if lg3k < -999
      echo "Error: state $st mode $md: loop gain at 3 kHz not measured"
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
        echo "state $st mode $md: crossing of $&pb deg at $&fx MHz: gain margin $&gx dB"
        if gx < gmw
          let gmw = gx
          let fgw = fx
        end
        let nx = nx + 1
      end
      let jx = jx + 1
    end
    if nx = 0
      echo "Error: state $st mode $md: no -180 deg phase crossing of T up to 1 GHz (gain margin not measured)"
      quit 1
    end
    let pm = 180 + phu
    let ugfm = ugf/1e6
    if $st = 2
      if $md = 1
        wrdata pmb_s2_cm.txt tdb tph
      end
    end
    if $md = 1
      echo "pm_cm_deg = $&pm"
      echo "ugf_cm_mhz = $&ugfm"
      echo "lg3k_cm_db = $&lg3k"
      echo "gm_cm_db = $&gmw"
      echo "gm_cm_mhz = $&fgw"
    else
      echo "pm_dm_deg = $&pm"
      echo "ugf_dm_mhz = $&ugfm"
      echo "lg3k_dm_db = $&lg3k"
      echo "gm_dm_db = $&gmw"
      echo "gm_dm_mhz = $&fgw"
    end
  end
  alter @vjn[acphase] = 0
  alter @ijn[acphase] = 0
end
.endc
.end
