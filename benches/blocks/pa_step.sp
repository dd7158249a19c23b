pa_step: power amplifier under a VSUP ramp (1.4 V -> VDD in 20 us) and clip recovery
* One amplifier (poweramp), input through 5.05 kohm, 8 ohm from OUT to the other bridge node.
* Run 1: OUT idle at 0.7 V (other node 0.7 V), VSUP ramps 1.4 V -> VDD from 20 us to 40 us.
* Run 2: OUT idle at 0.2 V (other node 0.2 V, expanded idle), same ramp.
* Run 3: low rail, OUT at 0.7 V (other 0.7 V); from 10 us to 50 us the input asks for 2.0 V
*        (clipped against VSUP 1.4 V), then back to 0.7 V.
* Run 4: the same asking for -0.6 V (clipped against GND).
* pa_step.py reads the four records and prints the glitch during the ramps and the recovery time
* (from the input's return to |OUT - final| < 10 mV for good) and the overshoot after clipping.
.include $ROOT/cells/poweramp.spice
* ib: the current the bias cell sinks from IB1 and IB2 (10 uA; 6 uA at ss, 16 uA at ff: run with --at ib=...)
.param ib=10u
.param run=1
.param vo={run==2 ? 0.2 : 0.7}
.param vclip={run==3 ? 2.0 : -0.6}
.param ramp={run<2.5 ? 1 : 0}
.param clip={run>2.5 ? 1 : 0}
VDD vdd 0 {vdd}
VSUP vsup 0 pwl(0 1.4 20u 1.4 40u {1.4 + ramp*(vdd-1.4)} 120u {1.4 + ramp*(vdd-1.4)})
VREF ref 0 1.41
VIN vin 0 pwl(0 {(5*1.41-vo)/4} 10u {(5*1.41-vo)/4} 10.1u {(5*1.41-vo)/4 + clip*(vo-vclip)/4} 50u {(5*1.41-vo)/4 + clip*(vo-vclip)/4} 50.1u {(5*1.41-vo)/4} 120u {(5*1.41-vo)/4})
RS vin in 5.05k
VOTH oth 0 {vo}
RL out oth 8
IB1 ib1 0 {ib}
IB2 ib2 0 {ib}
XA in ref out ib1 ib2 vdd vsup 0 poweramp
.control
set num_threads=1
foreach r 1 2 3 4
  alterparam run = $r
  reset
  tran 10n 120u 0 10n
  linearize v(out) v(vsup) v(vin)
  if $r = 1
    wrdata pa_step_1.txt v(out) v(vsup) v(vin)
  end
  if $r = 2
    wrdata pa_step_2.txt v(out) v(vsup) v(vin)
  end
  if $r = 3
    wrdata pa_step_3.txt v(out) v(vsup) v(vin)
  end
  if $r = 4
    wrdata pa_step_4.txt v(out) v(vsup) v(vin)
  end
end
.endc
.end
