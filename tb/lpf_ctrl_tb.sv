// Self-checking testbench of lpf_ctrl driving the filter's real-number model.
`timescale 1ns / 1ps

module lpf_ctrl_tb #(
    parameter real MODEL_STEP = 50.0e-9  // s
);

    // READY WAITS
    localparam int  RESET_COUNT = 2000;
    localparam int  LOW_COUNT   = 400;
    localparam int  HIGH_COUNT  = 100;
    localparam real RESET_US    = 100.0;
    localparam real LOW_US      = 20.0;
    localparam real HIGH_US     = 5.0;

    // The reset synchroniser delays READY by two clocks. A change of SEL during
    // a longer wait holds its count for one clock, so it may end one clock later.
    localparam int  RESET_SLACK = 2;

    // STIMULUS SETTINGS
    localparam real SUPPLY_GAP_NS = 50000.0;
    localparam real HOLD_NS       = 30000.0; // READY high at least this long, so the output is final
    localparam real VC1_TUNED     = 1.13;    // tt tuned figure
    localparam real INPUT_A       = 0.2;     // differential, V
    localparam real INPUT_B       = 0.3;
    localparam real SETTLED       = 0.01;
    localparam int  RUN_CLOCKS    = 40000;   // watchdog

    real period_ns;
    int  failures = 0;
    int  checks = 0;

    // DUT AND MODEL
    logic clk = 1'b0;
    logic rst_n;
    logic range_in = 1'b0;
    logic vdd_up = 1'b0;
    logic vddio_up = 1'b0;
    logic powered;
    wire  sel_lo, sel_hi, ready;
    real  input_level = INPUT_A;
    real  inp, inn, outp, outn;
    real  vcm = 0.45;
    real  vc1 = VC1_TUNED;

    assign powered = vdd_up & vddio_up;

    assign inp = vcm + 0.5 * input_level;
    assign inn = vcm - 0.5 * input_level;

    lpf_ctrl dut (
        .clk(clk), .rst_n(rst_n), .range_in(range_in),
        .sel_lo(sel_lo), .sel_hi(sel_hi), .ready(ready)
    );

    lpf_model #(.STEP(MODEL_STEP)) filter (
        .inp(inp), .inn(inn), .vcm(vcm), .vc1(vc1),
        .sel_lo(sel_lo), .sel_hi(sel_hi), .powered(powered),
        .outp(outp), .outn(outn)
    );

    // MONITOR STATE
    longint  edges = 0;
    realtime edge_time = 0.0;
    logic    started = 1'b0;    // RST_N has been asserted once
    logic    in_reset = 1'b0;
    logic    last_sel_hi, last_ready;
    logic    waiting = 1'b0;
    logic    overdue = 1'b0;
    longint  earliest, latest;  // clocks between which READY may rise
    longint  wait_start;
    longint  last_count;
    realtime earliest_time;
    string   wait_cause;

    // CHECK COUNTING
    function automatic void fail(input string what);
        failures++;
        $display("FAIL at %.3f us, clock %0d: %s", $realtime / 1000.0, edges, what);
    endfunction

    function automatic void check(input logic good, input string what);
        checks++;
        if (good !== 1'b1) fail(what);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic string clocks_text(input longint count);
        if (count == 1) return "1 clock";
        return $sformatf("%0d clocks", count);
    endfunction

    function automatic int unsigned wait_count(input logic high);
        return high ? HIGH_COUNT : LOW_COUNT;
    endfunction

    function automatic real wait_us(input logic high);
        return high ? HIGH_US : LOW_US;
    endfunction

    // CLOCK
    initial begin
        if (!$value$plusargs("clock_ns=%f", period_ns)) period_ns = 50.0;
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // EDGE MONITOR
    always @(posedge clk) begin
        edges++;
        edge_time = $realtime;
        #0.001;

        if (started) begin
            check(^{sel_lo, sel_hi, ready} !== 1'bx, "an output is X or Z");
            check((sel_lo ^ sel_hi) === 1'b1,
                  $sformatf("SEL_LO %b and SEL_HI %b", sel_lo, sel_hi));
        end

        if (started && !in_reset) begin
            if (sel_hi !== last_sel_hi) begin
                if (last_ready === 1'b1) begin
                    check(ready === 1'b0, "READY did not fall on the edge where SEL moved");
                    earliest = edges + wait_count(sel_hi);
                    latest = earliest;
                    earliest_time = $realtime + 1000.0 * wait_us(sel_hi);
                end else if (waiting) begin
                    earliest = (earliest > edges + wait_count(sel_hi)) ? earliest : edges + wait_count(sel_hi);
                    latest = (latest + 1 > edges + wait_count(sel_hi)) ? latest + 1 : edges + wait_count(sel_hi);
                    if (earliest_time < $realtime + 1000.0 * wait_us(sel_hi))
                        earliest_time = $realtime + 1000.0 * wait_us(sel_hi);
                end else begin
                    fail("SEL moved while READY was low and no wait was running");
                end
                waiting = 1'b1;
                overdue = 1'b0;
                wait_start = edges;
                wait_cause = sel_hi ? "a change into the 400 kHz range" : "a change into the 100 kHz range";
            end else if (ready === 1'b0 && last_ready === 1'b1) begin
                fail("READY fell with no change of SEL");
            end

            if (ready === 1'b1 && last_ready !== 1'b1) begin
                if (!waiting) begin
                    fail("READY rose with no wait running");
                end else begin
                    check(edges >= earliest,
                          $sformatf("READY rose %s early after %s", clocks_text(earliest - edges), wait_cause));
                    if (!overdue)
                        check(edges <= latest,
                              $sformatf("READY rose %s late after %s", clocks_text(edges - latest), wait_cause));
                    check($realtime >= earliest_time,
                          $sformatf("READY rose %.3f us early after %s",
                                    (earliest_time - $realtime) / 1000.0, wait_cause));
                end
                waiting = 1'b0;
            end

            if (waiting && !overdue && ready === 1'b0 && edges > latest) begin
                fail($sformatf("READY still low %s after %s", clocks_text(edges - wait_start), wait_cause));
                overdue = 1'b1;
            end

            // The count is clocked only while READY is low or a range change is due.
            if (last_ready === 1'b1 && ready === 1'b1)
                check(longint'(dut.count) == last_count, "the count moved while READY was high");
        end

        last_sel_hi = sel_hi;
        last_ready = ready;
        last_count = longint'(dut.count);
    end

    // RESET MONITOR
    always @(negedge rst_n) begin
        started = 1'b1;
        in_reset = 1'b1;
        waiting = 1'b0;
        #0.001;
        check(ready === 1'b0, "READY not low at once when RST_N was asserted");
        check((sel_lo ^ sel_hi) === 1'b1, "SEL not one-hot in reset");
    end

    always @(posedge rst_n) begin
        if (started) begin
            check(powered === 1'b1, "RST_N released before both supplies were up");
            in_reset = 1'b0;
            waiting = 1'b1;
            overdue = 1'b0;
            earliest = edges + RESET_COUNT;
            latest = edges + RESET_COUNT + RESET_SLACK;
            earliest_time = $realtime + 1000.0 * RESET_US;
            wait_start = edges;
            wait_cause = "the release of RST_N";
        end
    end

    int sel_moves = 0;

    always @(sel_lo or sel_hi) begin
        sel_moves++;
        if (started && rst_n === 1'b1 && $realtime != edge_time)
            fail("SEL moved between clock edges");
    end

    always @(posedge ready) begin
        if (started && powered !== 1'b1) fail("READY high with a supply down");
    end

    // STIMULUS STEPS
    // The stimulus resumes 2 ps after an edge, once the edge monitor has sampled.
    task automatic tick(input int count = 1);
        repeat (count) @(posedge clk);
        #0.002;
    endtask

    // Waits for READY, then holds until the output is final and compares.
    task automatic settle(input string step);
        real at_ready;
        int  clocks = 0;
        while (ready !== 1'b1 && clocks < 2 * RESET_COUNT) begin
            tick();
            clocks++;
        end
        checks++;
        if (ready !== 1'b1) begin
            fail($sformatf("READY never rose after %s", step));
            return;
        end
        at_ready = outp - outn;
        #(HOLD_NS);
        check(ready === 1'b1, $sformatf("READY fell during the hold after %s", step));
        check(magnitude(at_ready - (outp - outn)) <= SETTLED * magnitude(outp - outn),
              $sformatf("output %.4f V at READY, %.4f V final, after %s", at_ready, outp - outn, step));
    endtask

    // A new RANGE level, with a new input level, so the filter has to settle.
    task automatic change(input logic level, input real offset_ns);
        int clocks = 0;
        tick();
        #(offset_ns);
        range_in = level;
        input_level = (input_level == INPUT_A) ? INPUT_B : INPUT_A;
        while (sel_hi !== level && clocks < 8) begin
            tick();
            clocks++;
        end
        check(sel_hi === level, "SEL did not follow RANGE within 8 clocks");
    endtask

    // A RANGE pulse of WIDTH periods, centred on a clock edge.
    task automatic pulse(input real width);
        int moves;
        tick();
        moves = sel_moves;
        #(period_ns * (1.0 - width / 2.0) - 0.002);
        range_in = ~range_in;
        #(period_ns * width);
        range_in = ~range_in;
        repeat (8) begin
            tick();
            check(ready === 1'b1,
                  $sformatf("READY fell after a RANGE pulse of %.2f clock periods", width));
        end
        check(sel_moves == moves,
              $sformatf("SEL followed a RANGE pulse of %.2f clock periods", width));
    endtask

    // READY held with CLK running, for more clocks than the count has states.
    task automatic hold_ready(input int clocks);
        repeat (clocks) begin
            tick();
            check(ready === 1'b1, "READY fell with CLK running and RANGE steady");
        end
    endtask

    task automatic power_up(input logic core_first, input logic level);
        range_in = level;
        #5000.0;
        if (core_first) vdd_up = 1'b1; else vddio_up = 1'b1;
        #(SUPPLY_GAP_NS);
        if (core_first) vddio_up = 1'b1; else vdd_up = 1'b1;
        #(2000.0 + 0.3 * period_ns);
        rst_n = 1'b1;
    endtask

    task automatic power_down();
        tick();
        #(0.4 * period_ns);
        rst_n = 1'b0;
        #1000.0;
        vdd_up = 1'b0;
        vddio_up = 1'b0;
    endtask

    task automatic reset_pulse(input int clocks);
        #(0.6 * period_ns);
        rst_n = 1'b0;
        tick(clocks);
        #(0.3 * period_ns);
        rst_n = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        #1.0;
        rst_n = 1'b0;

        power_up(1'b1, 1'b0);
        settle("power-up with the core supply first");

        hold_ready(2 ** $bits(dut.count) + 100);
        change(1'b1, 1.0);
        settle("a change into the 400 kHz range just after an edge, after a long hold");
        change(1'b0, period_ns - 1.0);
        settle("a change into the 100 kHz range just before an edge");

        pulse(0.5);
        pulse(0.9);

        change(1'b1, 1.0);
        tick(40);
        change(1'b0, 1.0);
        settle("a change into the 100 kHz range during the 400 kHz wait");

        change(1'b1, 1.0);
        settle("a change into the 400 kHz range");
        change(1'b0, 1.0);
        tick(100);
        change(1'b1, 1.0);
        settle("a change into the 400 kHz range during the 100 kHz wait");

        pulse(0.5);
        pulse(0.9);

        reset_pulse(3);
        tick(1000);
        reset_pulse(3);
        settle("a reset in the middle of the reset wait");

        power_down();
        power_up(1'b0, 1'b1);
        tick(1950);
        change(1'b0, 1.0);
        settle("power-up with the I/O supply first and a change into the 100 kHz range at the end of the reset wait");

        $display("logic_tb clock_ns=%.1f checks=%0d failures=%0d", period_ns, checks, failures);
        $finish(0);
    end

    initial begin
        #1.0;
        repeat (RUN_CLOCKS) @(posedge clk);
        fail($sformatf("the sequence did not end within %0d clocks", RUN_CLOCKS));
        $display("logic_tb clock_ns=%.1f checks=%0d failures=%0d", period_ns, checks, failures);
        $finish(0);
    end

endmodule
