* pre_start: the preamp comes up from a VDD ramp (0 to VDD in 20 us, VCM present) and
* recovers from both outputs forced to the rail (100 ohm switches from V1P/V1N to
* VDD for 20 us at t = 100 us: the PMOS pair's input CM then leaves its range, the state
* the anti-latch devices are there for). Printed: output CM and difference at 90 us and
* at 300 us, whether the CM was back within 10 mV of VCM by then, and the time from the
* kick's end until the CM last rose through VCM - 50 mV.
VDD vdd 0 pwl(0 0 20u {vdd})
VCMS vcm 0 {vcm}
IIB ib 0 10u
VSP sp vcm 0
VSN sn vcm 0
CINP sp inp 1n
CINN sn inn 1n
XDUT inp inn vcm v1p v1n ib vdd 0 preamp
XDIV v1p v1n v2p v2n v1ps v1ns vocm 0 divider
VREF ref 0 1.41
RL1 v2p ref 9.95k
RL2 v2n ref 9.95k
RL3 v1ps ref 9.95k
RL4 v1ns ref 9.95k
RL5 vocm ref 9.95k
* the kick: ideal switches (100 ohm) from each output to VDD, closed 100..120 us
VK kick 0 pwl(0 0 100u 0 100.1u 1 120u 1 120.1u 0)
SKP vdd v1p kick 0 swk
SKN vdd v1n kick 0 swk
.model swk sw vt=0.5 vh=0.1 ron=100 roff=1e10
* the input coupling caps are 1 nF here (20 us through Rin) instead of 0.5 uF (10 ms), so the
* pins settle within the run; the latch physics does not depend on their value
.control
set num_threads=1
save v(v1p) v(v1n) v(vcm) v(xdut.ni) v(xdut.cd1) v(xdut.dl)
tran 0.05u 300u
wrdata start_wave.txt v(v1p) v(v1n) v(xdut.ni) v(xdut.cd1) v(xdut.dl)
meas tran cm90 find v(v1p) at=90u
meas tran cmn90 find v(v1n) at=90u
meas tran cm200 find v(v1p) at=299u
meas tran cmn200 find v(v1n) at=299u
meas tran cmkick find v(v1p) at=119u
let cma = (cm90+cmn90)/2
let cmb = (cm200+cmn200)/2
let d90 = (cm90-cmn90)*1000
let d200 = (cm200-cmn200)*1000
* recovery after the kick: last upward crossing of the output CM through VCM - 50 mV
* (the released outputs first swing low while the CMFB unwinds)
let cmo = (v(v1p)+v(v1n))/2
meas tran trec when cmo=1.6 rise=last from=120.2u
let kick_rec_us = (trec - 120.1u)*1e6
echo "kick_recovery_50mv_us = $&kick_rec_us"
let ok = abs(cmb - 1.65) lt 0.01
echo "vocm_after_ramp_v = $&cma"
echo "vdiff_after_ramp_mv = $&d90"
echo "v1p_during_kick_v = $&cmkick"
echo "vocm_after_kick_v = $&cmb"
echo "vdiff_after_kick_mv = $&d200"
echo "recovered = $&ok"
.endc
.end
