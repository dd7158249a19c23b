* made-up processor for the noise bench's search of the on gates (tests/measure/test_noise_cmd.py):
* a flat extraction's naming (x.n nets, renumbered devices, fingers merged into m)
.subckt processor INP INN VCM V3P V3N REF CMP_P CMP_N SELP_EXP SELP_CLAMP SELN_EXP
+ SELN_CLAMP CM_SEL IB1 IB2 IB3 VDD DVDD GND
X1 vocm xmuxp.xswc.g xmuxp.outs GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 m=25 mult=25
X16 v2n xmuxp.xswl.gb xmuxp.outs xmuxp.xswl.well sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 m=75 mult=75
X40 v1ns xmuxp.xswe.g xmuxp.outs GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 m=25 mult=25
X97 xmuxp.outs V3P GND sky130_fd_pr__res_high_po_5p73 l=1
X111 REF xmux2.xswa.g vref_lin GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 mult=2
X142 xmuxp.outs xmuxp.xswl.g v2n GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 m=25 mult=25
X200 v2p xmuxn.xswl.g xmuxn.outs GND sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 m=25 mult=25
X201 xmuxn.outs xmuxn.xswl.gb v2p xmuxn.xswl.well sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 m=75 mult=75
X300 REF xmux2.xswa.gb vref_lin xmux2.xswa.well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=6 mult=6
X677 xmuxp.xswl.well xmuxp.xswl.gb v2n xmuxp.xswl.well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1
X922 vref_exp xmux2.xswb.g REF GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=2 mult=2
.ends
