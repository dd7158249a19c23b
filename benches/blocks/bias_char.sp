bias_char: device figures behind the bias choice (res_high_po value, Vgs/Vsg at 10 uA)
* Ideal sources only. Prints, at the corner: the resistance of one RS segment
* (res_high_po 1.41 x 97 um, kohm), M1's gate-source voltage (nfet 40/2, diode, 10 uA),
* the PMOS mirror's source-gate voltage (pfet 40/4, diode, 10 uA), and their ratio
* Vgs/R (uA per segment), whose spread over the corners is the reference's first-order
* spread.
VR r 0 1
XR r 0 0 sky130_fd_pr__res_high_po w=1.41 l=97
I1 0 n1 10u
XN1 n1 n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
VDD vdd 0 {vdd}
I2 p1 0 10u
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
.control
set num_threads=1
op
let r = 1/(-i(vr))
let rk = r/1000
let vgs = v(n1)
let vsg = {vdd}-v(p1)
let ratio = 1e6*vgs/r
echo "rseg_kohm = $&rk"
echo "vgs_m1_v = $&vgs"
echo "vsg_m3_v = $&vsg"
echo "vgs_over_rseg_ua = $&ratio"
.endc
.end
