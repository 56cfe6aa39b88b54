// Wake-up sequencer of the sample-and-hold.
module sequencer #(
    parameter int BIAS_WAIT = 2,
    parameter int CM_RESET = 2
) (
    input  logic clk,
    input  logic en,
    input  logic gain2,
    input  logic bias_ok,
    output logic bias_en,
    output logic clk_en,
    output logic cm_rst,
    output logic ready,
    output logic g2
);

    localparam int WAIT_BITS = BIAS_WAIT > 0 ? $clog2(BIAS_WAIT + 1) : 1;
    localparam int RESET_BITS = CM_RESET > 1 ? $clog2(CM_RESET) : 1;

    logic                  gated_clk;
    logic                  clear_n;     // low while en or bias_ok is low
    logic [1:0]            sync;        // reset synchroniser
    logic [WAIT_BITS-1:0]  wait_count;
    logic                  bias_done;
    logic [RESET_BITS-1:0] reset_count;

    // CLOCK GATE AND BIAS ENABLE
    // Every flip-flop runs on the gated clock, so in sleep only the gate's latch sees clk.
    // bias_en follows en alone, because bias_ok can rise only once the bias runs.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(en),
        .GCLK(gated_clk)
    );

    sky130_fd_sc_hd__buf_2 bias_buffer (
        .A(en),
        .X(bias_en)
    );

    // CLEAR
    // A supply dip stops the bias but not the flip-flops, so bias_ok clears them as en does and the
    // whole sequence runs again from a running bias.
    sky130_fd_sc_hd__and2_1 clear_gate (
        .A(en),
        .B(bias_ok),
        .X(clear_n)
    );

    // ENABLE SYNCHRONISER
    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n)
            sync <= '0;
        else
            sync <= {sync[0], 1'b1};

    // BIAS WAIT
    assign bias_done = wait_count == WAIT_BITS'(BIAS_WAIT);

    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n)
            wait_count <= '0;
        else if (sync[1] && !bias_done)
            wait_count <= wait_count + 1'b1;

    // CLOCK ENABLE AND COMMON-MODE RESET
    // These change on the falling edge so that clk_en never moves while clk is high,
    // because the clock generator gates clk with a plain NAND and would pass a runt phase.
    always_ff @(negedge gated_clk or negedge clear_n)
        if (!clear_n) begin
            clk_en      <= 1'b0;
            cm_rst      <= 1'b0;
            reset_count <= '0;
        end else if (bias_done && !clk_en) begin
            clk_en <= 1'b1;
            cm_rst <= 1'b1;
        end else if (cm_rst) begin
            reset_count <= reset_count + 1'b1;
            if (reset_count == RESET_BITS'(CM_RESET - 1))
                cm_rst <= 1'b0;
        end

    // READY
    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n)
            ready <= 1'b0;
        else if (clk_en && !cm_rst)
            ready <= 1'b1;

    // GAIN MODE
    // gain2 is taken as the sampling phase starts, so each mode holds through that phase and the
    // hold after it, and g2 moves only on a falling edge or with the clear.
    always_ff @(negedge gated_clk or negedge clear_n)
        if (!clear_n)
            g2 <= 1'b0;
        else
            g2 <= gain2;

endmodule
