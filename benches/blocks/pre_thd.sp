* pre_thd: preamp THD of V1P-V1N at 1 kHz, u = 0.1 V and u = 0.85 V (0.65 V at the slow
* corner's 3.0 V, the swing budget there), with the channel's loads. Balanced sources
* through 0.5 uF; 4 ms to settle, then 4 whole cycles written for pre_thd.py (FFT, 2..10).
VDD vdd 0 {vdd}
VCMS vcm 0 {vcm}
IIB ib 0 10u
VSP sp vcm dc 0 sin(0 0.1 1k)
VSN sn vcm dc 0 sin(0 -0.1 1k)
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
save v(v1p) v(v1n) v(sp) v(sn) v(vdd) i(vdd)
tran 2u 8m 4m 2u
wrdata thd_a.txt v(v1p) v(v1n) v(sp) v(sn)
let ia = -mean(i(vdd))*1e6
echo "ivdd_tran_ua = $&ia"
let vsup = v(vdd)[0]
if vsup > 3.2
  alter @vsp[sin] = [ 0 0.85 1k ]
  alter @vsn[sin] = [ 0 -0.85 1k ]
else
  alter @vsp[sin] = [ 0 0.65 1k ]
  alter @vsn[sin] = [ 0 -0.65 1k ]
end
tran 2u 8m 4m 2u
wrdata thd_b.txt v(v1p) v(v1n) v(sp) v(sn)
.endc
.end
