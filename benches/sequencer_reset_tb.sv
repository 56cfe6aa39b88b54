// Reset test of the sequencer RTL, from unknown inputs through a wake.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD_NS = 200.0;
    localparam real START_NS = 200.0;   // en to bias_ok, as in the model
    localparam real SETTLE_NS = 1.0;
    localparam int  RESET_CLOCKS = 4;
    localparam int  WAKE_CLOCKS = 12;   // past ready, which comes 7 clocks after bias_ok

    logic clk;
    logic en;
    logic gain2;
    logic bias_ok;
    logic bias_en;
    logic clk_en;
    logic cm_rst;
    logic ready;
    logic g2;

    bit sampling = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    sequencer dut (
        .clk,
        .en,
        .gain2,
        .bias_ok,
        .bias_en,
        .clk_en,
        .cm_rst,
        .ready,
        .g2
    );

    // CLOCK
    // Unknown until 50 ns, then rising at 100 ns + k x 200 ns
    initial begin
        clk = 1'bx;
        #50 clk = 1'b0;
        #(PERIOD_NS / 2 - 50);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // OUTPUT SAMPLES
    task automatic sample(input string name, input logic value);
        samples++;
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %s at %.1f ns: %b", name, $realtime, value);
        end
    endtask

    always @(clk) begin
        #(SETTLE_NS);
        if (sampling) begin
            sample("bias_en", bias_en);
            sample("clk_en", clk_en);
            sample("cm_rst", cm_rst);
            sample("ready", ready);
            sample("g2", g2);
        end
    end

    // STIMULUS
    // en is unknown for the first nanosecond, bias_ok and gain2 until the end of reset, which must
    // not matter while en is low.
    initial begin
        en = 1'bx;
        bias_ok = 1'bx;
        gain2 = 1'bx;
        #1 en = 1'b0;

        repeat (RESET_CLOCKS) @(posedge clk);
        sampling = 1'b1;
        #(PERIOD_NS / 4);
        bias_ok = 1'b0;
        gain2 = 1'b1;
        en = 1'b1;
        #(START_NS) bias_ok = 1'b1;

        repeat (WAKE_CLOCKS) @(posedge clk);
        #(PERIOD_NS / 4);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
