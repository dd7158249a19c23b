* pre_ac: preamp closed-loop gain, output CM, loop DC gain, supply current, pair headroom
* Loads as in the channel: divider + clamp pair, 9.95 k into 1.41 V on V2P, V2N, V1PS,
* V1NS and VOCM (the power amplifiers' Ri into their summing nodes at REF), the two
* comparators' gates. IB closed by an ideal 10 uA sink; INP/INN through 0.5 uF.
VDD vdd 0 {vdd}
VCMS vcm 0 dc {vcm} ac 0
IIB ib 0 10u
VSP sp vcm dc 0 ac 0.5
VSN sn vcm dc 0 ac 0.5 180
CINP sp inp 0.5u
CINN sn inn 0.5u
XDUT inp inn vcm v1p v1n ib vdd 0 preamp
XDIV v1p v1n v2p v2n v1ps v1ns vocm 0 divider
VREF ref 0 1.41
RL1 v2p ref 9.95k
RL2 v2n ref 9.95k
RL3 v1ps ref 9.95k
RL4 v1ns ref 9.95k
RL5 vocm ref 9.95k
* comparator gates: cmp_p takes V1N, cmp_n takes V1P, both on TH = 1.41 V
VTH th 0 1.41
VDV dvdd 0 {dvdd}
VDDC vddc 0 {vdd}
XCP v1n th cp ib2 vddc dvdd 0 comparator
XCN v1p th cn ib3 vddc dvdd 0 comparator
IIB2 ib2 0 10u
IIB3 ib3 0 10u

.include "$ROOT/benches/blocks/pre_nodeset.sp"
.option itl1=1000
.control
set num_threads=1
save all
op
let ivdd = -i(vdd)*1e6
let iload = i(vref)*1e6
let iown = ivdd - iload
let vocm_out = (v(v1p)+v(v1n))/2
let cm_err_mv = (vocm_out - v(vcm))*1000
let hr = v(vdd) - v(xdut.tail)
let vincm = (v(xdut.xa)+v(xdut.xb))/2
let vsg = v(xdut.tail) - vincm
let dout_mv = (v(v1p)-v(v1n))*1000
echo "ivdd_total_ua = $&ivdd"
echo "ivdd_own_ua = $&iown"
echo "iload_dc_ua = $&iload"
echo "vocm_v = $&vocm_out"
echo "cm_err_mv = $&cm_err_mv"
let opchk = (vincm - vocm_out*62.5/82.5)*1000
echo "vin_cm_v = $&vincm"
echo "op_check_mv = $&opchk"
echo "pair_vsg_v = $&vsg"
echo "pair_headroom_v = $&hr"
echo "out_offset_mv = $&dout_mv"
ac dec 20 1 100meg
let gdiff = (v(v1p)-v(v1n))/(v(sp)-v(sn))
let ghalf = 2*v(v1p)/(v(sp)-v(sn))
let aol = (v(v1p)-v(v1n))/(v(xdut.xa)-v(xdut.xb))
meas ac ghalf_db find vdb(ghalf) at=1k
meas ac gdiff_db find vdb(gdiff) at=1k
meas ac aol_db find vdb(aol) at=10
* split of the loop gain at 10 Hz: stage 1 (XA-XB to YA-YB) and the output stage (YA-YB to V1P-V1N)
let a1 = (v(xdut.ya)-v(xdut.yb))/(v(xdut.xa)-v(xdut.xb))
let a2 = (v(v1p)-v(v1n))/(v(xdut.ya)-v(xdut.yb))
meas ac stage1_db find vdb(a1) at=10
meas ac stage2_db find vdb(a2) at=10
echo "stage1_gain_db = $&stage1_db"
echo "stage2_gain_db = $&stage2_db"
meas ac aol1k_db find vdb(aol) at=1k
meas ac ugf_hz when vdb(aol)=0
let ph = 180/pi*cph(aol)
meas ac ph_ugf find ph when vdb(aol)=0
echo "gain_half_db = $&ghalf_db"
echo "gain_diff_db = $&gdiff_db"
echo "loop_dc_gain_db = $&aol_db"
echo "aol_1k_db = $&aol1k_db"
echo "aol_ugf_hz = $&ugf_hz"
echo "aol_phase_at_ugf = $&ph_ugf"
* closed-loop peaking of V1P-V1N over 10 kHz..100 MHz against 1 kHz (DM loop stability)
meas ac gpk max vdb(gdiff) from=10k to=100meg
let dm_peak = gpk - gdiff_db
echo "dm_peaking_db = $&dm_peak"
* CM loop: VCM to the output CM, peaking over 10 kHz..100 MHz against 1 kHz
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vcms[acmag] = 1
ac dec 20 1 100meg
let gcm = (v(v1p)+v(v1n))/2
meas ac gcm1k find vdb(gcm) at=1k
meas ac gcmpk max vdb(gcm) from=10k to=100meg
meas ac cm_bw when vdb(gcm)=-3 fall=1
let cm_peak = gcmpk - gcm1k
echo "cm_gain_1k_db = $&gcm1k"
echo "cm_peaking_db = $&cm_peak"
echo "cm_bw_hz = $&cm_bw"
* frequency of the CM peak (the CMFB's slow path adds a PI zero below the CM bandwidth)
let gcmdb = vdb(gcm)
let fv = real(frequency)
let gmx = vecmax(gcmdb)
let k = 0
let kpk = 0
while k < length(gcmdb)
  if gcmdb[k] ge gmx
    let kpk = k
  end
  let k = k + 1
end
let cm_pk_hz = fv[kpk]
echo "cm_peak_hz = $&cm_pk_hz"
.endc
.end
