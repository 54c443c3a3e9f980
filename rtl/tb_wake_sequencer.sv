// Wake-up sequencer testbench

`timescale 1ps/1ps

module tb_wake_sequencer;

    localparam int TCLK = 4000;   // ps
    localparam int FINE_CYCLES = 48, END_WAIT = 8;   // as in the sequencer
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
    // Loop model (script_on = 0): the hold, in microvolts from the balance,
    // moves by the pump's step after each decision in COARSE and FINE, and hit
    // is high while the hold lies below the balance. An upset forces one
    // decision: upset_mode and upset_at name the mode and its compare (1 for
    // the first compare that starts in that mode), upset_value the decision.
    // Scripted COARSE (script_on = 1): sample k (k = 1 at the first rising
    // edge in COARSE) is base ^ (number of entries of chg[] that are <= k,
    // odd), and FINE alternates. Elsewhere hit = hit_idle, or toggles each
    // cycle when idle_toggle.
    bit   script_on = 1'b0;
    int   hold_uv = 0;
    int   coarse_up = 1700, coarse_down = 1700, fine_up = 150, fine_down = 270;
    int   upset_mode[$], upset_at[$];
    int   upset_value[$];
    int   chg[$];
    logic base = 1'b0, hit_idle = 1'b0;
    bit   idle_toggle = 1'b0;
    int   k_coarse = 0, k_mode = 0, last_mode = M_OFF;
    logic last_fine = 1'bx;        // the last decision made in FINE

    always @(posedge clk) begin
        int m, n;
        logic decision;
        #1200;
        m = decode(out_bits);
        k_mode = (m == last_mode) ? k_mode + 1 : 1;
        last_mode = m;
        if (!script_on) begin
            decision = hold_uv < 0;
            foreach (upset_at[i])
                if (upset_mode[i] == m && upset_at[i] == k_mode) begin
                    decision = (upset_value[i] != 0);
                    upset_mode[i] = -1;
                end
            hit <= decision;
            if (m == M_FINE) last_fine = decision;
            if (m == M_COARSE) hold_uv += decision ? coarse_up : -coarse_down;
            if (m == M_FINE)   hold_uv += decision ? fine_up : -fine_down;
        end else if (m == M_COARSE) begin
            k_coarse++;
            n = 0;
            foreach (chg[i]) if (chg[i] <= k_coarse) n++;
            hit <= base ^ n[0];
        end else if (m == M_FINE) begin
            k_coarse = 0;
            hit <= ~hit;
            last_fine = ~hit;
        end else begin
            k_coarse = 0;
            hit <= idle_toggle ? ~hit : hit_idle;
        end
    end

    task automatic upset(input int m, input int at, input logic value);
        upset_mode.push_back(m);
        upset_at.push_back(at);
        upset_value.push_back(value);
    endtask

    task automatic clear_upsets;
        upset_mode.delete();
        upset_at.delete();
        upset_value.delete();
    endtask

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

    // FINE now (its first cycle), balanced: it lasts FINE_CYCLES cycles and then
    // waits, up to END_WAIT decisions in all, for one that read no hit. ARM
    // must follow such a decision.
    int fine_len;
    task automatic expect_fine_end(input string what);
        fine_len = 0;
        check(mode == M_FINE, $sformatf("%s: expected FINE, is %s", what, mname(mode)));
        while (mode == M_FINE && fine_len < FINE_CYCLES + END_WAIT + 10) begin
            @(sampled);
            fine_len++;
        end
        check(fine_len >= FINE_CYCLES && fine_len < FINE_CYCLES + END_WAIT,
              $sformatf("%s: FINE lasted %0d cycles, expected %0d to %0d", what, fine_len,
                        FINE_CYCLES, FINE_CYCLES + END_WAIT - 1));
        check(mode == M_ARM, $sformatf("%s: after FINE came %s, expected ARM", what, mname(mode)));
        check(last_fine === 1'b0, $sformatf("%s: FINE ended after a decision of %b", what, last_fine));
        $display("  %-28s FINE   %4d cycles -> %s at %0t ps", what, fine_len, mname(mode), $time);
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

    // Scripted calibration, COARSE changes at the samples in chg, ending in RUN.
    task automatic calibrate_script(input int coarse_len, input logic b,
                                    input logic idle, input string what);
        script_on = 1'b1;
        base = b;
        hit_idle = idle;
        start_from_off(what);
        expect_len(M_BIAS, 8, M_COARSE, what);
        expect_len(M_COARSE, coarse_len, M_FINE, what);
        expect_fine_end(what);
        expect_len(M_ARM, 1, M_RUN, what);
        check(out_bits[5] === 1'b1, {what, ": valid not 1 in RUN"});
    endtask

    // Loop calibration from a hold start_uv off the balance. COARSE must end
    // within a coarse step of the balance, and RUN start within two fine steps.
    task automatic calibrate(input int start_uv, input string what);
        int n = 0;
        script_on = 1'b0;
        hold_uv = start_uv;
        start_from_off(what);
        expect_len(M_BIAS, 8, M_COARSE, what);
        while (mode == M_COARSE && n < 300) begin
            @(sampled);
            n++;
        end
        check(mode == M_FINE, $sformatf("%s: COARSE ended in %s", what, mname(mode)));
        check(hold_uv <= coarse_up && hold_uv >= -coarse_down,
              $sformatf("%s: COARSE ended %0d uV from the balance", what, hold_uv));
        $display("  %-28s COARSE %4d cycles, %6d uV off -> %s at %0t ps", what, n,
                 hold_uv, mname(mode), $time);
        settle(what);
    endtask

    // Calibrate, then take en low back to OFF.
    task automatic wake_and_off(input int start_uv, input string what);
        calibrate(start_uv, what);
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
    endtask

    // FINE and the checks that follow it, through retries, up to RUN.
    int fine_runs;
    task automatic settle(input string what);
        int n;
        fine_runs = 0;
        while (mode == M_FINE && fine_runs < 5) begin
            n = 0;
            while (mode == M_FINE && n < FINE_CYCLES + END_WAIT + 10) begin
                @(sampled);
                n++;
            end
            fine_len = n;
            check(n >= FINE_CYCLES && n < FINE_CYCLES + END_WAIT,
                  $sformatf("%s: FINE lasted %0d cycles, expected %0d to %0d", what, n,
                            FINE_CYCLES, FINE_CYCLES + END_WAIT - 1));
            if (mode == M_ARM)
                check(last_fine === 1'b0,
                      $sformatf("%s: FINE ended after a decision of %b", what, last_fine));
            $display("  %-28s FINE   %4d cycles, %6d uV off -> %s at %0t ps", what, n,
                     hold_uv, mname(mode), $time);
            fine_runs++;
            if (mode == M_COARSE) wait_mode(M_FINE, 300, {what, ": COARSE after a failed check"});
        end
        check(mode == M_ARM, $sformatf("%s: %s after FINE, expected ARM", what, mname(mode)));
        check(hold_uv <= 2 * fine_down && hold_uv >= -2 * fine_up,
              $sformatf("%s: ARM %0d uV from the balance", what, hold_uv));
        // Without upsets the last no-hit decision leaves the hold in the
        // no-hit half of its dither, one down step below where it read.
        if (upset_at.size() == 0)
            check(hold_uv < fine_up - fine_down && hold_uv >= -fine_down,
                  $sformatf("%s: ARM %0d uV from the balance, outside the no-hit half of the dither",
                            what, hold_uv));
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

        // 2. Nominal wake-up from 10 mV below the balance.
        calibrate(-10_000, "wake from -10 mV");
        check(fine_runs == 1, "wake from -10 mV: FINE check failed");
        expect_quiet(M_RUN, 50, "RUN holds");

        // 3. en low from RUN back to OFF.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low from RUN");
        check(out_bits === 8'b0, $sformatf("OFF after RUN: out_bits %b", out_bits));
        expect_stay(M_OFF, 10, "OFF holds");

        // 4. From above the balance, and from next to it.
        wake_and_off(12_000, "wake from +12 mV");
        wake_and_off(300, "wake from +0.3 mV");

        // 5. A hit in COARSE, far from the balance and one step from it, and
        //    a spike the other way: COARSE still ends at the balance.
        upset(M_COARSE, 3, 1'b1);
        wake_and_off(15_000, "hit early in COARSE");
        upset(M_COARSE, 4, 1'b1);
        wake_and_off(6_000, "hit late in COARSE");
        upset(M_COARSE, 3, 1'b0);
        wake_and_off(-6_000, "spike late in COARSE");

        // 6. Two sign changes from one hit no longer end COARSE: the hold
        //    starts 6.4 mV above, and a hit lands where the old rule ended.
        upset(M_COARSE, 1, 1'b1);
        wake_and_off(6_400, "hit at the start of COARSE");
        clear_upsets();

        // 7. One hit in FINE's check window: the window stays balanced.
        upset(M_FINE, 38, 1'b1);
        calibrate(-8_000, "hit in FINE");
        check(fine_runs == 1, $sformatf("hit in FINE: %0d FINE runs, expected 1", fine_runs));
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        clear_upsets();

        // 8. Hits through FINE's whole window: COARSE again, then RUN.
        for (int k = 34; k <= 48; k++) upset(M_FINE, k, 1'b1);
        calibrate(-8_000, "hits through FINE");
        check(fine_runs == 2, $sformatf("hits through FINE: %0d FINE runs, expected 2", fine_runs));
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        clear_upsets();

        // 8b. Hits at FINE's end, after the check window: ARM waits for the
        //     first decision that reads no hit.
        for (int k = FINE_CYCLES + 1; k <= FINE_CYCLES + 3; k++) upset(M_FINE, k, 1'b1);
        upset(M_FINE, FINE_CYCLES, 1'b1);
        calibrate(-8_000, "hits at FINE's end");
        check(fine_runs == 1, $sformatf("hits at FINE's end: %0d FINE runs, expected 1", fine_runs));
        check(fine_len >= FINE_CYCLES + 4,
              $sformatf("hits at FINE's end: FINE lasted %0d cycles, expected at least %0d",
                        fine_len, FINE_CYCLES + 4));
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        clear_upsets();

        // 8c. Hits through the whole wait: a failed check, COARSE again, then RUN.
        for (int k = FINE_CYCLES; k < FINE_CYCLES + END_WAIT; k++) upset(M_FINE, k, 1'b1);
        calibrate(-8_000, "hits through FINE's end");
        check(fine_runs == 2, $sformatf("hits through FINE's end: %0d FINE runs, expected 2",
                                        fine_runs));
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        clear_upsets();

        // 9. Fine steps 7 to 1 apart never balance: three retries, then HALT.
        fine_up = 100;
        fine_down = 700;
        script_on = 1'b0;
        hold_uv = -5_000;
        start_from_off("unbalanced FINE");
        for (int r = 0; r < 4; r++) begin
            wait_mode(M_FINE, 300, "unbalanced FINE");
            expect_len(M_FINE, 48, r < 3 ? M_COARSE : M_HALT, "unbalanced FINE");
        end
        check(out_bits[6:4] === 3'b101, $sformatf("HALT: cal_timeout/valid/step %b", out_bits[6:4]));
        expect_quiet(M_HALT, 20, "HALT after retries");
        fine_up = 150;
        fine_down = 270;
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        wake_and_off(-3_000, "after retries, new en rise");

        // 10. The history restarts with COARSE: a BIAS sample of 1 and COARSE
        //     samples 0 1 0 would alternate, but COARSE ends only at 12.
        chg = '{2, 3, 10, 11, 12};
        calibrate_script(12, 1'b0, 1'b1, "first sample ignored");
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");

        // 11. The confirming sample is the 256th: FINE, not HALT.
        chg = '{254, 255, 256};
        calibrate_script(256, 1'b0, 1'b0, "confirmed at 256");
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");

        // 12. hit never changes: HALT after 256 cycles, cal_timeout, valid 0.
        script_on = 1'b1;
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
        calibrate(4_000, "after HALT, new en rise");

        // 13. Lone changes only: HALT too. Then left by rst_n low.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        script_on = 1'b1;
        chg = '{100, 101, 180, 181};
        start_from_off("halt, lone changes");
        expect_len(M_BIAS, 8, M_COARSE, "halt, lone changes");
        expect_len(M_COARSE, 256, M_HALT, "halt, lone changes");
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
        chg = '{2, 3, 4};
        wait_mode(M_BIAS, 4, "release with en high");
        check(out_bits[7] === 1'b0, "preset still high in BIAS");
        preset_must_be_0 = 1'b1;
        expect_len(M_BIAS, 8, M_COARSE, "release with en high");
        expect_len(M_COARSE, 4, M_FINE, "release with en high");

        // 14. en low during FINE: OFF.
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

        // 15. Missing decisions in BIAS are ignored: the tail bias may still settle.
        script_on = 1'b0;
        hold_uv = -7_000;
        miss_mode = M_BIAS;
        misses_left = 8;
        start_from_off("misses in BIAS");
        expect_len(M_BIAS, 8, M_COARSE, "misses in BIAS");
        check(misses_left == 0, $sformatf("misses in BIAS: %0d misses not used", misses_left));
        miss_mode = -1;
        wait_mode(M_FINE, 300, "misses in BIAS");
        settle("misses in BIAS");

        // 16. Missing decision in RUN: STALL, held with en high whatever hit and
        //     the later compares do, left by en low, and valid back after a new rise.
        expect_quiet(M_RUN, 20, "RUN before the miss");
        miss_in(M_RUN, "miss in RUN");
        script_on = 1'b1;
        idle_toggle = 1'b1;
        expect_stall(100, "miss in RUN");
        idle_toggle = 1'b0;
        en_set(1'b0);
        wait_state(3'd0, 4, "STALL, en low");
        calibrate(-2_000, "after STALL, new en rise");
        expect_quiet(M_RUN, 20, "RUN after STALL");

        // 17. Missing decision in COARSE: STALL, not HALT, past COARSE's
        //     limit. Left by rst_n low, then valid back.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        script_on = 1'b1;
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
        script_on = 1'b0;
        hold_uv = 9_000;
        wait_mode(M_BIAS, 4, "release after STALL");
        preset_must_be_0 = 1'b1;
        expect_len(M_BIAS, 8, M_COARSE, "release after STALL");
        wait_mode(M_FINE, 300, "release after STALL");
        settle("release after STALL");

        // 18. Missing decision in FINE and in ARM: STALL.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        hold_uv = -4_000;
        start_from_off("miss in FINE");
        wait_mode(M_FINE, 300, "miss in FINE");
        cycles(10);
        miss_in(M_FINE, "miss in FINE");
        expect_stall(20, "miss in FINE");
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        hold_uv = -4_000;
        start_from_off("miss in ARM");
        miss_in(M_ARM, "miss in ARM");
        expect_stall(20, "miss in ARM");

        // 19. Missing decision in HALT: HALT holds, cal_timeout stays.
        en_set(1'b0);
        wait_mode(M_OFF, 4, "en low");
        script_on = 1'b1;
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
