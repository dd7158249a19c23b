// Self-checking testbench of rtl/controller.sv (Icarus, iverilog -g2012).
// Prints "N passed, N failed" last and exits non-zero on any failure (run with vvp -N).

`timescale 1ns/1ps

module tb_controller;

    logic       CMP_P = 0, CMP_N = 0, CLK = 0, RST_N = 0;
    logic [1:0] ATTACK = 0, DECAY = 0;
    wire        SELP_EXP, SELP_CLAMP, SELN_EXP, SELN_CLAMP, CM_SEL, REQ_HI;

    controller dut (.*);

    // 1 MHz clock that the tests can stop
    logic clk_en = 1;
    always #500 if (clk_en) CLK = ~CLK;

    integer passed = 0, failed = 0;

    task automatic check(input string what, input logic cond);
        if (cond === 1'b1) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_sel(input string what, input logic pe, pc, ne, nc, cm);
        check({what, ": SELP_EXP"},   SELP_EXP   === pe);
        check({what, ": SELP_CLAMP"}, SELP_CLAMP === pc);
        check({what, ": SELN_EXP"},   SELN_EXP   === ne);
        check({what, ": SELN_CLAMP"}, SELN_CLAMP === nc);
        check({what, ": CM_SEL"},     CM_SEL     === cm);
    endtask

    // reset and return to idle: both comparators low, counters cleared
    task automatic do_reset();
        CMP_P = 0; CMP_N = 0;
        RST_N = 0;
        #2000;
        RST_N = 1;
        #2000;
    endtask

    // wait for REQ_HI to reach level, up to limit ns; returns time taken (ns) or -1
    task automatic wait_req(input logic level, input real limit, output real took);
        real t0;
        t0 = $realtime;
        took = -1;
        while ($realtime - t0 < limit) begin
            if (REQ_HI === level) begin
                took = $realtime - t0;
                return;
            end
            #100;
        end
    endtask

    real took, t_att, t_dec;
    integer i, k;
    real attack_us [0:3] = '{0.0, 50.0, 200.0, 1000.0};
    real decay_ms  [0:3] = '{5.0, 10.0, 20.0, 40.0};

    initial begin
        // ---------------------------------------------------------------- reset
        RST_N = 0; CMP_P = 1; CMP_N = 0; ATTACK = 0; DECAY = 0;
        #3000;
        check_sel("reset with CMP_P high", 0, 0, 0, 0, 0);
        check("reset: REQ_HI low", REQ_HI === 1'b0);
        CMP_P = 0; CMP_N = 1; #100;
        check_sel("reset with CMP_N high", 0, 0, 0, 0, 0);
        check("reset: REQ_HI low (CMP_N)", REQ_HI === 1'b0);
        RST_N = 1; CMP_N = 0; #2000;

        // ------------------------------------------ select combinations, attack 0
        ATTACK = 0; DECAY = 0;
        do_reset();
        check_sel("neither", 0, 0, 0, 0, 0);
        check("neither: REQ_HI low", REQ_HI === 1'b0);

        // stop the clock so that any change below is combinational
        clk_en = 0; #1000;
        CMP_P = 1; #1;
        check_sel("CMP_P alone (combinational, clock stopped)", 1, 0, 0, 1, 1);
        check("attack 0: REQ_HI rises combinationally with CMP_P", REQ_HI === 1'b1);
        CMP_N = 1; #1;
        check_sel("both high", 0, 0, 0, 0, 0);
        CMP_P = 0; #1;
        check_sel("CMP_N alone (combinational, clock stopped)", 0, 1, 1, 0, 1);
        CMP_N = 0; #1;
        check_sel("neither again", 0, 0, 0, 0, 0);
        clk_en = 1;
        #1000;
        do_reset();
        clk_en = 0; #1000;
        CMP_N = 1; #1;
        check("attack 0: REQ_HI rises combinationally with CMP_N", REQ_HI === 1'b1);
        CMP_N = 0; clk_en = 1; #1000;

        // both high is no expansion: no request at attack 0
        do_reset();
        CMP_P = 1; CMP_N = 1; #1;
        check_sel("both high (running clock)", 0, 0, 0, 0, 0);
        check("both high: REQ_HI stays low", REQ_HI === 1'b0);
        #20000;
        check("both high 20 us: REQ_HI stays low", REQ_HI === 1'b0);
        CMP_P = 0; CMP_N = 0;

        // reset during an expansion: linear and REQ_HI low at once
        do_reset();
        CMP_P = 1; #10000;
        check("expansion before reset: REQ_HI high", REQ_HI === 1'b1);
        RST_N = 0; #1;
        check_sel("reset during expansion", 0, 0, 0, 0, 0);
        check("reset during expansion: REQ_HI low", REQ_HI === 1'b0);
        CMP_P = 0; RST_N = 1; #2000;

        // ----------------------------------------------------- every ATTACK value
        for (i = 1; i < 4; i++) begin
            ATTACK = i[1:0]; DECAY = 0;
            do_reset();
            CMP_P = 1;
            #1;
            check($sformatf("attack %0d: no immediate REQ_HI", i), REQ_HI === 1'b0);
            wait_req(1'b1, attack_us[i] * 1000.0 + 20000.0, took);
            t_att = took / 1000.0;
            $display("attack %0d: REQ_HI after %0.1f us (nominal %0.0f us)", i, t_att,
                     attack_us[i]);
            check($sformatf("attack %0d: time within +/-5 us", i),
                  took >= 0 && t_att >= attack_us[i] - 5.0 && t_att <= attack_us[i] + 5.0);
            CMP_P = 0;
            #1000;
        end

        // ------------------------------------------------------ every DECAY value
        for (i = 0; i < 4; i++) begin
            ATTACK = 0; DECAY = i[1:0];
            do_reset();
            CMP_N = 1; #5000;
            check($sformatf("decay %0d: REQ_HI high during expansion", i), REQ_HI === 1'b1);
            CMP_N = 0;
            wait_req(1'b0, decay_ms[i] * 1.0e6 + 100000.0, took);
            t_dec = took / 1.0e6;
            $display("decay %0d: REQ_HI fell after %0.3f ms (nominal %0.0f ms)", i, t_dec,
                     decay_ms[i]);
            check($sformatf("decay %0d: time within +/-10 us", i),
                  took >= 0 && took >= decay_ms[i] * 1.0e6 - 10000.0 &&
                  took <= decay_ms[i] * 1.0e6 + 10000.0);
        end

        // an expansion during the decay restarts it
        ATTACK = 0; DECAY = 0;
        do_reset();
        CMP_P = 1; #5000; CMP_P = 0;
        #3000000;
        CMP_P = 1; #5000; CMP_P = 0;
        #3000000;
        check("decay restarted by a new expansion: REQ_HI still high at 3 ms", REQ_HI === 1'b1);
        wait_req(1'b0, 3000000.0, took);
        check("decay restarted: REQ_HI falls about 5 ms after the last expansion",
              took >= 0 && took >= 1900000.0 && took <= 2100000.0);

        // ------------------------------ 1 kHz tone, ATTACK = 1 ms: 0.32 ms of every 0.5 ms
        ATTACK = 3; DECAY = 2;
        do_reset();
        t_att = -1;
        fork
            begin : tone
                for (k = 0; k < 8; k++) begin
                    if (k % 2 == 0) CMP_P = 1; else CMP_N = 1;
                    #320000;
                    CMP_P = 0; CMP_N = 0;
                    #180000;
                end
            end
            begin : watch
                real t0;
                t0 = $realtime;
                wait (REQ_HI === 1'b1);
                t_att = ($realtime - t0) / 1000.0;
            end
        join_any
        disable fork;
        $display("1 kHz tone, attack 1 ms: REQ_HI after %0.1f us", t_att);
        check("1 kHz tone: REQ_HI about 1 ms after the first expansion",
              t_att >= 995.0 && t_att <= 1010.0);
        // and it holds across the tone's gaps
        CMP_P = 0; CMP_N = 0;
        #400000;
        check("1 kHz tone: REQ_HI held in the gaps (decay 20 ms)", REQ_HI === 1'b1);

        // -------------------------- a short expansion within the attack raises nothing
        ATTACK = 2; DECAY = 0;    // 200 us, 5 ms
        do_reset();
        CMP_P = 1; #100000; CMP_P = 0;           // 100 us < 200 us
        took = -1;
        wait_req(1'b1, 3000000.0, took);
        check("short expansion within attack: no REQ_HI over 3 ms", took < 0);
        // the timer has expired meanwhile: a new expansion raises REQ_HI at once
        CMP_N = 1; #1;
        check("after attack expiry: a new expansion raises REQ_HI at once", REQ_HI === 1'b1);
        #10000; CMP_N = 0;
        #1;
        check("after attack expiry: REQ_HI held after the expansion", REQ_HI === 1'b1);
        wait_req(1'b0, 6000000.0, took);
        check("after attack expiry: REQ_HI falls after the 5 ms decay",
              took >= 4990000.0 && took <= 5010000.0);
        // a decay time without expansion cleared the timer: a short one raises nothing
        #1000;
        CMP_P = 1; #100000; CMP_P = 0;
        took = -1;
        wait_req(1'b1, 1000000.0, took);
        check("after a decay time the attack timer restarts: short expansion, no REQ_HI",
              took < 0);

        // ------------------------- stopped clock freezes counters, not the selects
        ATTACK = 0; DECAY = 0;
        do_reset();
        CMP_P = 1; #5000; CMP_P = 0; #5000;
        check("stopped clock: REQ_HI high before", REQ_HI === 1'b1);
        clk_en = 0;
        #8000000;                                  // longer than the 5 ms decay
        check("stopped clock: REQ_HI held (counters frozen)", REQ_HI === 1'b1);
        CMP_N = 1; #1;
        check_sel("stopped clock: CMP_N alone still selects", 0, 1, 1, 0, 1);
        CMP_N = 0; #1;
        check_sel("stopped clock: back to linear", 0, 0, 0, 0, 0);
        CMP_P = 1; CMP_N = 1; #1;
        check_sel("stopped clock: both high linear", 0, 0, 0, 0, 0);
        CMP_P = 0; CMP_N = 0;
        clk_en = 1;
        wait_req(1'b0, 6000000.0, took);
        check("clock restarted: REQ_HI falls within the remaining decay", took >= 0);

        $display("ctl_passed = %0d", passed);
        $display("ctl_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        // with vvp -N, $stop exits with status 1; $stop(0) and $finish(0) print nothing more
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
