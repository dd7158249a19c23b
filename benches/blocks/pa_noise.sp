pa_noise: power amplifier output noise 20 Hz..20 kHz, closed loop gain 4, per-device terms
* One amplifier (poweramp: pa_fb + pa_ota), low rail, IN through Rsrc + Ron = 5.05 kohm from a
* DC source set so OUT idles at 0.7 V, 8 ohm from OUT to 0.7 V (the other bridge node at idle).
* .noise of V(OUT) with the sparse solver (KLU breaks .noise); set sqrnoise so that the
* integrated terms are V^2. No switch is in the loop, so no device is fully on.
* pa_noise.py prints the total, the part of pa_ota (xa.x2), of pa_fb and of the source
* resistor, pa_ota's input-referred spot noise (noise gain 1 + Rf/(Rsrc+Ri) = 5) and the
* largest device terms. ib sets IB1 and IB2 (bias cell: 6 uA slow, 10 tt, 16 fast).
.include $ROOT/cells/poweramp.spice
.options sparse
.param ib=10u dv=0
VDD vdd 0 {vdd}
VSUP vsup 0 {vlow}
VREF ref 0 1.41
VIN vin 0 dc {(5*1.41-0.7)/4 + dv} ac 1
RS vin in 5.05k
VMID mid 0 0.7
RL out mid 8
IB1 ib1 0 {ib}
IB2 ib2 0 {ib}
XA in ref out ib1 ib2 vdd vsup 0 poweramp
.control
set num_threads=1
set sqrnoise
op
let e = (v(out) - 0.7)/4
set es = "$&e"
alterparam dv = $es
reset
op
let vo = v(out)
let ivsup = -i(VSUP)*1e3
echo "vout_dc_v = $&vo"
echo "iq_vsup_ma = $&ivsup"
* the input pair's gm and gate capacitance (the pole with Rf || (Rsrc + Ri)), the folding sink's gm
let gm1 = @m.xa.x2.xm1a.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e3
let cg1 = @m.xa.x2.xm1a.msky130_fd_pr__pfet_g5v0d10v5[cgg]*1e12
let gmf = @m.xa.x2.xmfa.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e3
let vdsf = @m.xa.x2.xmfa.msky130_fd_pr__nfet_g5v0d10v5[vds]
let vdsatf = @m.xa.x2.xmfa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "gm_pair_ms = $&gm1"
echo "cgg_pair_pf = $&cg1"
echo "gm_sink_ms = $&gmf"
echo "sink_vds_v = $&vdsf"
echo "sink_vdsat_v = $&vdsatf"
* saturation margins of stage 1 (|Vds| - |Vdsat|, mV): tail, pair, sinks, NMOS and PMOS cascodes, loads
let sm_t = 1e3*(abs(@m.xa.x2.xmt.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_p = 1e3*(abs(@m.xa.x2.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_f = 1e3*(abs(@m.xa.x2.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let sm_cn = 1e3*(abs(@m.xa.x2.xmcb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmcb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
let sm_cp = 1e3*(abs(@m.xa.x2.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
let sm_l = 1e3*(abs(@m.xa.x2.xmlb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xa.x2.xmlb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "sat_tail_mv = $&sm_t"
echo "sat_pair_mv = $&sm_p"
echo "sat_sink_mv = $&sm_f"
echo "sat_ncas_mv = $&sm_cn"
echo "sat_pcas_mv = $&sm_cp"
echo "sat_load_mv = $&sm_l"
noise v(out) vin dec 20 20 20k 1
print all > noise2.txt
setplot
setplot previous
wrdata pa_noise_spec.txt onoise_spectrum
.endc
.end
