// Self-checking testbench of the wake sequence, around the dahsampler model.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 200.0;
    localparam real START_NS = 200.0;                      // bias start-up, en to bias_ok
    localparam real VDD = 1.8;
    localparam real VDD_DIP = 0.9;
    localparam int  BIAS_WAIT = 2;
    localparam int  CM_RESET = 2;
    localparam int  LAST_IDLE = 2 + BIAS_WAIT;             // rising edge before clk_en rises
    localparam int  SEQUENCE = 3 + BIAS_WAIT + CM_RESET;   // rising edges from the release to ready
    localparam real SETTLE_NS = 1.0;
    localparam real AT_ONCE_NS = 0.5;
    localparam real MARGIN_NS = 10.0;                      // release kept this far from every clock edge
    localparam real WATCHDOG_NS = 25000.0;

    real  vdd = VDD;
    real  vss = 0.0;
    real  inp = 1.0;
    real  inn = 0.8;
    real  vcm = 0.9;
    real  vcmi = 0.9;
    real  outp;
    real  outn;
    logic clk = 1'b0;
    logic en;
    logic ready;

    wire bias_en = dut.bias_en;
    wire bias_ok = dut.bias_ok;
    wire clk_en = dut.clk_en;
    wire cm_rst = dut.cm_rst;

    int checks = 0;
    int failures = 0;

    dahsampler #(
        .START_NS(START_NS),
        .BIAS_WAIT(BIAS_WAIT),
        .CM_RESET(CM_RESET)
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
        .ready
    );

    // CLOCK
    // Rising at 100 ns + k x 200 ns, falling at k x 200 ns
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // CHECK HELPERS
    task automatic check(input string name, input bit good, input string values);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s at %.1f ns: %s", name, $realtime, values);
        end
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    function automatic real next_rise(input real after);
        return PERIOD_NS / 2 + PERIOD_NS * ($floor((after - PERIOD_NS / 2) / PERIOD_NS) + 1.0);
    endfunction

    function automatic real edge_distance(input real at);
        real phase;
        phase = at - (PERIOD_NS / 2) * $floor(at / (PERIOD_NS / 2));
        return phase < PERIOD_NS / 4 ? phase : PERIOD_NS / 2 - phase;
    endfunction

    function automatic string outputs();
        return $sformatf("en %b bias_en %b bias_ok %b clk_en %b cm_rst %b ready %b",
                         en, bias_en, bias_ok, clk_en, cm_rst, ready);
    endfunction

    task automatic wait_until(input real at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    // EVENT TIMES
    realtime en_moved = -1.0;
    realtime bias_en_moved = -1.0;
    realtime bias_ok_rose = -1.0;
    realtime clk_en_rose = -1.0;
    realtime cm_rst_rose = -1.0;
    realtime cm_rst_fell = -1.0;
    realtime ready_rose = -1.0;

    always @(en) en_moved = $realtime;
    always @(bias_en) bias_en_moved = $realtime;
    always @(posedge bias_ok) bias_ok_rose = $realtime;
    always @(posedge clk_en) clk_en_rose = $realtime;
    always @(posedge cm_rst) cm_rst_rose = $realtime;
    always @(negedge cm_rst) cm_rst_fell = $realtime;
    always @(posedge ready) ready_rose = $realtime;

    // REFERENCE COUNT
    // Rising clock edges since the clear was last released. The flip-flops are cleared while en or
    // bias_ok is low, so the count is too.
    logic released;
    int   edges = 0;

    assign released = en === 1'b1 && bias_ok === 1'b1;

    always @(posedge clk or negedge released)
        if (!released)
            edges <= 0;
        else
            edges <= edges + 1;

    // CLOCK-BY-CLOCK CHECKS
    // clk_en and cm_rst move on falling edges and ready on a rising edge, so each edge has its own
    // expected outputs.
    task automatic compare(input string name, input logic want_clk_en, input logic want_cm_rst,
                           input logic want_ready);
        check(name, {bias_en, clk_en, cm_rst, ready} === {en, want_clk_en, want_cm_rst, want_ready},
              $sformatf("edge %0d, %s, want clk_en %b cm_rst %b ready %b", edges, outputs(),
                        want_clk_en, want_cm_rst, want_ready));
    endtask

    always @(posedge clk) begin
        #(SETTLE_NS);
        compare("rising edge", edges > LAST_IDLE, edges > LAST_IDLE && edges <= LAST_IDLE + CM_RESET,
                edges > LAST_IDLE + CM_RESET);
    end

    always @(negedge clk) begin
        #(SETTLE_NS);
        compare("falling edge", edges >= LAST_IDLE, edges >= LAST_IDLE && edges < LAST_IDLE + CM_RESET,
                edges > LAST_IDLE + CM_RESET);
    end

    // SCENARIO STEPS
    task automatic cleared(input string name);
        check({name, ": cleared at once"}, {bias_ok, clk_en, cm_rst, ready} === 4'b0000, outputs());
    endtask

    task automatic drive_en(input string name, input logic level);
        en = level;
        #(AT_ONCE_NS);
        check({name, ": bias_en follows en"}, bias_en === level && distance(bias_en_moved, en_moved) <= AT_ONCE_NS,
              $sformatf("en moved at %.1f ns, bias_en at %.1f ns, %s", en_moved, bias_en_moved, outputs()));
        if (level == 1'b0)
            cleared(name);
    endtask

    // bias_ok must rise START_NS after the bias was started (by en or by the supply's return). When it
    // doesn't, the sequence is still followed from the due time, so that every later check runs.
    task automatic start_up(input string name, input real start, output real release_time);
        bit good;
        wait_until(start + START_NS + SETTLE_NS);
        good = bias_ok === 1'b1 && bias_ok_rose > start && distance(bias_ok_rose - start, START_NS) <= AT_ONCE_NS;
        check({name, ": bias_ok start-up"}, good,
              $sformatf("bias started at %.1f ns, bias_ok rose at %.1f ns, %s", start, bias_ok_rose, outputs()));
        release_time = good ? bias_ok_rose : start + START_NS;
        check({name, ": release clear of clock edges"}, edge_distance(release_time) >= MARGIN_NS,
              $sformatf("bias_ok rose at %.1f ns", release_time));
    endtask

    // Follows the sequence from the release to two clocks past ready, then checks its edges
    task automatic follow(input string name, input real release_time);
        real first;
        real clk_en_due;
        real cm_rst_due;
        real ready_due;

        first = next_rise(release_time);
        clk_en_due = first + (LAST_IDLE - 1) * PERIOD_NS + PERIOD_NS / 2;
        cm_rst_due = clk_en_due + CM_RESET * PERIOD_NS;
        ready_due = first + (SEQUENCE - 1) * PERIOD_NS;
        wait_until(ready_due + 2 * PERIOD_NS + SETTLE_NS);

        check({name, ": clk_en after BIAS_WAIT"}, distance(clk_en_rose, clk_en_due) <= AT_ONCE_NS,
              $sformatf("released at %.1f ns, clk_en rose at %.1f ns, due at %.1f ns", release_time, clk_en_rose,
                        clk_en_due));
        check({name, ": cm_rst with clk_en"}, distance(cm_rst_rose, clk_en_due) <= AT_ONCE_NS,
              $sformatf("cm_rst rose at %.1f ns, due at %.1f ns", cm_rst_rose, clk_en_due));
        check({name, ": cm_rst for CM_RESET clocks"}, cm_rst_fell > cm_rst_rose
              && distance(cm_rst_fell - cm_rst_rose, CM_RESET * PERIOD_NS) <= AT_ONCE_NS,
              $sformatf("cm_rst rose at %.1f ns and fell at %.1f ns", cm_rst_rose, cm_rst_fell));
        check({name, ": cm_rst falls on a falling edge"}, cm_rst_fell > release_time
              && distance(cm_rst_fell, PERIOD_NS * $floor(cm_rst_fell / PERIOD_NS + 0.5)) <= AT_ONCE_NS,
              $sformatf("cm_rst fell at %.1f ns", cm_rst_fell));
        check({name, ": cm_rst released in time"}, distance(cm_rst_fell, cm_rst_due) <= AT_ONCE_NS,
              $sformatf("cm_rst fell at %.1f ns, due at %.1f ns", cm_rst_fell, cm_rst_due));
        check({name, ": ready at the next rising edge"}, cm_rst_fell > release_time
              && distance(ready_rose, next_rise(cm_rst_fell)) <= AT_ONCE_NS,
              $sformatf("cm_rst fell at %.1f ns, ready rose at %.1f ns", cm_rst_fell, ready_rose));
        check({name, ": sequence length"}, distance(ready_rose, ready_due) <= AT_ONCE_NS,
              $sformatf("released at %.1f ns, ready rose at %.1f ns, %0d rising edges due at %.1f ns", release_time,
                        ready_rose, SEQUENCE, ready_due));
    endtask

    task automatic wake(input string name);
        real release_time;
        drive_en(name, 1'b1);
        start_up(name, en_moved, release_time);
        follow(name, release_time);
    endtask

    task automatic pulse_low(input string name, input real width);
        real release_time;
        drive_en(name, 1'b0);
        wait_until(en_moved + width);
        drive_en(name, 1'b1);
        start_up(name, en_moved, release_time);
        follow(name, release_time);
    endtask

    // STIMULUS
    // en is unknown for the first nanosecond, so the clear starts from an unknown state. Every
    // release of the clear lands at least MARGIN_NS away from a clock edge.
    initial begin
        real release_time;
        real pulse_start;

        en = 1'bx;
        #1;
        drive_en("power-up", 1'b0);

        wait_until(1050.0);
        wake("first wake");

        wait_until(3150.0);
        drive_en("sleep", 1'b0);
        wait_until(4130.0);
        wake("second wake");

        // A low pulse shorter than a clock stops the bias, so the sequence runs again from bias_ok.
        wait_until(6320.0);
        pulse_low("low pulse after ready", 60.0);

        wait_until(8550.0);
        drive_en("sleep before the reset pulse", 1'b0);
        wait_until(9050.0);
        drive_en("wake into the reset pulse", 1'b1);
        start_up("wake into the reset pulse", en_moved, release_time);
        wait_until(10120.0);
        check("cm_rst before the reset pulse", cm_rst === 1'b1, outputs());
        pulse_low("low pulse in the reset", 50.0);

        // A high pulse shorter than a clock ends before bias_ok can rise, so it leaves no trace.
        wait_until(12350.0);
        drive_en("sleep before the high pulse", 1'b0);
        wait_until(13040.0);
        pulse_start = $realtime;
        drive_en("high pulse", 1'b1);
        wait_until(pulse_start + 150.0);
        drive_en("high pulse", 1'b0);
        wait_until(pulse_start + 3 * PERIOD_NS);
        check("high pulse: bias_ok held off", bias_ok_rose < pulse_start && bias_ok === 1'b0,
              $sformatf("bias_ok last rose at %.1f ns, %s", bias_ok_rose, outputs()));
        wait_until(13950.0);
        wake("wake after the high pulse");

        // SUPPLY DIP
        wait_until(16130.0);
        vdd = VDD_DIP;
        #(AT_ONCE_NS);
        check("supply dip: cleared at once", {bias_en, bias_ok, clk_en, cm_rst, ready} === 5'b10000, outputs());
        wait_until(16430.0);
        vdd = VDD;
        start_up("supply return", $realtime, release_time);
        follow("supply return", release_time);

        wait_until(18550.0);
        drive_en("final sleep", 1'b0);
        wait_until(19000.0);

        $display("checks = %0d", checks);
        if (checks == 0) begin
            failures++;
            $display("FAIL no check ran at %.1f ns", $realtime);
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "logic_tb did not reach its end by %.0f ns", WATCHDOG_NS);
    end

endmodule
