ctl_cosim: the controller in d_cosim (benches/lib/controller.sp), attack 1 (50 us), decay 1 (10 ms)
* RST_N low to 5 us. 20-30 us: CMP_P (shorter than the attack: no request).
* 10.5-10.7 ms (after a decay time without expansion cleared the attack timer): CMP_N;
* REQ_HI rises about 50 us after its start and falls 10 ms after its end (20.7 ms).
* 21.0-21.2 ms: CMP_N, then CMP_P too from 21.1 ms (both high: linear);
* 21.15 ms: RST_N low for 10 us.
* Prints the select delays from each CMP edge (ns), REQ_HI's times and levels.
.include $ROOT/benches/lib/controller.sp
Vdv dvdd 0 {dvdd}
Vrst rst 0 PWL(0 0 5u 0 5.001u {dvdd} 21.15m {dvdd} 21.150001m 0 21.16m 0 21.160001m {dvdd})
Vp cp 0 PWL(0 0 20u 0 20.001u {dvdd} 30u {dvdd} 30.001u 0 21.1m 0 21.100001m {dvdd} 21.2m {dvdd} 21.200001m 0)
Vn cn 0 PWL(0 0 10.5m 0 10.500001m {dvdd} 10.7m {dvdd} 10.700001m 0 21.0m 0 21.000001m {dvdd} 21.2m {dvdd} 21.200001m 0)
X1 cp cn rst pe pc ne nc cm req dvdd 0 ctl_cosim attack=1 decay=1
.control
set num_threads=1
tran 1n 21.3m 0 100n
let hd = v(dvdd)[0]/2
set hd = "$&hd"
* expand+ at 20 us: SELP_EXP, SELN_CLAMP, CM_SEL follow CMP_P
meas tran d_pe_on trig v(cp) val=$hd rise=1 targ v(pe) val=$hd rise=1
meas tran d_nc_on trig v(cp) val=$hd rise=1 targ v(nc) val=$hd rise=1
meas tran d_cm_on trig v(cp) val=$hd rise=1 targ v(cm) val=$hd rise=1
meas tran d_pe_off trig v(cp) val=$hd fall=1 targ v(pe) val=$hd fall=1
let a = d_pe_on*1e9
echo "cmp_p_to_selp_exp_ns = $&a"
let a = d_nc_on*1e9
echo "cmp_p_to_seln_clamp_ns = $&a"
let a = d_cm_on*1e9
echo "cmp_p_to_cm_sel_ns = $&a"
let a = d_pe_off*1e9
echo "cmp_p_fall_to_selp_exp_ns = $&a"
meas tran req_60u find v(req) at=60u
meas tran req_9m find v(req) at=9m
echo "req_hi_after_short_expansion_v = $&req_60u"
echo "req_hi_at_9ms_v = $&req_9m"
* expand- at 10.5 ms
meas tran d_pc_on trig v(cn) val=$hd rise=1 targ v(pc) val=$hd rise=1
meas tran d_ne_on trig v(cn) val=$hd rise=1 targ v(ne) val=$hd rise=1
let a = d_pc_on*1e9
echo "cmp_n_to_selp_clamp_ns = $&a"
let a = d_ne_on*1e9
echo "cmp_n_to_seln_exp_ns = $&a"
meas tran t_req_up when v(req)=$hd rise=1
meas tran t_req_dn when v(req)=$hd fall=1
let a = (t_req_up - 10.5m)*1e6
echo "req_hi_attack_us = $&a"
let a = (t_req_dn - 10.7m)*1e3
echo "req_hi_decay_ms = $&a"
* both high (21.1-21.15 ms) and reset (21.15-21.16 ms)
meas tran pe_both find v(pe) at=21.12m
meas tran pc_both find v(pc) at=21.12m
meas tran cm_both find v(cm) at=21.12m
meas tran cm_n find v(cm) at=21.05m
meas tran pc_rst find v(pc) at=21.155m
meas tran cm_rst find v(cm) at=21.155m
echo "both_high_selp_exp_v = $&pe_both"
echo "both_high_selp_clamp_v = $&pc_both"
echo "both_high_cm_sel_v = $&cm_both"
echo "cmp_n_alone_cm_sel_v = $&cm_n"
echo "reset_selp_clamp_v = $&pc_rst"
echo "reset_cm_sel_v = $&cm_rst"
.endc
.end
