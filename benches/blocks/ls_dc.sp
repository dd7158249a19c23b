ls_dc: levelshift levels, static current and delay at DVDD 0, 0.8 V and nominal
* VDD at the corner's value throughout. DVDD: 0 (0-20 us), 0.8 V (21-40 us),
* {dvdd} (41-80 us). IN = DVDD x logic, toggling every 5 us (high 2-7, 12-17, ... us).
* Levels and supply currents are read late in each quiet half-period; delays from
* the IN edges at 62 us (rise) and 67 us (fall) at nominal DVDD. Loads 50 fF.
* Then IN held high while DVDD ramps {dvdd} -> 0 (80-180 us) and 0 -> {dvdd} (200-300 us):
* the DVDD at which OUT falls and rises again (the presence detector's trips).
Vdd vdd 0 {vdd}
Vdv dvdd 0 PWL(0 0 20u 0 21u 0.8 40u 0.8 41u {dvdd} 80u {dvdd} 180u 0 200u 0 300u {dvdd})
Vlog lg 0 PULSE(0 1 2u 0.1n 0.1n 5u 10u)
Bin in 0 V = v(dvdd)*((time > 79u) ? 1 : v(lg))
Xls in out outb vdd dvdd 0 levelshift
Co out 0 50f
Cob outb 0 50f
.control
set num_threads=1
tran 0.5n 300u
* levels: IN high at 6.5, 26.5, 46.5 us; IN low at 11.5, 31.5, 51.5 us
let k = 0
foreach ph d0 d08 dnom
  if k = 0
    let th = 6.5u
  end
  if k = 1
    let th = 26.5u
  end
  if k = 2
    let th = 46.5u
  end
  let tl = th + 5u
  meas tran out_hi find v(out) at=$&th
  meas tran outb_hi find v(outb) at=$&th
  meas tran out_lo find v(out) at=$&tl
  meas tran outb_lo find v(outb) at=$&tl
  let t1 = th - 1u
  meas tran ivdd_hi avg i(vdd) from=$&t1 to=$&th
  meas tran idvdd_hi avg i(vdv) from=$&t1 to=$&th
  let t1 = tl - 1u
  meas tran ivdd_lo avg i(vdd) from=$&t1 to=$&tl
  meas tran idvdd_lo avg i(vdv) from=$&t1 to=$&tl
  let a = out_hi
  echo "out_inhigh_v_$ph = $&a"
  let a = outb_hi
  echo "outb_inhigh_v_$ph = $&a"
  let a = out_lo
  echo "out_inlow_v_$ph = $&a"
  let a = outb_lo
  echo "outb_inlow_v_$ph = $&a"
  let a = -1e9*ivdd_hi
  echo "ivdd_inhigh_na_$ph = $&a"
  let a = -1e9*ivdd_lo
  echo "ivdd_inlow_na_$ph = $&a"
  let a = -1e9*idvdd_hi
  echo "idvdd_inhigh_na_$ph = $&a"
  let a = -1e9*idvdd_lo
  echo "idvdd_inlow_na_$ph = $&a"
  let k = k + 1
end
* delays at nominal DVDD: IN rises at 62 us, falls at 67 us
let hd = v(dvdd)[length(v(dvdd))-1]/2
let hv = v(vdd)[length(v(vdd))-1]/2
set hd = "$&hd"
set hv = "$&hv"
meas tran d_r trig v(in) val=$hd rise=1 td=61.9u targ v(out) val=$hv rise=1 td=61.9u
meas tran d_rb trig v(in) val=$hd rise=1 td=61.9u targ v(outb) val=$hv fall=1 td=61.9u
meas tran d_f trig v(in) val=$hd fall=1 td=66.9u targ v(out) val=$hv fall=1 td=66.9u
meas tran d_fb trig v(in) val=$hd fall=1 td=66.9u targ v(outb) val=$hv rise=1 td=66.9u
let a = d_r*1e9
echo "delay_rise_ns = $&a"
let a = d_f*1e9
echo "delay_fall_ns = $&a"
let a = d_rb*1e9
echo "delay_outb_fall_ns = $&a"
let a = d_fb*1e9
echo "delay_outb_rise_ns = $&a"
meas tran t_off when v(out)=$hv fall=1 td=80u
meas tran t_on when v(out)=$hv rise=1 td=200u
meas tran dv_off find v(dvdd) at=t_off
meas tran dv_on find v(dvdd) at=t_on
echo "dvdd_trip_down_v = $&dv_off"
echo "dvdd_trip_up_v = $&dv_on"
.endc
.end
