bias_start: bias start-up from VDD ramps of 10 us and 1 ms, IBk currents into PMOS diodes
* Two bias instances: X10 on a 0 -> VDD ramp of 10 us, X1m on a ramp of 1 ms. Each IBk
* is closed by a PMOS diode (pfet_g5v0d10v5 10/1, a consumer's input device) from a load
* supply that follows the same ramp, through a 0 V source that reads its current.
* Read 200 us after the end of each ramp: each IBk current (uA), the IB pin's distance
* below VDD (V), the cell's own current from its VDD pin (uA) and the time from the
* ramp's end to IB1 within 1 % of its final value (us; 0 if already there).
* Also: the spread of the eight IBk (max - min over the mean, %), the mean's error
* against the 10 uA target (%), and IB1's peak-to-peak ripple over the last 50 us before
* the read (uA; a non-zero value means the core loop oscillates).
.param tr1=10u tr2=1m
Vd1 vd1 0 PWL(0 0 {tr1} {vdd})
Vd2 vd2 0 PWL(0 0 {tr2} {vdd})
Vl1 vl1 0 PWL(0 0 {tr1} {vdd})
Vl2 vl2 0 PWL(0 0 {tr2} {vdd})
X10 a1 a2 a3 a4 a5 a6 a7 a8 vd1 0 bias
X1m b1 b2 b3 b4 b5 b6 b7 b8 vd2 0 bias
.subckt pdiode p vl
Vm vl s 0
XP p p s vl sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pdiode
XLa1 a1 vl1 pdiode
XLa2 a2 vl1 pdiode
XLa3 a3 vl1 pdiode
XLa4 a4 vl1 pdiode
XLa5 a5 vl1 pdiode
XLa6 a6 vl1 pdiode
XLa7 a7 vl1 pdiode
XLa8 a8 vl1 pdiode
XLb1 b1 vl2 pdiode
XLb2 b2 vl2 pdiode
XLb3 b3 vl2 pdiode
XLb4 b4 vl2 pdiode
XLb5 b5 vl2 pdiode
XLb6 b6 vl2 pdiode
XLb7 b7 vl2 pdiode
XLb8 b8 vl2 pdiode
.control
set num_threads=1
tran 100n 1.2m 0 1u
let vdf = v(vd1)[length(time)-1]
* 10 us ramp: read at 210 us; 1 ms ramp: read at 1.2 ms
let n = 0
foreach rp r10u r1m
  if n = 0
    set x = a
    set xl = xla
    set tr = 210u
    set te = 10u
    set vs = d1
  else
    set x = b
    set xl = xlb
    set tr = 1.199m
    set te = 1m
    set vs = d2
  end
  let imax = -1
  let imin = 1
  let isum = 0
  foreach k 1 2 3 4 5 6 7 8
    meas tran ib find i(v.{$xl}{$k}.vm) at=$tr
    if ib gt imax
      let imax = ib
    end
    if ib lt imin
      let imin = ib
    end
    let isum = isum + ib
    meas tran vb find v({$x}{$k}) at=$tr
    let a = ib*1e6
    let b = vdf - vb
    echo "ib{$k}_{$rp}_ua = $&a"
    echo "ib{$k}_below_vdd_{$rp}_v = $&b"
  end
  let imean = isum/8
  let spr = 100*(imax-imin)/imean
  let err = 100*(imean/10u - 1)
  echo "spread_{$rp}_pct = $&spr"
  echo "mean_err_{$rp}_pct = $&err"
  let t0 = $tr - 50u
  meas tran rmax max i(v.{$xl}1.vm) from=$&t0 to=$tr
  meas tran rmin min i(v.{$xl}1.vm) from=$&t0 to=$tr
  let rip = (rmax-rmin)*1e6
  echo "ripple_{$rp}_ua = $&rip"
  meas tran iown find i(v{$vs}) at=$tr
  let a = -iown*1e6
  echo "own_{$rp}_ua = $&a"
  meas tran ibf find i(v.{$xl}1.vm) at=$tr
  let lo = 0.99*ibf
  let hi = 1.01*ibf
  let win = time gt $te
  let bad = win * ((i(v.{$xl}1.vm) lt lo) + (i(v.{$xl}1.vm) gt hi))
  let ts = vecmax(bad * time) - $te
  if ts lt 0
    let ts = 0
  end
  let ts = ts*1e6
  echo "settle_1pct_{$rp}_us = $&ts"
  let n = n + 1
end
.endc
.end
