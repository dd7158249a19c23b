// rebrail.va: the Rebrail channel as a model of its efficiency (OpenVAF, continuous time).
//
// The channel (architecture sections 1 and 2), its controller (rtl/controller.sv) and the
// rail source of the benches (benches/lib/rail.sp), as equations. Every event of the
// circuit is a continuous state here: the comparators' hysteresis, the controller's
// attack and decay, the rail source's delay and edges are nodes with ddt and smooth
// switches; no cross, timer, transition, idtmod or absdelay. docs/model.md derives each
// equation and says which block run gives each parameter (benches/model_cmd.py).
//
// Ports
//   INP INN     input pins; u = (V(INP) - V(INN)) / 2, read at the pins (no current)
//   OUTP OUTN   bridge nodes, each an ideal source behind rout
//   REQ_HI SELP_EXP SELN_EXP   the controller's request and expansion selects, at V(DVDD)
//   VRAIL       the rail source's output (its ideal source behind r_rail)
//   VSUP VDD DVDD GND          the channel's supply pins; the currents drawn there are
//               each half's load current from the rail that sources it plus the
//               quiescent currents
//
// Zero is allowed for: hyst_*, headroom_*, iq_*, t_cmp (with no hysteresis), t_attack,
// t_decay, t_delay, t_rise, t_fall: the closed-form case (docs/model.md, section 4).

`include "constants.vams"
`include "disciplines.vams"

// smooth switch from 0 to 1 over about +/- 2 w about x = 0
`define STEP(x, w) (0.5 * (1.0 + tanh((x) / (w))))
// smooth max(x, 0), within e / 2
`define POS(x, e) (0.5 * ((x) + sqrt((x) * (x) + (e) * (e))))
// smooth min and max, within e / 2
`define SMIN(a, b, e) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + (e) * (e))))
`define SMAX(a, b, e) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + (e) * (e))))

