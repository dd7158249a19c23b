* pre_step: preamp settling in the channel's loads: a 40 mV differential input step
* (u = 20 mV) at 2 us, then a 10 mV step of VCM at 12 us. Printed: overshoot of V1P-V1N and
* of the output CM (percent of the step), and the times to first reach 99 % of the step. A step shows loop
* peaking that the closed-loop AC response hides once Cf rolls the gain off.
VDD vdd 0 {vdd}
VCMS vcm 0 pwl(0 {vcm} 12u {vcm} 12.01u {vcm+0.01})
IIB ib 0 10u
VSP sp vcm pwl(0 0 2u 0 2.01u 0.02)
VSN sn vcm pwl(0 0 2u 0 2.01u -0.02)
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
save v(v1p) v(v1n) v(vcm)
tran 2n 60u 0 2n
let vd = v(v1p)-v(v1n)
let cmo = (v(v1p)+v(v1n))/2
wrdata step_wave.txt vd cmo
let cm = (v(v1p)+v(v1n))/2 - v(vcm)
meas tran vd0 find vd at=1.9u
meas tran vdf find vd at=11.9u
meas tran vdmax max vd from=2u to=11.9u
let dstep = vdf - vd0
let dstep_mv = dstep*1000
let dm_ovs = 100*(vdmax - vdf)/dstep
echo "dm_step_mv = $&dstep_mv"
echo "dm_overshoot_pct = $&dm_ovs"
meas tran tdm when vd=vdf-0.01*dstep cross=1 from=2u
let dm_t99_ns = (tdm - 2.01u)*1e9
echo "dm_t99_ns = $&dm_t99_ns"
* CM: output CM minus VCM steps by about -10 mV at 12 us and returns (loop gain); track v1p+v1n
let cms = (v(v1p)+v(v1n))/2
meas tran cm0 find cms at=11.9u
meas tran cmf find cms at=59.9u
meas tran cmmax max cms from=12u to=59.9u
let cstep = cmf - cm0
let cstep_mv = cstep*1000
let cm_ovs = 100*(cmmax - cmf)/cstep
echo "cm_step_mv = $&cstep_mv"
echo "cm_overshoot_pct = $&cm_ovs"
meas tran tcm when cms=cmf-0.01*cstep cross=1 from=12u
let cm_t99_ns = (tcm - 12.01u)*1e9
echo "cm_t99_ns = $&cm_t99_ns"
.endc
.end
