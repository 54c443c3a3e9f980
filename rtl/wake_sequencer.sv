// Pixel wake-up sequencer

`timescale 1ps/1ps

module wake_sequencer_core #(
    parameter int BIAS_CYCLES   = 8,
    parameter int COARSE_MAX    = 256,
    parameter int FINE_CYCLES   = 48,
    parameter int CHECK_CYCLES  = 16,
    parameter int CHECK_MAX     = 12,
    parameter int END_WAIT      = 8,
    parameter int RETRIES       = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic hit,
    input  logic undecided,
    output logic bias_en,
    output logic clk_en,
    output logic pump_en,
    output logic coarse,
    output logic step_en,
    output logic valid,
    output logic cal_timeout,
    output logic preset
);

    typedef enum logic [2:0] {
        S_OFF    = 3'd0,
        S_BIAS   = 3'd1,
        S_COARSE = 3'd2,
        S_FINE   = 3'd3,
        S_ARM    = 3'd4,
        S_RUN    = 3'd5,
        S_HALT   = 3'd6,
        S_STALL  = 3'd7
    } state_t;

    state_t     state, state_nx;
    logic [7:0] cnt, cnt_nx;          // cycles spent in the current mode
    logic       last1, last1_nx;      // COARSE samples, newest first
    logic       last2, last2_nx;
    logic       last3, last3_nx;
    logic [1:0] seen, seen_nx;        // COARSE samples held, saturating at 3
    logic [4:0] ones, ones_nx;        // ones in FINE's check window
    logic [1:0] retry, retry_nx;      // FINE checks failed since en rose
    logic [4:0] ones_in;
    logic       in_window, balanced;
    logic       fine_failed;          // FINE's check failed at this edge
    logic       en_meta, en_s;        // en synchroniser
    logic       pre_meta;             // preset release chain
    logic       missed;               // undecided at the last falling edge
    logic       valid_q;
    logic       gate_open, gate_latch, mode_clk;

    // en synchroniser; cleared by rst_n so the release of rst_n is safe.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_s    <= 1'b0;
        end else begin
            en_meta <= en;
            en_s    <= en_meta;
        end
    end

    // preset: high at once when rst_n falls, low 2 edges after it rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_meta <= 1'b1;
            preset   <= 1'b1;
        end else begin
            pre_meta <= 1'b0;
            preset   <= pre_meta;
        end
    end

    // Sample the phase generator's flag at the falling edge
    // undecided is steady there: it fell with the decision, or has been high
    // since the compare started. valid falls on it at once, so the window that
    // the compare without a decision read is never reported with valid high.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) missed <= 1'b0;
        else        missed <= undecided;
    end

    assign valid = valid_q && !missed;

    // Gate the mode clock in RUN, HALT and STALL
    // Nothing but en can leave HALT and STALL, and nothing but en or a missing
    // decision can leave RUN. The en synchroniser and the flag sampler keep the
    // free clock, so the mode registers stop toggling while the pixel runs.
    assign gate_open = !(((state == S_RUN && !missed) || state == S_HALT
                          || state == S_STALL) && en_s);

    always_latch begin
        if (!clk) gate_latch = gate_open;
    end

    assign mode_clk = clk & gate_latch;

    // FINE's check window, its last CHECK_CYCLES samples
    // At the balance the fine pump's up and down steps set the share of each
    // sign, so a window with more than CHECK_MAX of one sign means that the
    // hold was still moving or that a hit or a spike upset the loop.
    assign in_window = (state == S_FINE) && (cnt >= 8'(FINE_CYCLES - CHECK_CYCLES));
    assign ones_in   = ones + 5'(in_window && hit);
    assign balanced  = (ones_in <= 5'(CHECK_MAX))
                       && (ones_in >= 5'(CHECK_CYCLES - CHECK_MAX));

    // Next state
    always_comb begin
        state_nx   = state;
        cnt_nx     = cnt + 8'd1;
        last1_nx   = last1;
        last2_nx   = last2;
        last3_nx   = last3;
        seen_nx    = seen;
        ones_nx    = ones;
        retry_nx   = retry;
        fine_failed = 1'b0;

        if (!en_s) begin
            state_nx = S_OFF;
            retry_nx = 2'd0;
        end else begin
            case (state)
                S_OFF: begin
                    state_nx = S_BIAS;
                end
                S_BIAS: begin
                    if (cnt == 8'(BIAS_CYCLES - 1)) state_nx = S_COARSE;
                end
                S_COARSE: begin
                    // End on a confirmed sign change
                    // The pump steps back after every decision, so at the
                    // balance the samples alternate. A change counts once the
                    // next decision at the same hold, two samples on, repeats
                    // it: a b a b. A lone hit or spike reads a b a a.
                    last1_nx = hit;
                    last2_nx = last1;
                    last3_nx = last2;
                    if (seen != 2'd3) seen_nx = seen + 2'd1;
                    if (seen == 2'd3 && (last3 != last2) && (last2 != last1)
                        && (last1 != hit))
                        state_nx = S_FINE;
                    else if (cnt == 8'(COARSE_MAX - 1))
                        state_nx = S_HALT;
                end
                S_FINE: begin
                    // End on a decision that read no hit
                    // The pump has stepped after every decision, so the hold
                    // ends in one half of its dither, the same half at every
                    // wake: the one that a no-hit decision steps it into. A
                    // balanced window waits up to END_WAIT decisions for one;
                    // a longer run of hits counts as a failed check.
                    ones_nx = ones_in;
                    if (cnt == 8'(FINE_CYCLES - 1) && !balanced)
                        fine_failed = 1'b1;
                    else if (cnt >= 8'(FINE_CYCLES - 1)) begin
                        if (!hit)                                        state_nx = S_ARM;
                        else if (cnt == 8'(FINE_CYCLES + END_WAIT - 2)) fine_failed = 1'b1;
                    end
                    if (fine_failed) begin
                        if (retry == 2'(RETRIES)) state_nx = S_HALT;
                        else begin
                            state_nx = S_COARSE;
                            retry_nx = retry + 2'd1;
                        end
                    end
                end
                S_ARM:   state_nx = S_RUN;
                S_RUN:   state_nx = S_RUN;
                S_HALT:  state_nx = S_HALT;
                S_STALL: state_nx = S_STALL;
                default: state_nx = S_OFF;
            endcase

            // A compare without a decision ends calibration or RUN until rst_n
            // or a new rise of en. BIAS is left out because the tail bias may
            // still be settling there.
            if (missed && (state == S_COARSE || state == S_FINE
                           || state == S_ARM || state == S_RUN))
                state_nx = S_STALL;
        end

        if (state_nx != state) begin
            cnt_nx  = 8'd0;
            seen_nx = 2'd0;
            ones_nx = 5'd0;
        end
        if (state_nx == S_RUN || state_nx == S_HALT || state_nx == S_STALL
            || state_nx == S_OFF)
            cnt_nx = 8'd0;
    end

    // State and registered outputs (decoded from the next state).
    always_ff @(posedge mode_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= S_OFF;
            cnt         <= 8'd0;
            last1       <= 1'b0;
            last2       <= 1'b0;
            last3       <= 1'b0;
            seen        <= 2'd0;
            ones        <= 5'd0;
            retry       <= 2'd0;
            bias_en     <= 1'b0;
            clk_en      <= 1'b0;
            pump_en     <= 1'b0;
            coarse      <= 1'b0;
            step_en     <= 1'b0;
            valid_q     <= 1'b0;
            cal_timeout <= 1'b0;
        end else begin
            state       <= state_nx;
            cnt         <= cnt_nx;
            last1       <= last1_nx;
            last2       <= last2_nx;
            last3       <= last3_nx;
            seen        <= seen_nx;
            ones        <= ones_nx;
            retry       <= retry_nx;
            bias_en     <= (state_nx != S_OFF) && (state_nx != S_STALL);
            clk_en      <= (state_nx != S_OFF) && (state_nx != S_STALL);
            pump_en     <= (state_nx == S_COARSE) || (state_nx == S_FINE);
            coarse      <= (state_nx == S_COARSE);
            step_en     <= (state_nx == S_ARM) || (state_nx == S_RUN)
                           || (state_nx == S_HALT);
            valid_q     <= (state_nx == S_RUN);
            cal_timeout <= (state_nx == S_HALT);
        end
    end

endmodule

// Pack the ports into one input and one output vector, as d_cosim needs.
module wake_sequencer (
    input  logic [4:0] in_bits,
    output logic [7:0] out_bits
);

    wake_sequencer_core u_core (
        .clk         (in_bits[0]),
        .rst_n       (in_bits[1]),
        .en          (in_bits[2]),
        .hit         (in_bits[3]),
        .undecided   (in_bits[4]),
        .bias_en     (out_bits[0]),
        .clk_en      (out_bits[1]),
        .pump_en     (out_bits[2]),
        .coarse      (out_bits[3]),
        .step_en     (out_bits[4]),
        .valid       (out_bits[5]),
        .cal_timeout (out_bits[6]),
        .preset      (out_bits[7])
    );

endmodule
