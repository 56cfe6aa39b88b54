// Testbench that feeds the dahsampler model a list of held levels and records its held output.
`timescale 1ns / 1ps

module model_tb #(
    parameter real VDD = 1.8,
    parameter real GAIN_DB = 70.0,
    parameter real GAIN_SWING_DB = 60.0,
    parameter real BETA = 0.9,
    parameter real BANDWIDTH_MHZ = 100.0,
    parameter real SLEW_V_PER_US = 130.0,
    parameter real OFFSET_MV = 0.0,
    parameter real CM_OFFSET_MV = 0.0,
    parameter real BETA2 = 0.47,
    parameter real RATIO = 1.0,
    parameter real BANDWIDTH2_MHZ = 50.0,
    parameter real SLEW2_V_PER_US = 130.0,
    parameter real OFFSET2_MV = 0.0,
    parameter real CM_OFFSET2_MV = 0.0,
    parameter real NOISE_UV = 0.0,
    parameter int  SEED = 1,
    parameter real FIRST_HOLD_NS = 2500.0,  // rising clock edge of the first recorded hold
    parameter int  GAIN2 = 0                // level of gain2 through the whole run
);

    localparam real PERIOD_NS = 200.0;
    localparam int  MAX_LEVELS = 4096;
    localparam int  READS = 4;

    real  vdd = VDD;
    real  vss = 0.0;
    real  inp = 0.9;
    real  inn = 0.9;
    real  vcm = 0.9;
    real  vcmi = 0.9;
    real  outp;
    real  outn;
    logic clk = 1'b0;
    logic en;
    logic gain2 = GAIN2 != 0;
    logic ready;

    real    levels[MAX_LEVELS];
    real    reads_ns[READS];  // read points after the rising clock edge, in increasing order
    real    held[READS];
    integer count;
    integer levels_file;
    integer held_file;
    string  levels_path;
    string  held_path;

    dahsampler #(
        .GAIN_DB(GAIN_DB),
        .GAIN_SWING_DB(GAIN_SWING_DB),
        .BETA(BETA),
        .BANDWIDTH_MHZ(BANDWIDTH_MHZ),
        .SLEW_V_PER_US(SLEW_V_PER_US),
        .OFFSET_MV(OFFSET_MV),
        .CM_OFFSET_MV(CM_OFFSET_MV),
        .BETA2(BETA2),
        .RATIO(RATIO),
        .BANDWIDTH2_MHZ(BANDWIDTH2_MHZ),
        .SLEW2_V_PER_US(SLEW2_V_PER_US),
        .OFFSET2_MV(OFFSET2_MV),
        .CM_OFFSET2_MV(CM_OFFSET2_MV),
        .NOISE_UV(NOISE_UV),
        .SEED(SEED)
    ) dut (
        .vdd,
        .vss,
        .inp,
        .inn,
        .outp,
        .outn,
        .vcm,
        .vcmi,
        .clk,
        .en,
        .gain2,
        .ready
    );

    // CLOCK
    // Rising at 100 ns + k x 200 ns, as on the transistor bench
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // LEVELS
    initial begin
        if (!$value$plusargs("levels=%s", levels_path))
            $fatal(1, "no +levels= file");
        levels_file = $fopen(levels_path, "r");
        if (levels_file == 0)
            $fatal(1, "can't open %s", levels_path);
        count = 0;
        while (count < MAX_LEVELS && $fscanf(levels_file, "%f", levels[count]) == 1)
            count++;
        if (!$feof(levels_file))
            $fatal(1, "%s: entry %0d is not a number, or more than %0d entries", levels_path, count + 1, MAX_LEVELS);
        $fclose(levels_file);
        if (count == 0)
            $fatal(1, "%s holds no level", levels_path);
    end

    // ENABLE
    // en is unknown for the first nanosecond, so the clear starts from an unknown state.
    initial begin
        en = 1'bx;
        #1 en = 1'b0;
        #304 en = 1'b1;
    end

    // STIMULUS AND RECORD
    // Each level is set in the middle of the sampling phase that takes it, and the held output is
    // recorded at every read point of its hold. The header names each column by its read point.
    initial begin
        if (!$value$plusargs("held=%s", held_path))
            $fatal(1, "no +held= file");
        reads_ns[0] = 25.0;
        reads_ns[1] = 40.0;
        reads_ns[2] = 60.0;
        reads_ns[3] = 90.0;
        #0;
        inp = 0.9 + levels[0] / 2.0;
        inn = 0.9 - levels[0] / 2.0;
        held_file = $fopen(held_path, "w");
        $fwrite(held_file, "sample level");
        for (int r = 0; r < READS; r++)
            $fwrite(held_file, " held_%0dns", $rtoi(reads_ns[r]));
        $fwrite(held_file, " ready\n");
        for (int k = 0; k < count; k++) begin
            #(FIRST_HOLD_NS + k * PERIOD_NS - PERIOD_NS / 4 - $realtime);
            inp = 0.9 + levels[k] / 2.0;
            inn = 0.9 - levels[k] / 2.0;
            for (int r = 0; r < READS; r++) begin
                #(FIRST_HOLD_NS + k * PERIOD_NS + reads_ns[r] - $realtime);
                held[r] = outp - outn;
            end
            $fwrite(held_file, "%0d %.9f", k, levels[k]);
            for (int r = 0; r < READS; r++)
                $fwrite(held_file, " %.9f", held[r]);
            $fwrite(held_file, " %b\n", ready);
        end
        $fclose(held_file);
        $finish;
    end

endmodule
