pa_char: kit numbers behind the output devices' sizes (R8)
* 1 mm of each output device in its unit (W = 20 um, L = 0.5 um, m = 50):
* MP: source at the 1.4 V rail, gate pulled to 0.1 V, drain 0.2 V below the rail;
* MN: gate at 1.3 V (the 1.4 V rail less 0.1 V), drain 0.2 V above GND.
* Printed: current per mm, the width that gives 125 mA, and the drive of the sizes used in
* pa_ota (MP 76 mm, MN 8 mm). Meant for ss, -40 C (the slow corner). Also Ri and Rf of pa_fb
* and the gain they give with the 5.05 kohm source.
VS s 0 1.4
VGP gp 0 0.1
VDP dp 0 1.2
XP dp gp s s sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 m=50 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
VGN gn 0 1.3
VDN dn 0 0.2
XN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 m=50 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
* pa_fb alone: Ri from IN to SUM and Rf from SUM to OUT (both ends driven)
VRI fin 0 1
VRS fsum 0 0
VRO fout 0 1
XFB fin fsum fout 0 pa_fb
.control
set num_threads=1
op
let ip = i(VDP)*1e3
let in = -i(VDN)*1e3
let wp = 125/ip
let wn = 125/in
let ip76 = 76*ip
let in8 = 8*in
echo "mp_ma_per_mm = $&ip"
echo "mp_mm_for_125ma = $&wp"
echo "mp76_ma = $&ip76"
echo "mn_ma_per_mm = $&in"
echo "mn_mm_for_125ma = $&wn"
echo "mn8_ma = $&in8"
let ri = 1/(-i(VRI))/1e3
let rf = 1/(-i(VRO))/1e3
let g = rf/(5.05 + ri)
echo "ri_kohm = $&ri"
echo "rf_kohm = $&rf"
echo "gain_with_5k05 = $&g"
.endc
.end
