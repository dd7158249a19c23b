* ladder: reference ladder of the Rebrail processor (VCM to GND)
*
* Taps as ratios of VCM (architecture section 1 (b) and R2):
*   VREF_LIN = (0.7 + 3 VCM)/4 / VCM            = 0.856061  (1.4125 V at VCM 1.65 V)
*   VTH      = (VCM - 0.25 V + h/2) / VCM       = 0.855091  (1.4109 V), h = 21.8 mV, the
*              comparator's hysteresis measured at tt (cmp_hyst, tt); 0.854545 was for h = 20 mV
*   VREF_EXP = (0.2 + 4 VCM)/5 / VCM            = 0.824242  (1.36 V)
* Built of one unit, Ru = 2 k (res_high_po w 1 um, l 4.98 um), 112 separate instances to be
* placed common-centroid. In units of Ru, from GND:
*   GND..VREF_EXP  80 in series + 5 in parallel  = 80.2
*   VREF_EXP..VTH  3 in series                   =  3
*   VTH..VREF_LIN  10 in parallel                =  0.1
*   VREF_LIN..VCM  14 in series                  = 14
*   total 97.3 Ru = 194.6 k: 8.5 uA from VCM at tt (about 9.6 uA with res low), <= 12 uA.
* Ratio errors (div_dc, every corner): LIN +0.0063 %, TH -0.0004 %, EXP +0.0016 % (under 0.1 %).
* A 10 pF MIM (4 x 35x35 um) from each tap to GND: the switched REF drives only MOS gates,
* so a charge kick from the mux settles against this cap, not the 200 k ladder.
*
.subckt ladder VCM VTH VREF_LIN VREF_EXP GND
* GND..VREF_EXP: 80 units in series
XRE01 e1   GND  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 1 of 80
XRE02 e2   e1   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 2 of 80
XRE03 e3   e2   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 3 of 80
XRE04 e4   e3   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 4 of 80
XRE05 e5   e4   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 5 of 80
XRE06 e6   e5   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 6 of 80
XRE07 e7   e6   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 7 of 80
XRE08 e8   e7   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 8 of 80
XRE09 e9   e8   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 9 of 80
XRE10 e10  e9   GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 10 of 80
XRE11 e11  e10  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 11 of 80
XRE12 e12  e11  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 12 of 80
XRE13 e13  e12  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 13 of 80
XRE14 e14  e13  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 14 of 80
XRE15 e15  e14  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 15 of 80
XRE16 e16  e15  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 16 of 80
XRE17 e17  e16  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 17 of 80
XRE18 e18  e17  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 18 of 80
XRE19 e19  e18  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 19 of 80
XRE20 e20  e19  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 20 of 80
XRE21 e21  e20  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 21 of 80
XRE22 e22  e21  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 22 of 80
XRE23 e23  e22  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 23 of 80
XRE24 e24  e23  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 24 of 80
XRE25 e25  e24  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 25 of 80
XRE26 e26  e25  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 26 of 80
XRE27 e27  e26  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 27 of 80
XRE28 e28  e27  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 28 of 80
XRE29 e29  e28  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 29 of 80
XRE30 e30  e29  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 30 of 80
XRE31 e31  e30  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 31 of 80
XRE32 e32  e31  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 32 of 80
XRE33 e33  e32  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 33 of 80
XRE34 e34  e33  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 34 of 80
XRE35 e35  e34  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 35 of 80
XRE36 e36  e35  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 36 of 80
XRE37 e37  e36  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 37 of 80
XRE38 e38  e37  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 38 of 80
XRE39 e39  e38  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 39 of 80
XRE40 e40  e39  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 40 of 80
XRE41 e41  e40  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 41 of 80
XRE42 e42  e41  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 42 of 80
XRE43 e43  e42  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 43 of 80
XRE44 e44  e43  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 44 of 80
XRE45 e45  e44  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 45 of 80
XRE46 e46  e45  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 46 of 80
XRE47 e47  e46  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 47 of 80
XRE48 e48  e47  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 48 of 80
XRE49 e49  e48  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 49 of 80
XRE50 e50  e49  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 50 of 80
XRE51 e51  e50  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 51 of 80
XRE52 e52  e51  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 52 of 80
XRE53 e53  e52  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 53 of 80
XRE54 e54  e53  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 54 of 80
XRE55 e55  e54  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 55 of 80
XRE56 e56  e55  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 56 of 80
XRE57 e57  e56  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 57 of 80
XRE58 e58  e57  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 58 of 80
XRE59 e59  e58  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 59 of 80
XRE60 e60  e59  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 60 of 80
XRE61 e61  e60  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 61 of 80
XRE62 e62  e61  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 62 of 80
XRE63 e63  e62  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 63 of 80
XRE64 e64  e63  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 64 of 80
XRE65 e65  e64  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 65 of 80
XRE66 e66  e65  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 66 of 80
XRE67 e67  e66  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 67 of 80
XRE68 e68  e67  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 68 of 80
XRE69 e69  e68  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 69 of 80
XRE70 e70  e69  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 70 of 80
XRE71 e71  e70  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 71 of 80
XRE72 e72  e71  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 72 of 80
XRE73 e73  e72  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 73 of 80
XRE74 e74  e73  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 74 of 80
XRE75 e75  e74  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 75 of 80
XRE76 e76  e75  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 76 of 80
XRE77 e77  e76  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 77 of 80
XRE78 e78  e77  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 78 of 80
XRE79 e79  e78  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 79 of 80
XRE80 ep   e79  GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP series 80 of 80
* then 5 units in parallel (0.2 Ru) from ep to VREF_EXP
XREP1 VREF_EXP ep GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP parallel 1 of 5
XREP2 VREF_EXP ep GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP parallel 2 of 5
XREP3 VREF_EXP ep GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP parallel 3 of 5
XREP4 VREF_EXP ep GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP parallel 4 of 5
XREP5 VREF_EXP ep GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, GND..VREF_EXP parallel 5 of 5
* VREF_EXP..VTH: 3 units in series
XRT1 t1       VREF_EXP GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_EXP..VTH series 1 of 3
XRT2 t2       t1       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_EXP..VTH series 2 of 3
XRT3 VTH      t2       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_EXP..VTH series 3 of 3
* VTH..VREF_LIN: 10 units in parallel (0.1 Ru)
XRL01 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 1 of 10
XRL02 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 2 of 10
XRL03 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 3 of 10
XRL04 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 4 of 10
XRL05 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 5 of 10
XRL06 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 6 of 10
XRL07 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 7 of 10
XRL08 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 8 of 10
XRL09 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 9 of 10
XRL10 VREF_LIN VTH GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VTH..VREF_LIN parallel 10 of 10
* VREF_LIN..VCM: 14 units in series
XRV01 v1       VREF_LIN GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 1 of 14
XRV02 v2       v1       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 2 of 14
XRV03 v3       v2       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 3 of 14
XRV04 v4       v3       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 4 of 14
XRV05 v5       v4       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 5 of 14
XRV06 v6       v5       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 6 of 14
XRV07 v7       v6       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 7 of 14
XRV08 v8       v7       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 8 of 14
XRV09 v9       v8       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 9 of 14
XRV10 v10      v9       GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 10 of 14
XRV11 v11      v10      GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 11 of 14
XRV12 v12      v11      GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 12 of 14
XRV13 v13      v12      GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 13 of 14
XRV14 VCM      v13      GND sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 k unit, VREF_LIN..VCM series 14 of 14
* tap capacitors: 4 x 35x35 um MIM (about 2.45 pF each) a tap
XCL1 VREF_LIN GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_LIN
XCL2 VREF_LIN GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_LIN
XCL3 VREF_LIN GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_LIN
XCL4 VREF_LIN GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_LIN
XCT1 VTH GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VTH
XCT2 VTH GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VTH
XCT3 VTH GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VTH
XCT4 VTH GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VTH
XCE1 VREF_EXP GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_EXP
XCE2 VREF_EXP GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_EXP
XCE3 VREF_EXP GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_EXP
XCE4 VREF_EXP GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 1/4 of the 10 pF on VREF_EXP
.ends ladder
