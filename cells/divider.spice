* divider: signal divider, series resistors and clamp pair of the Rebrail processor
*
* String V1P -R- V2P -R- vmid -R- V2N -R- V1N, R = 10 k: V2P/V2N = vocm +/- u/2.
* vmid is internal and floats (no reference, R1). Rs = 5 k from V1P to V1PS and from
* V1N to V1NS, and the clamp pair 2 x 10 k from V1P and V1N to VOCM (midpoint = the
* preamp's own vocm, R3), so that every mux input has about 5 k of signal source
* resistance (R1 (a)): R/2 at a tap, Rs at V1PS/V1NS, 10 k || 10 k at VOCM.
* Every resistor is built of one 5 k unit (res_high_po, w 2 um, l 29.52 um), separate
* instances, to be placed common-centroid. GND is the resistors' body terminal.
*
.subckt divider V1P V1N V2P V2N V1PS V1NS VOCM GND
* string, R = 10 k = 2 units each
XS1A V1P  s1   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between V1P and V2P, half 1
XS1B s1   V2P  GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between V1P and V2P, half 2
XS2A V2P  s2   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between V2P and vmid, half 1
XS2B s2   vmid GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between V2P and vmid, half 2
XS3A vmid s3   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between vmid and V2N, half 1
XS3B s3   V2N  GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between vmid and V2N, half 2
XS4A V2N  s4   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between V2N and V1N, half 1
XS4B s4   V1N  GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: R between V2N and V1N, half 2
* series resistors Rs = 5 k = 1 unit: source resistance of V1PS/V1NS equal to a tap's R/2
XRSP V1P  V1PS GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: Rs of V1PS
XRSN V1N  V1NS GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: Rs of V1NS
* clamp pair 2 x 10 k = 2 units each: VOCM = (V1P + V1N)/2 with 5 k source resistance
XCPA V1P  c1   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: clamp half P, unit 1
XCPB c1   VOCM GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: clamp half P, unit 2
XCNA V1N  c2   GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: clamp half N, unit 1
XCNB c2   VOCM GND sky130_fd_pr__res_high_po w=2 l=29.52 $ 5 k unit: clamp half N, unit 2
.ends divider
