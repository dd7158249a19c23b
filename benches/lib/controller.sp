* ctl_cosim: the controller (rtl/controller.sv) in ngspice's d_cosim on Icarus, for benches.
* Needs build/rtl/controller.vvp (make rtl). Inputs CMP_P, CMP_N, RST_N are DVDD-level
* analog nodes read by adc_bridges (threshold 0.4 / 0.6 of the corner's dvdd); CLK is a
* 1 MHz digital clock made inside; ATTACK and DECAY come from the params (0..3).
* Outputs: dac_bridges (0 / 1 V, 0.5 ns edges) scaled by V(DVDD), so they sit at the
* DVDD pin's level and fall with it (no DVDD: all outputs low, as on chip).
* Bridge delays 0.1 ns (XSPICE defaults are 1 ns).
.subckt ctl_cosim CMP_P CMP_N RST_N SELP_EXP SELP_CLAMP SELN_EXP SELN_CLAMP CM_SEL REQ_HI
+ DVDD GND attack=0 decay=2

* pin settings as analog levels (1 V = logic 1), MSB first
Va1 att1 GND {floor(attack/2)}
Va0 att0 GND {attack - 2*floor(attack/2)}
Vd1 dec1 GND {floor(decay/2)}
Vd0 dec0 GND {decay - 2*floor(decay/2)}
aset [att1 att0 dec1 dec0] [datt1 datt0 ddec1 ddec0] ctl_setb
.model ctl_setb adc_bridge in_low=0.4 in_high=0.6 rise_delay=1e-10 fall_delay=1e-10

* DVDD-level inputs
ain [CMP_P CMP_N RST_N] [dcmp_p dcmp_n drst_n] ctl_inb
.model ctl_inb adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=1e-10 fall_delay=1e-10

* 1 MHz clock (d_osc with a constant control input at GND)
aclk GND dclk ctl_clk
.model ctl_clk d_osc cntl_array=[-1 1] freq_array=[1e6 1e6]

* the controller: ports in the module's order, inputs then outputs, vectors MSB first
adut [dcmp_p dcmp_n dclk drst_n datt1 datt0 ddec1 ddec0]
+ [dselp_exp dselp_clamp dseln_exp dseln_clamp dcm_sel dreq_hi] ctl_vvp
.model ctl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]

* outputs at 1 V, then scaled to the DVDD pin
aout [dselp_exp dselp_clamp dseln_exp dseln_clamp dcm_sel dreq_hi]
+ [u_selp_exp u_selp_clamp u_seln_exp u_seln_clamp u_cm_sel u_req_hi] ctl_outb
.model ctl_outb dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5e-9 t_fall=0.5e-9
B1 SELP_EXP GND V = v(u_selp_exp, GND) * v(DVDD, GND)
B2 SELP_CLAMP GND V = v(u_selp_clamp, GND) * v(DVDD, GND)
B3 SELN_EXP GND V = v(u_seln_exp, GND) * v(DVDD, GND)
B4 SELN_CLAMP GND V = v(u_seln_clamp, GND) * v(DVDD, GND)
B5 CM_SEL GND V = v(u_cm_sel, GND) * v(DVDD, GND)
B6 REQ_HI GND V = v(u_req_hi, GND) * v(DVDD, GND)
.ends ctl_cosim