module rebrail(INP, INN, OUTP, OUTN, REQ_HI, SELP_EXP, SELN_EXP, VRAIL, VSUP, VDD, DVDD, GND);
    inout INP, INN, OUTP, OUTN, REQ_HI, SELP_EXP, SELN_EXP, VRAIL, VSUP, VDD, DVDD, GND;
    electrical INP, INN, OUTP, OUTN, REQ_HI, SELP_EXP, SELN_EXP, VRAIL, VSUP, VDD, DVDD, GND;
    // states, each a dimensionless 0..1 on an internal node
    electrical cp, cn;      // comparators: expansion of u > 0 and of u < 0
    electrical arm;         // decay hold of any expansion (the controller's armed state)
    electrical att;         // attack timer
    electrical req;         // decay hold of the request
    electrical dly;         // rail source: the request through its delay
    electrical ramp;        // rail source: the edge, 0 at the low rail and 1 at the high rail

    // processor and amplifiers: OUT = level + gain u in each mode (block run "channel")
    parameter real glin_p = 2.0;        // linear mode, OUTP = vlin_p + glin_p u
    parameter real glin_n = 2.0;        // linear mode, OUTN = vlin_n - glin_n u
    parameter real vlin_p = 0.7;
    parameter real vlin_n = 0.7;
    parameter real gexp_p = 4.0;        // expand +, OUTP = vexp_p + gexp_p u
    parameter real gexp_n = 4.0;        // expand -, OUTN = vexp_n - gexp_n u
    parameter real vexp_p = 0.2;
    parameter real vexp_n = 0.2;
    parameter real vclamp_p = 0.2;      // expand -, OUTP clamped
    parameter real vclamp_n = 0.2;      // expand +, OUTN clamped
    // comparators (block run "threshold"): rising threshold in u and hysteresis, each polarity
    parameter real vth_p = 0.25 from [0:inf);
    parameter real vth_n = 0.25 from [0:inf);
    parameter real hyst_p = 0.02 from [0:inf);
    parameter real hyst_n = 0.02 from [0:inf);
    parameter real t_cmp = 50e-9 from [0:inf);      // decision time of comparator and selects
    // amplifiers' headroom at clipping (block run "channel", overdriven) and output resistance
    parameter real headroom_hi = 0.1 from [0:inf);  // least VSUP - OUT
    parameter real headroom_lo = 0.1 from [0:inf);  // least OUT - GND
    parameter real rout = 1e-3 from (0:inf);
    // quiescent currents (block run "channel", idle), at VSUP = vlow and at VSUP = vhigh
    parameter real iq_vdd_lo = 0.0 from [0:inf);
    parameter real iq_vdd_hi = 0.0 from [0:inf);
    parameter real iq_vsup_lo = 0.0 from [0:inf);
    parameter real iq_vsup_hi = 0.0 from [0:inf);
    parameter real iq_dvdd = 0.0 from [0:inf);
    // controller (rtl/controller.sv): attack and decay times
    parameter real t_attack = 0.0 from [0:inf);
    parameter real t_decay = 20e-3 from [0:inf);
    parameter real t_hold = 1e-6 from (0:inf);       // a hold charges within t_hold of an expansion
    // rail source (benches/lib/rail.sp)
    parameter real vlow = 1.4 from (0:inf);
    parameter real vhigh = 3.3 from (0:inf);
    parameter real t_delay = 5e-6 from [0:inf);
    parameter real t_rise = 20e-6 from [0:inf);
    parameter real t_fall = 50e-6 from [0:inf);
    parameter real r_rail = 0.1 from (0:inf);
    // smoothing of the switches (numerical, not figures of the circuit)
    parameter real w_u = 1e-4 from (0:inf);          // V of u
    parameter real w_s = 1e-3 from (0:inf);          // of a 0..1 state
    parameter real w_f = 1e-2 from (0:inf);          // where a rail follower settles
    parameter real w_h = 1e-6 from (0:inf);          // a hold's release (0.2 us at 20 ms)
    parameter real w_v = 1e-3 from (0:inf);          // V, clipping
    parameter real w_i = 1e-6 from (0:inf);          // A, the rail a half draws from

    real u, cpv, cnv, ep, en, lin, e, vdv;
    real vp, vn, vtop, ip, in_, k, iq_vdd, iq_vsup;
    real kh, ka, armed, att_done, fire, reqv, dl, ddl, rp, x, tedge, vsrc;
    real q_th, a_th;

    analog begin
        q_th = exp(-1.0);            // a hold released at 1/e: t_decay after its last charge
        a_th = 1.0 - exp(-1.0);      // the attack timer expires at 1 - 1/e: t_attack after arming
        vdv = V(DVDD, GND);

        // ---- processor: comparators with hysteresis, then the mode ----
        u = 0.5 * V(INP, INN);
        cpv = V(cp);
        cnv = V(cn);
        // t_cmp dc/dt = step(u - vth + hyst c) - c: rises at vth, falls at vth - hyst
        I(cp) <+ t_cmp * ddt(V(cp)) + V(cp) - `STEP(u - vth_p + hyst_p * cpv, w_u);
        I(cn) <+ t_cmp * ddt(V(cn)) + V(cn) - `STEP(-u - vth_n + hyst_n * cnv, w_u);
        ep = cpv * (1.0 - cnv);      // expand +; both comparators at once keep linear mode
        en = cnv * (1.0 - cpv);      // expand -
        lin = 1.0 - ep - en;
        e = ep + en;

        // ---- amplifiers: each mode's line, clipped at the headroom ----
        vp = lin * (vlin_p + glin_p * u) + ep * (vexp_p + gexp_p * u) + en * vclamp_p;
        vn = lin * (vlin_n - glin_n * u) + en * (vexp_n - gexp_n * u) + ep * vclamp_n;
        vtop = V(VSUP, GND) - headroom_hi;
        vp = `SMAX(`SMIN(vp, vtop, w_v), headroom_lo, w_v);
        vn = `SMAX(`SMIN(vn, vtop, w_v), headroom_lo, w_v);
        I(OUTP, GND) <+ (V(OUTP, GND) - vp) / rout;
        I(OUTN, GND) <+ (V(OUTN, GND) - vn) / rout;
        ip = (vp - V(OUTP, GND)) / rout;     // current out of OUTP into the load
        in_ = (vn - V(OUTN, GND)) / rout;

        // ---- supply currents ----
        // each half draws the current it sources from VSUP; a half that sinks returns it to
        // GND; the quiescent currents follow the rail between its two levels
        if (vhigh - vlow > 1e-6)
            k = `SMAX(`SMIN((V(VSUP, GND) - vlow) / (vhigh - vlow), 1.0, w_s), 0.0, w_s);
        else
            k = 1.0;
        iq_vdd = iq_vdd_lo + (iq_vdd_hi - iq_vdd_lo) * k;
        iq_vsup = iq_vsup_lo + (iq_vsup_hi - iq_vsup_lo) * k;
        I(VSUP, GND) <+ `POS(ip, w_i) + `POS(in_, w_i) + iq_vsup;
        I(VDD, GND) <+ iq_vdd;
        I(DVDD, GND) <+ iq_dvdd;

        // ---- controller: attack and decay ----
        // a hold h: t_decay dh/dt = kh x (1 - h) - (1 - x) h for an input x in 0..1: it
        // charges within t_hold while x is high and decays from 1 with t_decay, so it
        // stays above 1/e for t_decay after x falls; with t_decay = 0 it is x itself
        kh = max(1.0, t_decay / t_hold);
        ka = max(1.0, t_attack / t_hold);
        I(arm) <+ t_decay * ddt(V(arm)) - kh * e * (1.0 - V(arm)) + (1.0 - e) * V(arm);
        armed = `STEP(V(arm) - q_th, w_h);
        // the attack timer runs from the first expansion, while armed: t_attack da/dt =
        // armed (1 - a) - ka (1 - armed) a; it expires at 1 - 1/e, t_attack after arming
        I(att) <+ t_attack * ddt(V(att)) - armed * (1.0 - V(att)) + ka * (1.0 - armed) * V(att);
        if (t_attack > 0.0)
            att_done = `STEP(V(att) - a_th, w_h);
        else
            att_done = 1.0;
        // an expansion after expiry raises the request at once and charges its hold;
        // the request falls t_decay after the last such expansion
        fire = e * att_done;
        I(req) <+ t_decay * ddt(V(req)) - kh * fire * (1.0 - V(req)) + (1.0 - fire) * V(req);
        reqv = 1.0 - (1.0 - `STEP(V(req) - q_th, w_h)) * (1.0 - fire);
        I(REQ_HI, GND) <+ (V(REQ_HI, GND) - vdv * reqv) / 1e3;
        I(SELP_EXP, GND) <+ (V(SELP_EXP, GND) - vdv * ep) / 1e3;
        I(SELN_EXP, GND) <+ (V(SELN_EXP, GND) - vdv * en) / 1e3;

        // ---- rail source: delay, then linear edges ----
        // a slew-limited follower, dy/dt = x / (tau sqrt(x^2 + w_f^2)), x = target - y:
        // y moves at 1 / tau toward its target and settles within about w_f; with tau = 0
        // it is y = target
        // the delay: tau = 2 t_delay, so y crosses 1/2 t_delay after the request changes
        dl = V(dly);
        x = reqv - dl;
        if (t_delay > 0.0)
            I(dly) <+ ddt(V(dly)) - x / (2.0 * t_delay * sqrt(x * x + w_f * w_f));
        else
            I(dly) <+ -x;
        ddl = `STEP(dl - 0.5, w_s);
        // the edge: tau = t_rise rising, t_fall falling (0 at the low rail, 1 at the high)
        rp = V(ramp);
        x = ddl - rp;
        tedge = max(t_rise * `STEP(x, w_f) + t_fall * (1.0 - `STEP(x, w_f)), 1e-9);
        if (t_rise > 0.0 || t_fall > 0.0)
            I(ramp) <+ ddt(V(ramp)) - x / (tedge * sqrt(x * x + w_f * w_f));
        else
            I(ramp) <+ -x;
        vsrc = vlow + (vhigh - vlow) * rp;
        I(VRAIL, GND) <+ (V(VRAIL, GND) - vsrc) / r_rail;
    end
endmodule
