// Wake-up sequencer testbench

`timescale 1ps/1ps

module tb_wake_sequencer;

    localparam int TCLK = 4000;   // ps
    localparam int M_OFF = 0, M_BIAS = 1, M_COARSE = 2, M_FINE = 3,
                   M_ARM = 4, M_RUN = 5, M_HALT = 6, M_BAD = 7;

    logic       clk = 1'b0, en = 1'b0, hit = 1'b0, undecided = 1'b0;
    logic       rst_n;            // driven 0 at time 0: a negedge from X
    logic [7:0] out_bits;
    wire  [4:0] in_bits = {undecided, hit, en, rst_n, clk};

    wake_sequencer dut (.in_bits(in_bits), .out_bits(out_bits));

    always #(TCLK / 2) clk = ~clk;

    int failures = 0;
    int checks   = 0;

    function automatic int decode(input logic [7:0] o);
        if (^o[6:0] === 1'bx) return M_BAD;
        case (o[6:0])
            7'b0000000: return M_OFF;
            7'b0000011: return M_BIAS;
            7'b0001111: return M_COARSE;
            7'b0000111: return M_FINE;
            7'b0010011: return M_ARM;
            7'b0110011: return M_RUN;
            7'b1010011: return M_HALT;
            default:    return M_BAD;
        endcase
    endfunction

    function automatic string mname(input int m);
        case (m)
            M_OFF: return "OFF";       M_BIAS: return "BIAS";
            M_COARSE: return "COARSE"; M_FINE: return "FINE";
            M_ARM: return "ARM";       M_RUN: return "RUN";
            M_HALT: return "HALT";     default: return "BAD";
        endcase
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ---- hit driver -------------------------------------------------------
    // In COARSE, sample k (k = 1 at the first rising edge in COARSE) is
    // base ^ (number of entries of chg[] that are <= k, odd).
    // Outside COARSE hit = hit_idle, or toggles each cycle when idle_toggle.
    int   chg[$];
    logic base = 1'b0, hit_idle = 1'b0;
    bit   idle_toggle = 1'b0;
    int   k_coarse = 0;

    always @(posedge clk) begin
        #1200;
        if (decode(out_bits) == M_COARSE) begin
            int n;
            k_coarse++;
            n = 0;
            foreach (chg[i]) if (chg[i] <= k_coarse) n++;
            hit <= base ^ n[0];
        end else begin
            k_coarse = 0;
            hit <= idle_toggle ? ~hit : hit_idle;
        end
    end

    // ---- undecided driver -------------------------------------------------
    // As in the phase generator: set when a compare starts, cleared by its
    // decision, held while the clock is disabled. A compare runs in the mode
    // that the edge at its start entered; one in miss_mode, while
    // misses_left > 0, ends without a decision.
    int miss_mode = -1;
    int misses_left = 0;

    always @(posedge clk) begin
        int start_mode;
        #100;
        start_mode = decode(out_bits);
        if (out_bits[1] === 1'b1) undecided <= 1'b1;
        #1100;
        if (out_bits[1] === 1'b1) begin
            if (start_mode == miss_mode && misses_left > 0) misses_left--;
            else undecided <= 1'b0;
        end
    end

    // ---- monitor: mode at each falling edge, preset and X checks ----------
    int   mode = M_OFF;
    bit   preset_must_be_0 = 1'b0;
    event sampled;                 // mode updated; the tests wait on this

    always @(negedge clk) begin
        mode = decode(out_bits);
        if (rst_n === 1'b1) begin
            check(^out_bits !== 1'bx, "an output bit is X or Z");
            check(mode != M_BAD, $sformatf("illegal output pattern %b", out_bits));
        end
        if (preset_must_be_0)
            check(out_bits[7] === 1'b0, "preset high with rst_n high");
        -> sampled;
    end

    // ---- gated mode clock: edges counted, none allowed in RUN and HALT ---
    int mode_edges = 0;
    always @(posedge dut.u_core.mode_clk) mode_edges++;

    task automatic expect_quiet(input int m, input int n, input string what);
        int start_edges = mode_edges;
        expect_stay(m, n, what);
        check(mode_edges == start_edges, $sformatf("%s: mode clock ran %0d edges in %s",
                                              what, mode_edges - start_edges, mname(m)));
    endtask

    // ---- helpers ----------------------------------------------------------
    task automatic cycles(input int n);
        repeat (n) @(sampled);
    endtask

    // Wait (at most max_cycles) until the mode is m.
    task automatic wait_mode(input int m, input int max_cycles, input string what);
        int n = 0;
        while (mode != m && n < max_cycles) begin
            @(sampled);
            n++;
        end
        check(mode == m, $sformatf("%s: mode %s not reached in %0d cycles (is %s)",
                                   what, mname(m), max_cycles, mname(mode)));
    endtask

    // The mode is m now (its first cycle): count its cycles, check the count
    // and the mode that follows.
    task automatic expect_len(input int m, input int len, input int next_m,
                              input string what);
        int n = 0;
        check(mode == m, $sformatf("%s: expected %s, is %s", what, mname(m), mname(mode)));
        while (mode == m && n < len + 10) begin
            @(sampled);
            n++;
        end
        check(n == len, $sformatf("%s: %s lasted %0d cycles, expected %0d",
                                  what, mname(m), n, len));
        check(mode == next_m, $sformatf("%s: after %s came %s, expected %s",
                                        what, mname(m), mname(mode), mname(next_m)));
        $display("  %-28s %-6s %4d cycles -> %s at %0t ps", what, mname(m), n,
                 mname(mode), $time);
    endtask

    // Stay in m for n cycles.
    task automatic expect_stay(input int m, input int n, input string what);
        int bad = 0;
        repeat (n) begin
            @(sampled);
            if (mode != m) bad++;
        end
        check(bad == 0, $sformatf("%s: left %s in %0d of %0d cycles", what, mname(m), bad, n));
    endtask

    // STALL shows OFF's outputs with en high; the state register tells them apart.
    localparam logic [2:0] S_STALL = 3'd7;

    // The next compare that starts in mode m misses its decision. valid must be
    // low before the next rising edge, and the sequencer in STALL after it.
    task automatic miss_in(input int m, input string what);
        int n = 0;
        miss_mode = m;
        misses_left = 1;
        while (misses_left > 0 && n < 300) begin
            @(sampled);
            n++;
        end
        check(misses_left == 0, $sformatf("%s: no compare started in %s", what, mname(m)));
        miss_mode = -1;
        // valid is low before the edge that would report the missed compare
        #(TCLK / 2 - 300);
        check(out_bits[5] === 1'b0, $sformatf("%s: valid high after the missed compare", what));
        // the missed compare started at the edge before the last sample
        cycles(1);
        check(dut.u_core.state == S_STALL,
              $sformatf("%s: state %0d, not STALL, one edge after the missed compare",
                        what, dut.u_core.state));
        check(out_bits === 8'b0, $sformatf("%s: STALL outputs %b", what, out_bits));
        $display("  %-28s STALL at %0t ps", what, $time);
    endtask

    // STALL already shows OFF's outputs, so wait on the state register itself.
    task automatic wait_state(input logic [2:0] s, input int max_cycles, input string what);
        int n = 0;
        while (dut.u_core.state != s && n < max_cycles) begin
            @(sampled);
            n++;
        end
        check(dut.u_core.state == s, $sformatf("%s: state %0d not reached in %0d cycles",
                                               what, s, max_cycles));
    endtask

    // Stay in STALL for n cycles, the mode clock quiet, valid low.
    task automatic expect_stall(input int n, input string what);
        int bad = 0;
        int start_edges = mode_edges;
        repeat (n) begin
            @(sampled);
            if (dut.u_core.state != S_STALL || out_bits !== 8'b0) bad++;
        end
        check(bad == 0, $sformatf("%s: left STALL in %0d of %0d cycles", what, bad, n));
        check(mode_edges == start_edges, $sformatf("%s: mode clock ran %0d edges in STALL",
                                                  what, mode_edges - start_edges));
    endtask

    // Set en mid-cycle and check the mode is reached within 4 cycles.
    task automatic en_set(input logic v);
        @(posedge clk);
        #(TCLK / 2 + 300);
        en = v;
    endtask

    task automatic start_from_off(input string what);
        en_set(1'b1);
        wait_mode(M_BIAS, 4, {what, ": en rise to BIAS"});
    endtask

    // Full calibration with COARSE changes at samples c1, c2, ending in RUN.
    task automatic calibrate(input int c1, input int c2, input logic b,
                             input logic idle, input string what);
        chg = '{c1, c2};
        base = b;
        hit_idle = idle;
        start_from_off(what);
        expect_len(M_BIAS, 8, M_COARSE, what);
        expect_len(M_COARSE, c2, M_FINE, what);
        expect_len(M_FINE, 48, M_ARM, what);
        expect_len(M_ARM, 1, M_RUN, what);
        check(out_bits[5] === 1'b1, {what, ": valid not 1 in RUN"});
    endtask

    // ---- watchdog ---------------------------------------------------------
    initial begin
        #(40_000 * TCLK);
        failures++;
        $display("FAIL: watchdog, bench did not finish");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // ---- the tests --------------------------------------------------------
    initial begin
        $display("wake_sequencer bench");
        rst_n = 1'b0;

        // 1. Reset before any clock edge: preset high at once, rest 0.
        #100;
        check(out_bits === 8'b1000_0000, $sformatf("in reset: out_bits %b", out_bits));
        cycles(3);
        check(out_bits === 8'b1000_0000, $sformatf("in reset, clocked: out_bits %b", out_bits));
        // Release with en low: OFF, preset low within 2 edges.
        @(posedge clk); #(TCLK / 2 + 300); rst_n = 1'b1;
        cycles(2);
        check(out_bits === 8'b0000_0000, $sformatf("after release: out_bits %b", out_bits));
        preset_must_be_0 = 1'b1;
        expect_stay(M_OFF, 20, "en low after release");

        // 2. Nominal wake-up, changes at samples 2 and 3 (shortest COARSE).
        calibrate(2, 3, 1'b0, 1'b0, "wake c=2,3");
        expect_quiet(M_RUN, 50, "RUN holds");

        // 3. en low from RUN back to OFF.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low from RUN");
        check(out_bits === 8'b0, $sformatf("OFF after RUN: out_bits %b", out_bits));
        expect_stay(M_OFF, 10, "OFF holds");

        // 4. First COARSE sample ignored: hit 1 before COARSE, 0 at sample 1.
        //    A change counted against the BIAS value would end COARSE at 5.
        calibrate(5, 9, 1'b0, 1'b1, "first sample ignored");
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");

        // 5. Later changes, hit starting at 1.
        calibrate(30, 77, 1'b1, 1'b0, "wake c=30,77");
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");

        // 6. Second change exactly at sample 256: FINE, not HALT.
        calibrate(200, 256, 1'b0, 1'b0, "wake c=200,256");
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");

        // 7. hit never changes: HALT after 256 cycles, cal_timeout, valid 0.
        chg = '{};
        base = 1'b0;
        hit_idle = 1'b0;
        start_from_off("halt, no change");
        expect_len(M_BIAS, 8, M_COARSE, "halt, no change");
        expect_len(M_COARSE, 256, M_HALT, "halt, no change");
        check(out_bits[6:4] === 3'b101, $sformatf("HALT: cal_timeout/valid/step %b", out_bits[6:4]));
        // HALT stays, whatever hit does.
        idle_toggle = 1'b1;
        expect_quiet(M_HALT, 300, "HALT holds with hit toggling");
        idle_toggle = 1'b0;
        // Left by en low then high.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "HALT, en low");
        check(out_bits === 8'b0, $sformatf("OFF after HALT: out_bits %b", out_bits));
        calibrate(3, 6, 1'b0, 1'b0, "after HALT, new en rise");

        // 8. One change only: HALT too. Then left by rst_n low.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        chg = '{100};
        start_from_off("halt, one change");
        expect_len(M_BIAS, 8, M_COARSE, "halt, one change");
        expect_len(M_COARSE, 256, M_HALT, "halt, one change");
        expect_stay(M_HALT, 20, "HALT holds");
        preset_must_be_0 = 1'b0;
        @(posedge clk); #(TCLK / 2 + 300); rst_n = 1'b0;
        #100;
        check(out_bits === 8'b1000_0000,
              $sformatf("rst_n low in HALT (no edge yet): out_bits %b", out_bits));
        cycles(5);
        check(out_bits === 8'b1000_0000, $sformatf("rst_n low, clocked: out_bits %b", out_bits));
        // Release with en still high: preset low, then BIAS within 4 edges.
        @(posedge clk); #(TCLK / 2 + 300); rst_n = 1'b1;
        chg = '{2, 3};
        wait_mode(M_BIAS, 4, "release with en high");
        check(out_bits[7] === 1'b0, "preset still high in BIAS");
        preset_must_be_0 = 1'b1;
        expect_len(M_BIAS, 8, M_COARSE, "release with en high");
        expect_len(M_COARSE, 3, M_FINE, "release with en high");

        // 9. en low during FINE: OFF.
        cycles(10);
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low in FINE");
        // en low during COARSE: OFF.
        chg = '{};
        start_from_off("en low in COARSE");
        wait_mode(M_COARSE, 10, "en low in COARSE");
        cycles(20);
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low in COARSE");
        expect_stay(M_OFF, 10, "OFF holds");

        // 10. Missing decisions in BIAS are ignored: the tail bias may still settle.
        chg = '{4, 7};
        hit_idle = 1'b0;
        miss_mode = M_BIAS;
        misses_left = 8;
        start_from_off("misses in BIAS");
        expect_len(M_BIAS, 8, M_COARSE, "misses in BIAS");
        check(misses_left == 0, $sformatf("misses in BIAS: %0d misses not used", misses_left));
        miss_mode = -1;
        expect_len(M_COARSE, 7, M_FINE, "misses in BIAS");
        expect_len(M_FINE, 48, M_ARM, "misses in BIAS");
        expect_len(M_ARM, 1, M_RUN, "misses in BIAS");

        // 11. Missing decision in RUN: STALL, held with en high whatever hit and
        //     the later compares do, left by en low, and valid back after a new rise.
        expect_quiet(M_RUN, 20, "RUN before the miss");
        miss_in(M_RUN, "miss in RUN");
        idle_toggle = 1'b1;
        expect_stall(100, "miss in RUN");
        idle_toggle = 1'b0;
        en_set(1'b0);
        wait_state(3'd0, 4, "STALL, en low");
        calibrate(2, 3, 1'b0, 1'b0, "after STALL, new en rise");
        expect_quiet(M_RUN, 20, "RUN after STALL");

        // 12. Missing decision in COARSE: STALL, not HALT, past COARSE's
        //     limit. Left by rst_n low, then valid back.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        chg = '{};
        start_from_off("miss in COARSE");
        wait_mode(M_COARSE, 10, "miss in COARSE");
        cycles(5);
        miss_in(M_COARSE, "miss in COARSE");
        expect_stall(300, "miss in COARSE");
        check(out_bits[6] === 1'b0, "miss in COARSE: cal_timeout set");
        preset_must_be_0 = 1'b0;
        @(posedge clk); #(TCLK / 2 + 300); rst_n = 1'b0;
        #100;
        check(out_bits === 8'b1000_0000,
              $sformatf("rst_n low in STALL: out_bits %b", out_bits));
        cycles(3);
        @(posedge clk); #(TCLK / 2 + 300); rst_n = 1'b1;
        chg = '{3, 5};
        wait_mode(M_BIAS, 4, "release after STALL");
        preset_must_be_0 = 1'b1;
        expect_len(M_BIAS, 8, M_COARSE, "release after STALL");
        expect_len(M_COARSE, 5, M_FINE, "release after STALL");
        expect_len(M_FINE, 48, M_ARM, "release after STALL");
        expect_len(M_ARM, 1, M_RUN, "release after STALL");

        // 13. Missing decision in FINE and in ARM: STALL.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        chg = '{2, 3};
        start_from_off("miss in FINE");
        wait_mode(M_FINE, 20, "miss in FINE");
        cycles(10);
        miss_in(M_FINE, "miss in FINE");
        expect_stall(20, "miss in FINE");
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        start_from_off("miss in ARM");
        miss_in(M_ARM, "miss in ARM");
        expect_stall(20, "miss in ARM");

        // 14. Missing decision in HALT: HALT holds, cal_timeout stays.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        chg = '{};
        start_from_off("miss in HALT");
        expect_len(M_BIAS, 8, M_COARSE, "miss in HALT");
        expect_len(M_COARSE, 256, M_HALT, "miss in HALT");
        miss_mode = M_HALT;
        misses_left = 5;
        expect_quiet(M_HALT, 20, "HALT with missing decisions");
        check(misses_left == 0, "miss in HALT: misses not used");
        miss_mode = -1;
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
