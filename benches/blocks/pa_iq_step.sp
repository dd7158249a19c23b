pa_iq_step: steps of pa_ota's quiescent-current loop and of its reference loop, and VSUP edges at idle
.include $ROOT/cells/poweramp.spice
* one amplifier as in pa_hold: closed loop, gain 4, output at 0.7 V, no load, the bias cell on VDD
* mode 1: QE steps, 2: QS steps, 3: VSUP edges; hi: VSUP = VDD
.param mode=1 hi=0 iqe=0.3u iqs=0.3u vref=1.41 vo=0.7
.param vs0={hi > 0.5 ? vdd : vlow}
.param vtop={mode == 3 ? vdd : vs0}
.param aqe={mode == 1 ? iqe : 0}
.param aqs={mode == 2 ? iqs : 0}
VDD vdd 0 {vdd}
* edges of the specification: up in 20 us, down in 50 us (mode 3)
VSUP vsup 0 pwl(0 {vs0} 20u {vs0} 40u {vtop} 140u {vtop} 190u {vs0} 290u {vs0})
VREF ref 0 {vref}
VIN vin 0 {(5*vref-vo)/4}
RS vin in 5.05k
* the bias cell's other outputs closed by resistors to VDD
Xb ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
R3 ib3 vdd 100k
R4 ib4 vdd 100k
R5 ib5 vdd 100k
R6 ib6 vdd 100k
R7 ib7 vdd 100k
R8 ib8 vdd 100k
XA in ref out ib1 ib2 vdd vsup 0 poweramp
* 0.3 uA into the error node QE at 20 us, out at 170 us (the loop settles in under 50 us)
IQE 0 xa.x2.qe pwl(0 0 20u 0 20.01u {aqe} 170u {aqe} 170.01u 0)
* 0.3 uA into QS at 0.2 us, out at 1.2 us: the reference current (MQ2, MPQ) falls by it
IQS 0 xa.x2.qs pwl(0 0 0.2u 0 0.201u {aqs} 1.2u {aqs} 1.201u 0)
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
* records 1 and 2 on the low rail, 3 and 4 on the high rail, 5 the VSUP edges
foreach r 1 2 3 4 5
  if $r = 1
    alterparam mode = 1
    alterparam hi = 0
  end
  if $r = 2
    alterparam mode = 2
  end
  if $r = 3
    alterparam mode = 1
    alterparam hi = 1
  end
  if $r = 4
    alterparam mode = 2
  end
  if $r = 5
    alterparam mode = 3
    alterparam hi = 0
  end
  reset
  save @m.xa.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmpq.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xa.x2.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmsp2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmncd.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmct.msky130_fd_pr__pfet_g5v0d10v5[id] v(xa.x2.qe) v(vsup)
  * the reference loop rings near 60 ns: 0.5 ns steps
  destroy all
  if $r = 2 | $r = 4
    set tstop = 2.2e-6
    tran 0.5n 2.2u 0 0.5n
  else
    if $r = 5
      set tstop = 290e-6
      tran 50n 290u 0 50n
    else
      set tstop = 320e-6
      tran 50n 320u 0 50n
    end
  end
  let tlast = time[length(time) - 1]
  if tlast < $tstop * 0.999999
    echo "Error: record $r stopped at $&tlast s"
    quit 1
  end
  wrdata pa_iq_step_{$r}.txt @m.xa.x2.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmpq.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xa.x2.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmsp2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmncd.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xa.x2.xmct.msky130_fd_pr__pfet_g5v0d10v5[id] v(xa.x2.qe) v(vsup)
end
.endc
.end
