* processor: the expand-and-compress processor, the laid-out core of Rebrail
* (architecture section 1 and 2). Preamp, divider with clamp pair, ladder, the two
* comparators and the three multiplexers; supply VDD, select lines at DVDD level.
* Mode table (architecture section 1): linear - mux3_p takes V2N, mux3_n V2P, REF is
* VREF_LIN; expand+ - mux3_p takes V1NS, mux3_n VOCM, REF is VREF_EXP; expand- mirrored.
* Level above leaf cells: benches include it (".include $ROOT/cells/processor.spice").
.subckt processor INP INN VCM V3P V3N REF CMP_P CMP_N SELP_EXP SELP_CLAMP SELN_EXP
+ SELN_CLAMP CM_SEL IB1 IB2 IB3 VDD DVDD GND
* 0 dB fully differential preamp: V1P = vocm + u, V1N = vocm - u, vocm held at VCM (R3, R4)
Xpre INP INN VCM V1P V1N IB1 VDD GND preamp
* divider taps v2 = vocm +/- u/2, series Rs and clamp pair (every mux input 5 kohm, R1)
Xdiv V1P V1N V2P V2N V1PS V1NS VOCM GND divider
* VTH, VREF_LIN, VREF_EXP as ratios of VCM (R1, R2)
Xlad VCM VTH VREF_LIN VREF_EXP GND ladder
* cmp_p fires when v1n falls below VTH (u above the threshold), cmp_n when v1p does
Xcmpp V1N VTH CMP_P IB2 VDD DVDD GND comparator
Xcmpn V1P VTH CMP_N IB3 VDD DVDD GND comparator
* amplifier P inverts, so it takes the v1n side
Xmuxp V2N V1NS VOCM V3P SELP_EXP SELP_CLAMP VDD DVDD GND mux3
Xmuxn V2P V1PS VOCM V3N SELN_EXP SELN_CLAMP VDD DVDD GND mux3
* common-mode select: VREF_LIN in linear mode, VREF_EXP when expanded
Xmux2 VREF_LIN VREF_EXP REF CM_SEL VDD DVDD GND mux2
.ends processor
