* comparator: expansion comparator of the Rebrail processor (supply VDD, output DVDD)
*
* OUT high (DVDD) when IN < TH. PMOS input pair (body on its own source node) into NMOS
* diode loads with cross-coupled NMOS in parallel: the positive feedback in the load
* gives the hysteresis, h = 2 n Vt ln(alpha) with the pair in weak inversion, where
* alpha = (W/L)cross / (W/L)diode. A mirror stage gives a rail-to-rail node at VDD,
* one inverter on VDD, the last inverter on DVDD (down-shift: gate swing 0..VDD).
* IB: the constant-gm bias cell sinks about 10 uA from this pin at tt (7.3 uA at slow, 13.9 uA at
* fast); MPB closes it as a PMOS diode from VDD. Currents below are at 10 uA.
* Static current from VDD: 10 (IB diode) + 14 (tail) + up to 5.6 (mirror stage) uA.
*
.subckt comparator IN TH OUT IB VDD DVDD GND
XMPB  IB   IB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode closing IB, 10 uA
XMPT  tail IB   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ tail 1.4 units = 14 uA (speed); Vsd about 0.3 V at ss -40 C 3.0 V with TH 1.41 V
* input pair: 2 fingers of 40/1 a side (80 um2: its share of the offset about 1 mV); W/L 80 a
* side puts it in weak inversion (gm/Id high: a small overdrive steers the current fast)
XMI1  dip  IN   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair IN finger 1
XMI2  dip  IN   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair IN finger 2
XMT1  dtp  TH   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair TH finger 1
XMT2  dtp  TH   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair TH finger 2
* PMOS cascodes (gate GND, body VDD): keep the pair's drain capacitance off the latch nodes
XMKI  di   GND  dip  VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode IN side, small: little capacitance on di
XMKT  dt   GND  dtp  VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode TH side
* loads: diodes M3/M4 and cross-coupled M6/M7, alpha = 1.54/1.25 (h about 20 mV). Small: the
* regeneration time is C/((alpha-1) gm); with 10/4 loads it took 230 ns at 75 mV/us, with these
* and the cascodes about 52 ns. L 2 (not 1) for matching: the loads dominate the offset
XM3   di   di   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ diode load IN side
XM4   dt   dt   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ diode load TH side
XM6   di   dt   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.54 l=2 ad=0.45 as=0.45 pd=3.66 ps=3.66 $ cross-coupled, alpha 1.23 sets the hysteresis (pair in weak inversion)
XM7   dt   di   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.54 l=2 ad=0.45 as=0.45 pd=3.66 ps=3.66 $ cross-coupled, alpha 1.23
* mirror stage to a single rail-to-rail node o2 (high when IN < TH)
XM10  d10  di   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 copy of the IN-side diode, up to 5.6 uA
XM11  o2   dt   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.4 copy of the TH-side diode, up to 5.6 uA
XM12  d10  d10  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS diode of the mirror stage
XM13  o2   d10  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS mirror, pulls o2 to VDD
* inverter on VDD (small: little load on o2), then the last inverter on DVDD
XMI1P o3   o2   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VDD inverter, minimum size
XMI1N o3   o2   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ VDD inverter, minimum size
XMI2P OUT  o3   DVDD DVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DVDD inverter: drives the controller input at DVDD level
XMI2N OUT  o3   GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DVDD inverter
.ends comparator
