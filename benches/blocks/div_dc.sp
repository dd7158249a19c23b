* div_dc: divider and ladder DC levels. The divider is driven as the preamp drives it
* (V1P = vocm + u, V1N = vocm - u, vocm = VCM) with V2P, V2N, V1PS, V1NS and VOCM each
* loaded by 9.95 k into 1.41 V (the power amplifiers' Ri at REF); printed: tap voltages,
* the signal ratios (dV2/du, dV1PS/du, dVOCM/du against the ideal 0.5, 1, 0), the DC
* shifts into the loads, and the signal source resistance of each mux input (0.1 mA test
* current; at the taps +0.1 mA out of V2P and into V2N, the differential signal's case).
* The ladder from VCM: tap voltages, ratios to VCM (targets 0.856061, 0.855091, 0.824242)
* and the current from VCM.
.param u=0.1
VCMS vcm 0 {vcm}
VCMA vcma 0 {vcm}
EP v1p vcm vu 0 1
EN v1n vcm vu 0 -1
VU vu 0 {u}
XDIV v1p v1n v2p v2n v1ps v1ns vocm 0 divider
VREF ref 0 1.41
RL1 v2p ref 9.95k
RL2 v2n ref 9.95k
RL3 v1ps ref 9.95k
RL4 v1ns ref 9.95k
RL5 vocm ref 9.95k
* unloaded copy for the source resistances
XDIV2 vcma vcma a2p a2n a1ps a1ns aocm 0 divider
ITP a2p 0 0
ITN a2n 0 0
ITS a1ps 0 0
ITO aocm 0 0
* ladder
VCML vcml 0 {vcm}
XLAD vcml vth vlin vexp 0 ladder
.control
set num_threads=1
op
let g2 = (v(v2p)-v(v2n))/(2*0.1)
let g1s = (v(v1ps)-v(v1ns))/(2*0.1)
let gratio = g1s/g2
let cm2 = (v(v2p)+v(v2n))/2
let cm1s = (v(v1ps)+v(v1ns))/2
echo "v2p_v = $&v(v2p)"
echo "v2n_v = $&v(v2n)"
echo "v1ps_v = $&v(v1ps)"
echo "v1ns_v = $&v(v1ns)"
echo "vocm_tap_v = $&v(vocm)"
echo "gain_v2_per_u = $&g2"
echo "gain_v1s_per_u = $&g1s"
echo "gain_ratio_exp_lin = $&gratio"
echo "cm_v2_v = $&cm2"
echo "cm_v1s_v = $&cm1s"
let rlin = v(vlin)/v(vcml)
let rth = v(vth)/v(vcml)
let rexp = v(vexp)/v(vcml)
let ilad = -i(vcml)*1e6
let elin = (rlin/0.856061-1)*100
let eth = (rth/0.855091-1)*100
let eexp = (rexp/0.824242-1)*100
echo "vref_lin_v = $&v(vlin)"
echo "vth_v = $&v(vth)"
echo "vref_exp_v = $&v(vexp)"
echo "ratio_lin = $&rlin"
echo "ratio_th = $&rth"
echo "ratio_exp = $&rexp"
echo "ratio_err_lin_pct = $&elin"
echo "ratio_err_th_pct = $&eth"
echo "ratio_err_exp_pct = $&eexp"
echo "i_ladder_ua = $&ilad"
* source resistances: 0.1 mA out of each unloaded tap
alter itp dc = 1e-4
alter itn dc = -1e-4
op
let rs2 = (v(a2n) - v(a2p))/2e-4
echo "rsrc_v2_ohm = $&rs2"
alter itp dc = 0
alter itn dc = 0
alter its dc = 1e-4
op
let rs1 = (v(vcma) - v(a1ps))/1e-4
echo "rsrc_v1s_ohm = $&rs1"
alter its dc = 0
alter ito dc = 1e-4
op
let rso = (v(vcma) - v(aocm))/1e-4
echo "rsrc_vocm_ohm = $&rso"
.endc
.end
