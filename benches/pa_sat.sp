pa_sat: saturation margins of the power amplifier's stage 1 at idle (design review B5)
* One amplifier (cells/poweramp.spice: pa_fb + pa_ota) on the low rail, closed loop gain 4, IN
* through Rsrc + Ron = 5.05 kohm from a DC source, 8 ohm from OUT to 0.7 V (the other bridge node
* at idle), REF 1.41 V. IB1 and IB2 come from the bias cell itself (cells/bias.spice, as in pm),
* through 0 V sources that read its current, so each corner runs at the constant-gm bias's own
* current (about 7.3 / 10.3 / 13.9 uA at slow / tt / fast).
* The input DC is (5 REF - 0.7)/4 + dvin, dvin corrected twice from .op so that OUT lands on 0.7 V.
* Printed (mV): the saturation margin |Vds| - |Vdsat| of every stage-1 device (tail, both inputs,
* both folding sinks, both NMOS cascodes, both PMOS cascodes, both loads), the loads' Vsd, VCP
* and VCN; sat_cascode_min_mv (the least of the four cascodes) and sat_min_mv (the least of all);
* also the quiescent loop's two cascodes (sat_loop_cas_p_mv, sat_loop_cas_n_mv), printed only.
* A failed .op silently becomes a transient one (tool notes): the deck checks what it solved and
* quits with an error unless the bias cell sinks 4 to 25 uA from each pin, the tail carries 4.5
* to 7 times IB1 (5.4 at slow, where its Vsd is about 0.4 V), the loads carry equal currents to
* 2 %, and OUT sits within 2 mV of 0.7 V.
.include $ROOT/cells/poweramp.spice
.param vref=1.41 vo=0.7 dvin=0
VDD vdd 0 {vdd}
VSUP vsup 0 {vlow}
VREF ref 0 {vref}
VMID mid 0 {vo}
VIN vin 0 {(5*vref-vo)/4 + dvin}
RS vin in 5.05k
RL out mid 8
XBIAS ib1b ib2b nc3 nc4 nc5 nc6 nc7 nc8 vdd 0 bias
VMB1 ib1 ib1b 0
VMB2 ib2 ib2b 0
XA in ref out ib1 ib2 vdd vsup 0 poweramp
.control
set num_threads=1
op
let dv = (v(out) - v(mid))/4
set dvs = "$&dv"
alterparam dvin = $dvs
reset
op
let dv = $dvs + (v(out) - v(mid))/4
set dvs = "$&dv"
alterparam dvin = $dvs
reset
op
* --- checks that the operating point is the amplifier's own
let ib1u = i(VMB1)*1e6
let ib2u = i(VMB2)*1e6
let itl = @m.xa.x2.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let ila = @m.xa.x2.xmla.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let ilb = @m.xa.x2.xmlb.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let verr = (v(out) - v(mid))*1e3
let tailr = abs(itl)/ib1u
let lrat = ilb/ila
echo "ib1_ua = $&ib1u"
echo "ib2_ua = $&ib2u"
echo "tail_ua = $&itl"
echo "load_a_ua = $&ila"
echo "load_b_ua = $&ilb"
echo "vout_err_mv = $&verr"
if ib1u < 4 or ib1u > 25 or ib2u < 4 or ib2u > 25
  echo "Error: the bias cell sinks $&ib1u / $&ib2u uA: not its operating point"
  quit 1
end
if tailr < 4.5 or tailr > 7
  echo "Error: tail current $&itl uA is not 6 x IB1 ($&ib1u uA)"
  quit 1
end
if lrat < 0.98 or lrat > 1.02
  echo "Error: loads carry $&ila and $&ilb uA: stage 1 is not balanced"
  quit 1
end
if abs(verr) > 2
  echo "Error: OUT is $&verr mV from 0.7 V"
  quit 1
end
* --- saturation margins, |Vds| - |Vdsat| in mV
let sm_tail = 1e3*(abs(@m.xa.x2.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_in_a = 1e3*(abs(@m.xa.x2.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_in_b = 1e3*(abs(@m.xa.x2.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_sink_a = 1e3*(abs(@m.xa.x2.xmfa.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmfa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let sm_sink_b = 1e3*(abs(@m.xa.x2.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let sm_ncas_a = 1e3*(abs(@m.xa.x2.xmca.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmca.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let sm_ncas_b = 1e3*(abs(@m.xa.x2.xmcb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmcb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let sm_pcas_a = 1e3*(abs(@m.xa.x2.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_pcas_b = 1e3*(abs(@m.xa.x2.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_load_a = 1e3*(abs(@m.xa.x2.xmla.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmla.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_load_b = 1e3*(abs(@m.xa.x2.xmlb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmlb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let vsd_la = abs(@m.xa.x2.xmla.msky130_fd_pr__pfet_g5v0d10v5[vds])
let vsd_lb = abs(@m.xa.x2.xmlb.msky130_fd_pr__pfet_g5v0d10v5[vds])
let vsd_pca = abs(@m.xa.x2.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vds])
let vsd_pcb = abs(@m.xa.x2.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vds])
let vcpv = v(xa.x2.vcp)
let vcnv = v(xa.x2.vcn)
let v1v = v(xa.x2.v1)
echo "sat_tail_mv = $&sm_tail"
echo "sat_in_a_mv = $&sm_in_a"
echo "sat_in_b_mv = $&sm_in_b"
echo "sat_sink_a_mv = $&sm_sink_a"
echo "sat_sink_b_mv = $&sm_sink_b"
echo "sat_ncas_a_mv = $&sm_ncas_a"
echo "sat_ncas_b_mv = $&sm_ncas_b"
echo "sat_pcas_a_mv = $&sm_pcas_a"
echo "sat_pcas_b_mv = $&sm_pcas_b"
echo "sat_load_a_mv = $&sm_load_a"
echo "sat_load_b_mv = $&sm_load_b"
echo "vsd_load_a_v = $&vsd_la"
echo "vsd_load_b_v = $&vsd_lb"
echo "vsd_pcas_a_v = $&vsd_pca"
echo "vsd_pcas_b_v = $&vsd_pcb"
echo "vcp_v = $&vcpv"
echo "vcn_v = $&vcnv"
echo "v1_v = $&v1v"
let cmin = sm_ncas_a
if sm_ncas_b < cmin
  let cmin = sm_ncas_b
end
if sm_pcas_a < cmin
  let cmin = sm_pcas_a
end
if sm_pcas_b < cmin
  let cmin = sm_pcas_b
end
let amin = cmin
if sm_tail < amin
  let amin = sm_tail
end
if sm_in_a < amin
  let amin = sm_in_a
end
if sm_in_b < amin
  let amin = sm_in_b
end
if sm_sink_a < amin
  let amin = sm_sink_a
end
if sm_sink_b < amin
  let amin = sm_sink_b
end
if sm_load_a < amin
  let amin = sm_load_a
end
if sm_load_b < amin
  let amin = sm_load_b
end
* the quiescent loop's two cascodes (sense copies of MP and MN, gate VCN; printed, not in the row)
let sm_lcas_p = 1e3*(abs(@m.xa.x2.xmspc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmspc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let sm_lcas_n = 1e3*(abs(@m.xa.x2.xmsnc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmsnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "sat_loop_cas_p_mv = $&sm_lcas_p"
echo "sat_loop_cas_n_mv = $&sm_lcas_n"
echo "sat_cascode_min_mv = $&cmin"
echo "sat_min_mv = $&amin"
.endc
.end
