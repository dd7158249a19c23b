pa_hold: trip and release of pa_ota's VDD-absent hold (section "VDD-absent hold (VSUP)")
* Design review of the built specification, B1: while VDD is below a trip of 1.0 to 2.5 V,
* whatever VSUP is from 1.4 to 3.6 V, the hold keeps A (MP's gate) at VSUP and B (MN's gate)
* at GND; it never trips on the high rail (VSUP = VDD, VDD 3.0 to 3.6 V) nor at VDD 3.0 V.
* One amplifier (poweramp: pa_fb and pa_ota, closed loop, gain 4, output set to 0.7 V as in
* pa_dc) with the bias cell on VDD, so IB1 and IB2 fall with VDD as in the channel.
* 1) Released: operating points at VDD 3.0 V and at the corner's VDD, each with VSUP at the
*    low rail (1.4 V) and on the high rail (VSUP = VDD): HB (the gate of MHB) and VSUP - HA
*    (MHA's Vsg), worst of the four, in mV (0 = fully released), and the hold's own current
*    from VSUP per amplifier (the pull-ups PU1 and PU2 and the mirror diode MRAD of HA's ramp;
*    the inverters carry none at rest), nA.
* 2) Trip: DC sweeps of VDD from 3.6 V down to 0 (each point starting from the last), with
*    VSUP at 1.4 V and at 3.6 V: the VDD at which HB crosses VSUP / 2. The detector has no
*    feedback, so its transfer is single-valued: on VDD's return the hold starts to let go at
*    the same VDD, then HA and HB ramp over tens of us (pa_ota, the hold's release: a transient,
*    not run here). Also printed at VDD = 0: HB (V, = VSUP when held) and HA (mV, 0 when held). Only
*    the detector's levels are read at low VDD (tool notes: an operating point at
*    VDD = 0 can be a false one for the amplifier; the held currents come from the transient
*    bench vdd_absent).
.include $ROOT/cells/poweramp.spice
.param vsup=1.4 vref=1.41 vo=0.7 vdd_t={vdd}
VDD vdd 0 {vdd_t}
VSUP vsup 0 {vsup}
VREF ref 0 {vref}
VIN vin 0 {(5*vref-vo)/4}
RS vin in 5.05k
Xb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
* the bias cell's other outputs closed by resistors to VDD (they only need a drain)
R3 ib3 vdd 100k
R4 ib4 vdd 100k
R5 ib5 vdd 100k
R6 ib6 vdd 100k
R7 ib7 vdd 100k
R8 ib8 vdd 100k
XA in ref out ib1 ib2 vdd vsup 0 poweramp
.control
set num_threads=1
option klu
* 1) released levels (results kept in shell variables: each analysis opens a new plot)
op
let vdd_c = v(vdd)
set vddc = "$&vdd_c"
set hbw = -1e30
set haw = -1e30
set ihlo = -1
set ihhi = -1
foreach vd 3.0 $vddc
  foreach rl 1 2
    alterparam vdd_t = $vd
    if $rl = 1
      alterparam vsup = 1.4
    else
      alterparam vsup = $vd
    end
    reset
    op
    let hbv = v(xa.x2.hb) * 1e3
    let hav = (v(vsup) - v(xa.x2.ha)) * 1e3
    let ih = (abs(@m.xa.x2.xpu1d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xa.x2.xpu2d.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xa.x2.xmrad.msky130_fd_pr__pfet_g5v0d10v5[id])) * 1e9
    let vsv = v(vsup)
    echo "released at VDD $vd V, VSUP $&vsv V: HB $&hbv mV, VSUP - HA $&hav mV, hold current $&ih nA"
    let hbmax = max(hbv, $hbw)
    let hamax = max(hav, $haw)
    set hbw = "$&hbmax"
    set haw = "$&hamax"
    if $vd = $vddc
      if $rl = 1
        set ihlo = "$&ih"
      else
        set ihhi = "$&ih"
      end
    end
  end
end
echo "released_hb_mv = $hbw"
echo "released_vsup_ha_mv = $haw"
echo "hold_current_low_rail_na = $ihlo"
echo "hold_current_high_rail_na = $ihhi"
* 2) trip, VDD falling
alterparam vdd_t = 3.6
foreach vs 1.4 3.6
  alterparam vsup = $vs
  reset
  dc VDD 3.6 0 -0.005
  let half = $vs / 2
  let trip = -1
  meas dc trip find v(vdd) when v(xa.x2.hb)=half cross=1
  if trip < 0
    echo "Error: no trip found with VSUP at $vs V"
    quit 1
  end
  let nlast = length(v(vdd)) - 1
  let hbend = v(xa.x2.hb)[nlast]
  let haend = v(xa.x2.ha)[nlast] * 1e3
  if $vs = 1.4
    echo "trip_vsup14_v = $&trip"
    echo "held_hb_vsup14_v = $&hbend"
    echo "held_ha_vsup14_mv = $&haend"
  else
    echo "trip_vsup36_v = $&trip"
    echo "held_hb_vsup36_v = $&hbend"
    echo "held_ha_vsup36_mv = $&haend"
  end
end
.endc
.end
