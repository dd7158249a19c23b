* cmp_delay: comparator decision delay with IN ramping at 75 mV/us (a full-scale 20 kHz
* tone at the threshold, R5). One instance and one run (so that under mismatch the static
* trips and the delays belong to the same devices): IN first ramps slowly (2 mV/us, 25 ns
* of delay is 0.05 mV) down and up to find the static trip points, then falls at 75 mV/us
* from TH + 60 mV to TH - 60 mV and rises back. (A DC sweep does not follow the latch.)
* delay_fall_ns: from IN crossing the static falling trip (TH - h/2) to OUT rising through
* DVDD/2 (entry to expansion); delay_rise_ns: from the static rising trip to OUT falling.
* delay_fall_nom_ns takes the nominal TH - 10 mV instead of the measured trip.
VDD vdd 0 {vdd}
VDV dvdd 0 {dvdd}
VTH th 0 1.41
IIB ib 0 10u
* 120 mV in 1.6 us = 75 mV/us
VIN in 0 pwl(0 1.5 2u 1.5 92u 1.32 94u 1.32 184u 1.5 190u 1.47 192u 1.47 193.6u 1.35 196u 1.35 197.6u 1.47 200u 1.47)
XC in th out ib vdd dvdd 0 comparator
.control
set num_threads=1
save v(in) v(out) v(dvdd)
tran 0.5n 200u 0 1n
let half = v(dvdd)[0]/2
meas tran vfall find v(in) when v(out)=half rise=1
meas tran vrise find v(in) when v(out)=half fall=1
set vfs = "$&vfall"
set vrs = "$&vrise"
echo "trip_fall_v = $vfs"
echo "trip_rise_v = $vrs"
meas tran tin_f when v(in)=$vfs fall=2
meas tran tin_fn when v(in)=1.4 fall=2
meas tran tout_f when v(out)=half rise=2
meas tran tin_r when v(in)=$vrs rise=2
meas tran tout_r when v(out)=half fall=2
let d_f = (tout_f - tin_f)*1e9
let d_fn = (tout_f - tin_fn)*1e9
let d_r = (tout_r - tin_r)*1e9
echo "delay_fall_ns = $&d_f"
echo "delay_fall_nom_ns = $&d_fn"
echo "delay_rise_ns = $&d_r"
.endc
.end
