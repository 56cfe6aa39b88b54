// Self-checking testbench of the wake sequence and the gain mode, around the dahsampler model.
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
    localparam real RATIO = 1.0;                           // held gain 1 + RATIO at gain two
    localparam real HOLD_READ_NS = 90.0;                   // held output read this long after clk rises
    localparam real HELD_TOLERANCE_V = 0.005;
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
    logic gain2 = 1'b0;
    logic ready;

    wire bias_en = dut.bias_en;
    wire bias_ok = dut.bias_ok;
    wire clk_en = dut.clk_en;
    wire cm_rst = dut.cm_rst;
    wire g2 = dut.g2;

    int checks = 0;
    int failures = 0;

    dahsampler #(
        .START_NS(START_NS),
        .BIAS_WAIT(BIAS_WAIT),
        .CM_RESET(CM_RESET),
        .RATIO(RATIO)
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
        return $sformatf("en %b bias_en %b bias_ok %b clk_en %b cm_rst %b ready %b gain2 %b g2 %b",
                         en, bias_en, bias_ok, clk_en, cm_rst, ready, gain2, g2);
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

    // GAIN MODE
    // g2 is gain2 as it was at the last falling edge since the clear was released. It may move only
    // with the clear or at a falling edge, and each hold runs in the mode that g2 had as it began.
    logic    want_g2 = 1'b0;
    logic    hold_g2 = 1'b0;   // mode of the hold under way
    realtime clk_fell = -1.0;

    always @(negedge clk)
        clk_fell = $realtime;

    always @(negedge clk or negedge released)
        if (!released)
            want_g2 <= 1'b0;
        else
            want_g2 <= gain2;

    always @(g2)
        check("g2 moves only as clk falls or with the clear",
              (!released && g2 === 1'b0) || (released && clk === 1'b0 && $realtime - clk_fell <= AT_ONCE_NS),
              $sformatf("clk last fell at %.1f ns, %s", clk_fell, outputs()));

    always @(clk) begin
        #(SETTLE_NS);
        check(clk ? "g2 after a rising edge" : "g2 after a falling edge", g2 === want_g2,
              $sformatf("edge %0d, %s, want g2 %b", edges, outputs(), want_g2));
    end

    task automatic held(input logic gain_two, input bit first);
        real want;
        want = (gain_two ? 1.0 + RATIO : 1.0) * (inp - inn);
        check({first ? "first sample" : "hold", gain_two ? " at gain two" : " at unity"},
              distance(outp - outn, want) <= HELD_TOLERANCE_V,
              $sformatf("edge %0d, held %.4f V, want %.4f V, %s", edges, outp - outn, want, outputs()));
    endtask

    always @(posedge clk) begin
        hold_g2 = want_g2;
        #(HOLD_READ_NS);
        if (released && edges > LAST_IDLE + CM_RESET)
            held(hold_g2, edges == LAST_IDLE + CM_RESET + 1);
    end

    // SCENARIO STEPS
    task automatic cleared(input string name);
        check({name, ": cleared at once"}, {bias_ok, clk_en, cm_rst, ready, g2} === 5'b00000, outputs());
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
        check("supply dip: cleared at once", {bias_en, bias_ok, clk_en, cm_rst, ready, g2} === 6'b100000, outputs());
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

    // GAIN-TWO STIMULUS
    // gain2 changes well inside holds (clk high) and sampling phases (clk low), is high as en falls
    // and in the supply dip, and is high or low at the falling edge before each first sample.
    initial begin
        wait_until(2540.0);
        gain2 = 1'b1;       // in a hold, kept through the sleep and the second wake
        wait_until(5850.0);
        gain2 = 1'b0;       // in a sampling phase
        wait_until(6050.0);
        gain2 = 1'b1;       // in a sampling phase, kept through the low pulse
        wait_until(7740.0);
        gain2 = 1'b0;       // in the hold before the first sample, which is then at unity
        wait_until(7940.0);
        gain2 = 1'b1;       // pulse inside one hold, seen by no falling edge
        wait_until(7980.0);
        gain2 = 1'b0;
        wait_until(8050.0);
        gain2 = 1'b1;       // kept through the sleep, the wake and the low pulse in the reset
        wait_until(10540.0);
        gain2 = 1'b0;
        wait_until(11650.0);
        gain2 = 1'b1;       // in the first sample's own sampling phase, too late for it
        wait_until(12140.0);
        gain2 = 1'b0;
        wait_until(12940.0);
        gain2 = 1'b1;       // through the high pulse
        wait_until(13250.0);
        gain2 = 1'b0;
        wait_until(15340.0);
        gain2 = 1'b1;       // in the hold before the first sample, which is then at gain two
        wait_until(18050.0);
        gain2 = 1'b0;       // kept through the supply dip until here
        wait_until(18250.0);
        gain2 = 1'b1;       // pulse inside one sampling phase
        wait_until(18280.0);
        gain2 = 1'b0;
    end

    // WATCHDOG
    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "logic_tb did not reach its end by %.0f ns", WATCHDOG_NS);
    end

endmodule
