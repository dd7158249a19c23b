bias_vdd: bias supply sensitivity (VDD 3.0 / 3.3 / 3.6) and response to a VDD step
* Four bias instances, each IBk closed by a PMOS diode (pfet_g5v0d10v5 10/1, a consumer's
* input device) from the instance's own supply, through a 0 V source that reads it.
* X30, X33, X36: supplies ramped (10 us) to 3.0, 3.3 and 3.6 V, read at 150 us: IB1 (uA)
* at each, and the sensitivity (IB1(3.6) - IB1(3.0)) / IB1(3.3) / 0.6 V (%/V).
* XST: supply ramped to the corner's VDD, then stepped +100 mV in 10 ns at 100 us and
* back at 150 us: IB1's settled change (uA), its peak deviation from the settled value
* from 100 ns after the edge on (uA; the edge itself drives about 0.6 uA of dV/dt current
* through the pin's capacitances, which is not the loop) and the time to settle within
* 0.1 % (us). A ringing or slow loop shows up in the last two.
V30 v30 0 PWL(0 0 10u 3.0)
V33 v33 0 PWL(0 0 10u 3.3)
V36 v36 0 PWL(0 0 10u 3.6)
VST vst 0 PWL(0 0 10u {vdd} 100u {vdd} 100.01u {vdd+0.1} 150u {vdd+0.1} 150.01u {vdd})
.subckt pdiode p vl
Vm vl s 0
XP p p s vl sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pdiode
.subckt load8 i1 i2 i3 i4 i5 i6 i7 i8 vl
XL1 i1 vl pdiode
XL2 i2 vl pdiode
XL3 i3 vl pdiode
XL4 i4 vl pdiode
XL5 i5 vl pdiode
XL6 i6 vl pdiode
XL7 i7 vl pdiode
XL8 i8 vl pdiode
.ends load8
X30 a1 a2 a3 a4 a5 a6 a7 a8 v30 0 bias
XL30 a1 a2 a3 a4 a5 a6 a7 a8 v30 load8
X33 b1 b2 b3 b4 b5 b6 b7 b8 v33 0 bias
XL33 b1 b2 b3 b4 b5 b6 b7 b8 v33 load8
X36 c1 c2 c3 c4 c5 c6 c7 c8 v36 0 bias
XL36 c1 c2 c3 c4 c5 c6 c7 c8 v36 load8
XST d1 d2 d3 d4 d5 d6 d7 d8 vst 0 bias
XLST d1 d2 d3 d4 d5 d6 d7 d8 vst load8
.control
set num_threads=1
tran 5n 200u 0 20n
meas tran i30 find i(v.xl30.xl1.vm) at=150u
meas tran i33 find i(v.xl33.xl1.vm) at=150u
meas tran i36 find i(v.xl36.xl1.vm) at=150u
let a30 = i30*1e6
let a33 = i33*1e6
let a36 = i36*1e6
let sens = 100*(i36-i30)/i33/0.6
echo "ib1_vdd30_ua = $&a30"
echo "ib1_vdd33_ua = $&a33"
echo "ib1_vdd36_ua = $&a36"
echo "ib1_sens_pct_per_v = $&sens"
meas tran ibase find i(v.xlst.xl1.vm) at=99.9u
meas tran ifin find i(v.xlst.xl1.vm) at=149.9u
meas tran ipk max i(v.xlst.xl1.vm) from=100.1u to=149.9u
meas tran ipm min i(v.xlst.xl1.vm) from=100.1u to=149.9u
let dfin = ifin - ibase
let dpk = ipk - ifin
let dpm = ifin - ipm
if dpm gt dpk
  let dpk = dpm
end
let dfua = dfin*1e6
let dpua = dpk*1e6
echo "step_settled_change_ua = $&dfua"
echo "step_peak_dev_ua = $&dpua"
let tol = 0.001*ifin
let win = time gt 100u
let win2 = time lt 149.9u
let bad = win * win2 * (abs(i(v.xlst.xl1.vm) - ifin) gt tol)
let ts = (vecmax(bad * time) - 100u)*1e6
echo "step_settle_0p1pct_us = $&ts"
.endc
.end
