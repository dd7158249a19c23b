* cmp_hyst: comparator trip points, hysteresis, input offset, supply current and the
* input range. IN ramps slowly (1 mV/us) from TH + 90 mV down to TH - 90 mV and back up;
* OUT (DVDD level) is high when IN < TH. TH = 1.41 V. IB closed by an ideal 10 uA sink.
* Falling trip: IN where OUT rises through DVDD/2 on the way down; rising trip: where it
* falls on the way up. Then a DC sweep of IN over 0..VDD checks the output everywhere.
VDD vdd 0 {vdd}
VDV dvdd 0 {dvdd}
VTH th 0 1.41
IIB ib 0 10u
VIN in 0 pwl(0 1.5 10u 1.5 190u 1.32 200u 1.32 380u 1.5 400u 1.5)
XC in th out ib vdd dvdd 0 comparator
.control
set num_threads=1
save v(in) v(out) v(vdd) v(dvdd) i(vdd) i(vdv)
tran 0.1u 400u
let half = v(dvdd)[0]/2
meas tran tfall when v(out)=half rise=1
meas tran trise when v(out)=half fall=1
meas tran vfall find v(in) when v(out)=half rise=1
meas tran vrise find v(in) when v(out)=half fall=1
let h_mv = (vrise - vfall)*1000
let off_mv = ((vrise + vfall)/2 - 1.41)*1000
let fall_mv = (vfall - 1.41)*1000
let rise_mv = (vrise - 1.41)*1000
meas tran ihi avg i(vdd) from=2u to=9u
meas tran ilo avg i(vdd) from=191u to=199u
let i_in_high = -ihi*1e6
let i_in_low = -ilo*1e6
echo "trip_fall_v = $&vfall"
echo "trip_rise_v = $&vrise"
echo "trip_fall_mv = $&fall_mv"
echo "trip_rise_mv = $&rise_mv"
echo "hyst_mv = $&h_mv"
echo "offset_mv = $&off_mv"
echo "ivdd_in_high_ua = $&i_in_high"
echo "ivdd_in_low_ua = $&i_in_low"
* input range: OUT must be high for IN below TH - 30 mV and low above TH + 40 mV (up to 2.99 V,
* the slow corner VDD less 10 mV)
let vsup = v(vdd)[0]
dc vin 0 $&vsup 0.01
meas dc outmin_low min v(out) from=0 to=1.37
meas dc outmax_high max v(out) from=1.45 to=2.99
echo "out_min_in_low_v = $&outmin_low"
echo "out_max_in_high_v = $&outmax_high"
.endc
.end
