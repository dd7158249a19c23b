pa_thd: power amplifier THD at 1 kHz, 0.7 +/- 0.2 V peak into 4 ohm (each bridge half's load)
* One amplifier (poweramp), low rail, input through Rsrc + Ron = 5.05 kohm, 4 ohm from OUT to
* 0.7 V (the bridge midpoint). The input DC is corrected from .op so OUT idles at 0.7 V; the
* tone (50 mV peak at IN, gain 4) gives 0.2 V peak. 4 ms transient, the last 2 whole cycles
* are resampled at 0.25 us and written for pa_thd.py (harmonics 2 to 10).
.include $ROOT/cells/poweramp.spice
* ib: the current the bias cell sinks from IB1 and IB2 (10 uA; 6 uA at ss, 16 uA at ff: run with --at ib=...)
.param ib=10u
.param dv=0 amp=0.05
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
VDD vdd 0 {vdd}
VSUP vsup 0 {vlow}
VREF ref 0 1.41
VIN vin 0 dc {(5*1.41-0.7)/4 + dv} sin({(5*1.41-0.7)/4 + dv} {amp} 1k 0 0 180)
RS vin in 5.05k
VMID mid 0 0.7
RL out mid 4
IB1 ib1 0 {ib}
IB2 ib2 0 {ib}
XA in ref out ib1 ib2 vdd vsup 0 poweramp
.control
set num_threads=1
op
let e = (v(out) - 0.7)/4
set es = "$&e"
alterparam dv = $es
reset
op
let vo = v(out)
echo "vout_dc_v = $&vo"
tran 0.25u 4m 0 0.25u
linearize v(out)
let tt = time
wrdata pa_thd_out.txt v(out)
.endc
.end
