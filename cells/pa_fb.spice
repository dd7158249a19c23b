* pa_fb: the power amplifier's feedback network (block of poweramp).
* Ri = 9.95 kohm from IN to SUM and Rf = 60 kohm from SUM to OUT, res_high_po, w = 1.41 um,
* unit segments so that the gain Rf / (Rsrc + Ri + Ron) = 60 / (5 + 9.95 + 0.05) = 4 tracks
* over process (same width, same current density, same orientation).
.subckt pa_fb IN SUM OUT GND
* Rf: 12 units of 5.0 kohm (l = 20.49 um at w = 1.41 um: 317 ohm/sq body + 221 ohm head;
* pa_char at tt: Rf = 59.96 kohm, Ri = 9.94 kohm, gain 3.999 with the 5.05 kohm source)
XRF1  OUT  nf1  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 1/12, 5 kohm
XRF2  nf1  nf2  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 2/12, 5 kohm
XRF3  nf2  nf3  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 3/12, 5 kohm
XRF4  nf3  nf4  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 4/12, 5 kohm
XRF5  nf4  nf5  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 5/12, 5 kohm
XRF6  nf5  nf6  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 6/12, 5 kohm
XRF7  nf6  nf7  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 7/12, 5 kohm
XRF8  nf7  nf8  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 8/12, 5 kohm
XRF9  nf8  nf9  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 9/12, 5 kohm
XRF10 nf9  nf10 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 10/12, 5 kohm
XRF11 nf10 nf11 GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 11/12, 5 kohm
XRF12 nf11 SUM  GND sky130_fd_pr__res_high_po w=1.41 l=20.49 $ Rf unit 12/12, 5 kohm
* Ri: 2 segments of 4.975 kohm (same width, l shortened by 0.11 um)
XRI1  IN   ni1  GND sky130_fd_pr__res_high_po w=1.41 l=20.38 $ Ri segment 1/2, 4.975 kohm
XRI2  ni1  SUM  GND sky130_fd_pr__res_high_po w=1.41 l=20.38 $ Ri segment 2/2, 4.975 kohm
.ends pa_fb
