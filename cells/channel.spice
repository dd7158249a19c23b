* channel: the Rebrail analog macro (architecture section 2): bias, processor and the
* two power amplifiers. The controller (rtl/controller.sv) closes the loop from
* CMP_P/CMP_N to the select lines outside this macro.
* Level above: benches include it after processor.spice and poweramp.spice.
.subckt channel INP INN VCM OUTP OUTN CMP_P CMP_N SELP_EXP SELP_CLAMP SELN_EXP SELN_CLAMP
+ CM_SEL VDD VSUP DVDD GND
* constant-gm bias: IB1 preamp, IB2/IB3 comparators, IB4..IB7 the two power amplifiers,
* IB8 spare (its sink's drain is left open and carries no current)
Xbias IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 VDD GND bias
Xproc INP INN VCM V3P V3N REF CMP_P CMP_N SELP_EXP SELP_CLAMP SELN_EXP SELN_CLAMP CM_SEL
+ IB1 IB2 IB3 VDD DVDD GND processor
* OUT = (1 + g) REF - g v3, g = 4: OUTP takes v3p, OUTN takes v3n, both on one REF
XampP V3P REF OUTP IB4 IB5 VDD VSUP GND poweramp
XampN V3N REF OUTN IB6 IB7 VDD VSUP GND poweramp
.ends channel
