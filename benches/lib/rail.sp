* rail.sp: the shared rail source of every full-channel bench (specification
* section 2, "The bench around the channel", rail source).
* An ideal source steps VSUP between the low rail and VDD 5 us after REQ changes,
* with linear edges of 20 us rising and 50 us falling, behind 0.1 ohm, with 10 uF
* (10 mohm ESR) at the VSUP pin. Bench part only: ideal elements are allowed here.
*   REQ   the controller's REQ_HI (DVDD-level analog node)
*   VSUP  the channel's rail pin
*   vlo, vhi  the two rail levels (the benches pass {vlow} and {vdd})
*   vth   the logic threshold of REQ (the benches pass {dvdd}/2)
.subckt rail REQ VSUP GND vlo=1.4 vhi=3.3 vth=0.9
* REQ_HI to a digital event
arail_in [REQ] [req_d] rail_adc
.model rail_adc adc_bridge(in_low={vth} in_high={vth})
* the 5 us delay of the converter's response
arail_dly req_d req_late rail_dly
.model rail_dly d_buffer(rise_delay=5u fall_delay=5u)
* linear edges: 0 -> 1 in 20 us, 1 -> 0 in 50 us
arail_ramp [req_late] [ramp] rail_dac
.model rail_dac dac_bridge(out_low=0 out_high=1 t_rise=20u t_fall=50u)
* the ideal source, behind 0.1 ohm
Brail src GND V = {vlo} + ({vhi} - {vlo}) * v(ramp)
Rrail src VSUP 0.1
* 10 uF with 10 mohm ESR at the VSUP pin
Crail VSUP cesr 10u
Resr cesr GND 10m
.ends rail
