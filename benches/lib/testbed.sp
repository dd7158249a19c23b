* testbed.sp: the channel as every full-channel bench sees it (specification section
* 2, "The bench around the channel"; architecture section 4): the analog macro, the
* controller in d_cosim, the shared rail source and the 8 ohm load. The deck supplies
* VDD, DVDD, VCM, RST_N, the input network and the ammeter from VRAIL to VSUP.
* Bench part only. Needs cells/processor.spice, cells/poweramp.spice,
* cells/channel.spice, benches/lib/rail.sp and benches/lib/controller.sp.
*   attack, decay  the controller's ATTACK[1:0] and DECAY[1:0] codes
.subckt testbed INP INN OUTP OUTN VDD VRAIL VSUP DVDD VCM RST_N REQ_HI SELP_EXP SELN_EXP
+ attack=0 decay=2
Xch INP INN VCM OUTP OUTN CMP_P CMP_N SELP_EXP SELP_CLAMP SELN_EXP SELN_CLAMP CM_SEL
+ VDD VSUP DVDD 0 channel
Xctl CMP_P CMP_N RST_N SELP_EXP SELP_CLAMP SELN_EXP SELN_CLAMP CM_SEL REQ_HI DVDD 0
+ ctl_cosim attack={attack} decay={decay}
Xrail REQ_HI VRAIL 0 rail vlo={vlow} vhi={vdd} vth={dvdd/2}
Rload OUTP OUTN 8
.ends testbed
