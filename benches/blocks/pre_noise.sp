* pre_noise: preamp input-referred noise density at 1 kHz and output noise of V1P-V1N,
* 20 Hz..20 kHz, with the channel's loads. One differential source drives INP/INN
* (balanced, through 0.5 uF). No KLU (it breaks .noise). pre_noise.py splits the spot
* noise by device: the op-amp's own input noise (MOS of the preamp / noise gain 2.32) and its 1/f corner.
VDD vdd 0 {vdd}
VCMS vcm 0 {vcm}
IIB ib 0 10u
VIN in 0 dc 0 ac 1
ESP sp vcm in 0 0.5
ESN sn vcm in 0 -0.5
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
op
noise v(v1p,v1n) vin dec 20 20 20k
setplot noise2
let vn_out_uv = onoise_total*1e6
echo "out_noise_20k_uvrms = $&vn_out_uv"
* spot noise at 1 kHz and 100 Hz, with each generator's share (pts_per_summary = 1)
noise v(v1p,v1n) vin lin 1 1k 1k 1
print all > spot_1k.txt
noise v(v1p,v1n) vin lin 1 100 100 1
print all > spot_100.txt
.endc
.end
