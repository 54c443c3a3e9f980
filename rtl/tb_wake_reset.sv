// Wake-up sequencer reset test

`timescale 1ps/1ps

module tb_wake_reset;

    localparam int TCLK = 4000;   // ps

    logic       clk = 1'b0;
    logic       rst_n, en, hit, undecided;   // X at power-up
    logic [7:0] out_bits;
    logic [7:0] unknown = 8'b0;   // bits seen X or Z after the release
    wire  [4:0] in_bits = {undecided, hit, en, rst_n, clk};

    wake_sequencer dut (.in_bits(in_bits), .out_bits(out_bits));

    bit clk_run = 1'b0;
    always #(TCLK / 2) if (clk_run) clk = ~clk;

    task automatic look;
        for (int i = 0; i < 8; i++)
            if (out_bits[i] !== 1'b0 && out_bits[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    initial begin
        $display("wake_sequencer reset test");
        // Power-up: inputs unknown, clock stopped, so every flop is X.
        #(3 * TCLK);
        $display("  power-up, rst_n X:      out_bits = %b", out_bits);
        // Reset asserted with en low, hit and undecided left X.
        rst_n = 1'b0;
        en    = 1'b0;
        #100;
        $display("  rst_n low, no edge yet: out_bits = %b", out_bits);
        look;
        clk_run = 1'b1;
        repeat (3) begin
            @(negedge clk);
            look;
        end
        $display("  rst_n low, 3 cycles:    out_bits = %b", out_bits);
        rst_n = 1'b1;              // released mid-cycle, en low
        repeat (20) begin
            @(negedge clk);
            look;
        end
        $display("  released, 20 cycles:    out_bits = %b", out_bits);
        $display("  unknown bit mask:       %b", unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
