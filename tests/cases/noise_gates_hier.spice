* made-up processor for the noise bench's search of the on gates (tests/measure/test_noise_cmd.py):
* a schematic's hierarchy, each gate one NMOS and one PMOS, terminals in either order
.subckt processor INP INN VCM V3P V3N REF VDD GND
Xdiv INP INN V2P V2N GND div
Xmuxp V2N V1NS VOCM V3P SELP VDD GND mux3
Xmuxn V2P V1PS VOCM V3N SELN VDD GND mux3
Xmux2 VREF_LIN VREF_EXP REF CMS VDD GND mux2
.ends processor

.subckt div A B P N GND
XR1 A P GND sky130_fd_pr__res_high_po w=1 l=10
XR2 B N GND sky130_fd_pr__res_high_po w=1 l=10
.ends div

.subckt mux3 IN_LIN IN_EXP IN_CLAMP OUT SEL VDD GND
* the decoder: a fully-on device between rails, no gate
XMD SB SEL GND GND sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1 mult=1
XSWL IN_LIN OUTS AL ALB VDD GND sw
XSWE IN_EXP OUTS AE AEB VDD GND sw
XSWC IN_CLAMP OUTS AC ACB VDD GND sw
XR1 OUTS OUT GND sky130_fd_pr__res_high_po w=5.73 l=1 $ the series resistor
.ends mux3

.subckt sw IN OUT G GB VDD GND
XMN IN G OUT GND sky130_fd_pr__nfet_g5v0d10v5 W=350 L=0.5
+ m=1 mult=1
XMP OUT GB IN WELL sky130_fd_pr__pfet_g5v0d10v5 W=1050 L=0.5 m=1 mult=1
* the well switch: IN to the well, not a gate's device
XMW WELL GB IN WELL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 m=1 mult=1
.ends sw

.subckt mux2 A B OUT SEL VDD GND
XSWA A OUT SA SAB VDD GND sw
XSWB B OUT SB SBB VDD GND sw
.ends mux2
