* drive.sp: the input network of every full-channel bench (specification section 2,
* "The bench around the channel"): a balanced sine source drives each input pin
* through 0.5 uF, the external coupling capacitor (15.9 Hz with the on-chip 20 kohm).
* Bench part only: ideal elements are allowed here.
*   INP, INN  the channel's input pins
*   upk       peak of u = (V(INP) - V(INN)) / 2 at the source, V
*   f         tone frequency, Hz
*   vpin      DC of the pins: the preamp's summing nodes, VCM Rb / (Rb + Rf)
*             = 62.5 / 82.5 VCM (cells/preamp.spice)
* The benches start from a power-up transient with `uic`: each capacitor starts charged
* to the pin's DC less its source's value at t = 0, as it is after the host has been
* running, so the 10 ms input time constant does not need to settle. The source starts
* at the phase -atan(fc/f), fc = 1/(2 pi 20k 0.5u): the steady-state pin voltage then
* starts at its DC value, so the start of the tone does not excite that time constant
* either.
.subckt drive INP INN upk=0.1 f=1k vpin=1.25
.param fcin = {1/(2*3.14159265358979*20e3*0.5e-6)}
.param ph = {-atan(fcin/f)*180/3.14159265358979}
.param v0 = {upk*sin(ph*3.14159265358979/180)}
Vsp sp 0 SIN(0 {upk} {f} 0 0 {ph})
Vsn sn 0 SIN(0 {-upk} {f} 0 0 {ph})
Cinp sp INP 0.5u IC={v0 - vpin}
Cinn sn INN 0.5u IC={-v0 - vpin}
.ends drive
