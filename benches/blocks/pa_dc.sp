pa_dc: power amplifier quiescent currents and operating point (VSUP 1.4 V and VDD)
* closed loop, gain 4, input through Rsrc + Ron = 5.05 kohm; output set to 0.7 V (low rail)
* and 0.7 V on the high rail (linear-mode idle there); no load, so every current measured is quiescent.
.include $ROOT/cells/poweramp.spice
* ib: the current the bias cell sinks from IB1 and IB2 (10 uA; 6 uA at ss, 16 uA at ff: run with --at ib=...)
.param ib=10u
.param vsup=1.4 vref=1.41 vo=0.7
VDD vdd 0 {vdd}
VSUP vsup 0 {vsup}
VREF ref 0 {vref}
VIN vin 0 {(5*vref-vo)/4}
RS vin in 5.05k
IB1 ib1 0 {ib}
IB2 ib2 0 {ib}
XA in ref out ib1 ib2 vdd vsup 0 poweramp
.control
set num_threads=1
option klu
let st = 0
foreach vs 1 2
  if $vs = 2
    let vhi = v(vdd)
    let vmid = 0.7
    alterparam vsup = $&vhi
    alterparam vo = $&vmid
    reset
    set tag = high
  else
    set tag = low
  end
  op
  let iq_vsup = -i(VSUP)*1e6
  let iq_vdd = -i(VDD)*1e6
  let imp = @m.xa.x2.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]*1e3
  let imn = @m.xa.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]*1e3
  let is2 = iq_vsup - 1e3*imp
  let itl = @m.xa.x2.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
  print v(xa.x2.a) v(xa.x2.b) v(xa.x2.v1) v(xa.x2.x) v(xa.x2.xq) v(xa.x2.bp) v(xa.x2.vbn) v(xa.x2.ta) v(xa.x2.tb) v(xa.x2.z) v(xa.x2.da) v(xa.x2.db) v(xa.x2.fa) v(xa.x2.tl) v(xa.x2.vcn) v(xa.x2.vcp) v(xa.x2.vr2) v(xa.x2.oa) v(xa.x2.dn)
  * R4: VDD - Vin,cm - Vsg of the input pair = the tail's Vsd
  let hdr = v(vdd) - v(ref) - (v(xa.x2.tl) - v(ref))
  let isb = @m.xa.x2.xmsb.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
  let isa = @m.xa.x2.xmsa.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
  let ipb1 = @m.xa.x2.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
  let ia1 = @m.xa.x2.xm2a1.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
  let ib1 = @m.xa.x2.xm2b1.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
  echo "{$tag}_b_source_ua = $&isb"
  echo "{$tag}_a_sink_ua = $&isa"
  echo "{$tag}_mp_mirror_ua = $&ipb1"
  echo "{$tag}_pair_a_path_ua = $&ia1"
  echo "{$tag}_pair_b_path_ua = $&ib1"
  echo "{$tag}_vout_v = $&v(out)"
  echo "{$tag}_iq_vsup_ua = $&iq_vsup"
  echo "{$tag}_iq_vdd_ua = $&iq_vdd"
  echo "{$tag}_iq_mp_ma = $&imp"
  echo "{$tag}_iq_mn_ma = $&imn"
  echo "{$tag}_stage2_vsup_ua = $&is2"
  echo "{$tag}_tail_ua = $&itl"
  echo "{$tag}_r4_headroom_v = $&hdr"
end
.endc
.end
