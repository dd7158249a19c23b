mux_ron: mux3 on-resistance of each switch vs signal 0.8..2.5 V (and mux2's two)
* Three mux3 instances, one per closed switch (linear: selects low; exp: SEL_EXP high;
* clamp: SEL_CLAMP high), and two mux2 (SEL low: IN_A; high: IN_B). The closed
* switch's input sits at the swept signal vs; OUT is held at vs + 10 mV by an ideal
* source whose current gives Ron = 10 mV / I. Open inputs at 1.4 V.
* flat_pct = (max/min - 1) x 100 over the range named.
* R6: X6 and X7 have DVDD at 0 and both select pins at 0.8 V: the linear switch and
* IN_A must be the closed ones (lin_nodvdd, m2a_nodvdd).
Vdd vdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vhi hi 0 {dvdd}
Vq q 0 1.4
Vs vs 0 1.4
Eo vo 0 vs 0 1
V1 vo o1 0.01
V2 vo o2 0.01
V3 vo o3 0.01
V4 vo o4 0.01
V5 vo o5 0.01
* linear closed
X1 vs q q o1 0 0 vdd dvdd 0 mux3
* exp closed
X2 q vs q o2 hi 0 vdd dvdd 0 mux3
* clamp closed
X3 q q vs o3 0 hi vdd dvdd 0 mux3
* mux2: IN_A closed (SEL low), IN_B closed (SEL high)
X4 vs q o4 0 vdd dvdd 0 mux2
X5 q vs o5 hi vdd dvdd 0 mux2
* R6: DVDD absent (0 V) with the select pins at 0.8 V: linear (mux3) and IN_A (mux2)
Vz dz 0 0
Vs8 s8 0 0.8
V6 vo o6 0.01
V7 vo o7 0.01
X6 vs q q o6 s8 s8 vdd dz 0 mux3
X7 vs q o7 s8 vdd dz 0 mux2
.control
set num_threads=1
dc Vs 0.8 2.5 0.05
let r_lin = -0.01/i(V1)
let r_exp = -0.01/i(V2)
let r_clamp = -0.01/i(V3)
let r_m2a = -0.01/i(V4)
let r_m2b = -0.01/i(V5)
let r_lin_nodvdd = -0.01/i(V6)
let r_m2a_nodvdd = -0.01/i(V7)
* index 4 is 1.0 V
foreach sw lin exp clamp m2a m2b lin_nodvdd m2a_nodvdd
  let rr = r_$sw
  let rmax = vecmax(rr)
  let rmin = vecmin(rr)
  let fl = (rmax/rmin - 1)*100
  let r10 = rr[4,34]
  let rmax10 = vecmax(r10)
  let rmin10 = vecmin(r10)
  let fl10 = (rmax10/rmin10 - 1)*100
  let r08 = rr[0]
  let r14 = rr[12]
  let r17 = rr[18]
  let r25 = rr[34]
  echo "ron_{$sw}_max_ohm = $&rmax"
  echo "ron_{$sw}_min_ohm = $&rmin"
  let sp = rmax - rmin
  echo "ron_{$sw}_span_ohm = $&sp"
  echo "ron_{$sw}_flat_pct = $&fl"
  echo "ron_{$sw}_flat_1v0_pct = $&fl10"
  echo "ron_{$sw}_at0v8_ohm = $&r08"
  echo "ron_{$sw}_at1v4_ohm = $&r14"
  echo "ron_{$sw}_at1v7_ohm = $&r17"
  echo "ron_{$sw}_at2v5_ohm = $&r25"
end
.endc
.end
