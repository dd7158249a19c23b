* A test input of tests/check_mult.py: one multi-unit kit device without mult (it must be
* found, so that check_mult.py exits 1 on this file), beside one that is written right.
.subckt mult_case A B GND
XM1 A A GND GND sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 m=16
XM2 B A GND GND sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 m=16 mult=16
.ends mult_case
