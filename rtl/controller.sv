// Rebrail controller: mode selects and high-rail request.
//
// Selects follow the comparators combinationally (no clock in that path), one-hot:
//   CMP_P alone      -> SELP_EXP, SELN_CLAMP, CM_SEL   (expand +)
//   CMP_N alone      -> SELP_CLAMP, SELN_EXP, CM_SEL   (expand -)
//   neither or both  -> all low                        (linear)
// RST_N low forces linear mode and REQ_HI low.
//
// REQ_HI (rail request):
//   - ATTACK = 0: rises combinationally with an expansion (R5).
//   - ATTACK = 1, 2, 3: 50 us, 200 us, 1 ms. The attack timer starts at the first
//     (synchronised) expansion and runs on, whether or not the expansion lasts; it is
//     cleared only by a decay time without expansion. Once it has expired, any
//     present or new expansion raises REQ_HI (combinationally for a new one). An
//     expansion that ends within the attack time raises nothing by itself.
//   - REQ_HI falls after the decay time (DECAY 0..3: 5, 10, 20, 40 ms) without
//     expansion; the same event clears the attack timer.
// Counters run on CLK (1 MHz) from a two-flop synchroniser of the expansion signal;
// a stopped CLK freezes only the counters.

`timescale 1ns/1ps

module controller (
    input  wire       CMP_P,
    input  wire       CMP_N,
    input  wire       CLK,
    input  wire       RST_N,
    input  wire [1:0] ATTACK,
    input  wire [1:0] DECAY,
    output wire       SELP_EXP,
    output wire       SELP_CLAMP,
    output wire       SELN_EXP,
    output wire       SELN_CLAMP,
    output wire       CM_SEL,
    output wire       REQ_HI
);

    // ---- combinational selects ----------------------------------------------
    wire exp_p = CMP_P & ~CMP_N & RST_N;   // expand +
    wire exp_n = CMP_N & ~CMP_P & RST_N;   // expand -
    wire expn  = exp_p | exp_n;            // any expansion

    assign SELP_EXP   = exp_p;
    assign SELN_CLAMP = exp_p;
    assign SELP_CLAMP = exp_n;
    assign SELN_EXP   = exp_n;
    assign CM_SEL     = expn;

    // ---- times in CLK cycles (1 MHz) ----------------------------------------
    // attack_n: cycles from the first synchronised expansion to expiry.
    logic [9:0] attack_n;
    always_comb begin
        case (ATTACK)
            2'd1:    attack_n = 10'd50;     // 50 us
            2'd2:    attack_n = 10'd200;    // 200 us
            2'd3:    attack_n = 10'd1000;   // 1 ms
            default: attack_n = 10'd0;      // 0: combinational
        endcase
    end

    // decay_n: cycles without synchronised expansion before release.
    logic [15:0] decay_n;
    always_comb begin
        case (DECAY)
            2'd0:    decay_n = 16'd5000;    // 5 ms
            2'd1:    decay_n = 16'd10000;   // 10 ms
            2'd2:    decay_n = 16'd20000;   // 20 ms
            default: decay_n = 16'd40000;   // 40 ms
        endcase
    end

    // ---- two-flop synchroniser ------------------------------------------------
    logic sync1, sync2;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= expn;
            sync2 <= sync1;
        end
    end

    // ---- attack and decay state ------------------------------------------------
    logic        armed;      // attack timer running (first expansion seen)
    logic        att_done;   // attack time expired
    logic [9:0]  att_cnt;    // attack count
    logic [15:0] dec_cnt;    // cycles since the last synchronised expansion
    logic        req_q;      // registered request

    wire decay_end = armed & ~sync2 & (dec_cnt >= decay_n - 16'd1);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            armed    <= 1'b0;
            att_done <= 1'b0;
            att_cnt  <= 10'd0;
            dec_cnt  <= 16'd0;
            req_q    <= 1'b0;
        end else if (decay_end) begin
            // a decay time without expansion: release and clear the attack timer
            armed    <= 1'b0;
            att_done <= 1'b0;
            att_cnt  <= 10'd0;
            dec_cnt  <= 16'd0;
            req_q    <= 1'b0;
        end else begin
            if (sync2)
                dec_cnt <= 16'd0;
            else if (armed)
                dec_cnt <= dec_cnt + 16'd1;

            if (sync2 && !armed)
                armed <= 1'b1;

            // the attack timer runs from the first expansion, expansion or not
            if ((armed || sync2) && !att_done) begin
                if (att_cnt + 10'd1 >= attack_n)
                    att_done <= 1'b1;
                else
                    att_cnt <= att_cnt + 10'd1;
            end

            // a present expansion after expiry (or at attack 0) holds the request
            if (sync2 && (att_done || attack_n == 10'd0))
                req_q <= 1'b1;
        end
    end

    // New expansions after expiry (or at attack 0) raise REQ_HI at once.
    assign REQ_HI = RST_N & (req_q | (expn & (att_done | (ATTACK == 2'd0))));

endmodule
