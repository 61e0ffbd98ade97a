// Range selection and READY sequencing of the filter, clocked from 1 to 20 MHz.
module lpf_ctrl (
    input  logic clk,
    input  logic rst_n,    // asynchronous assertion, synchronous release
    input  logic range_in, // 0 selects 100 kHz, 1 selects 400 kHz
    output logic sel_lo,
    output logic sel_hi,
    output logic ready
);

    // Settling counts in clocks of a 20 MHz CLK
    localparam int unsigned RESET_COUNT = 2000; // start-up bound, 100 us
    localparam int unsigned LOW_COUNT   = 400;  // into the 100 kHz range, 20 us
    localparam int unsigned HIGH_COUNT  = 100;  // into the 400 kHz range, 5 us
    localparam int unsigned WIDTH       = $clog2(RESET_COUNT);

    // RESET SYNCHRONISER
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // RANGE SYNCHRONISER
    // A level is selected only once two synchronised samples agree. A RANGE
    // pulse shorter than a clock period is seen by one edge at most, so it
    // never reaches the switches.
    logic range_meta, range_sync, range_last, range_select;
    logic change;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            range_last <= 1'b0;
        end else begin
            range_meta <= range_in;
            range_sync <= range_meta;
            range_last <= range_sync;
        end
    end

    assign change = (range_sync == range_last) && (range_last != range_select);

    // The switches follow the last flop, so they move on the edge where READY falls.
    assign sel_hi = range_select;
    assign sel_lo = ~range_select;

    // CLOCK GATE
    // The select flop, the count and READY are clocked only while READY is
    // low or a range change is due, so lpf_ctrl stops counting once READY is
    // high. The flow maps the gate to the kit's latch-based clock gate, and
    // simulation runs the latch and AND below. The latch is open while CLK is
    // low, so the gated clock never glitches.
    logic gate_open, gated_clk;

    assign gate_open = ~ready | change;

`ifdef SYNTHESIS
    OPENROAD_CLKGATE count_gate (.CK(clk), .E(gate_open), .GCK(gated_clk));
`else
    logic gate_latch;

    always_latch begin
        if (!clk) gate_latch <= gate_open;
    end

    assign gated_clk = clk & gate_latch;
`endif

    // SETTLING COUNT
    // A range change during the count after reset keeps the longer of the two
    // waits. Once READY is high the count is left where it wrapped, and a
    // range change loads the new wait alone.
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] settle;

    assign settle = range_last ? WIDTH'(HIGH_COUNT - 1) : WIDTH'(LOW_COUNT - 1);

    always_ff @(posedge gated_clk or negedge reset_sync) begin
        if (!reset_sync) begin
            range_select <= 1'b0;
            count        <= WIDTH'(RESET_COUNT - 1);
            ready        <= 1'b0;
        end else if (change) begin
            range_select <= range_last;
            count        <= (!ready && count > settle) ? count : settle;
            ready        <= 1'b0;
        end else begin
            count <= count - 1'b1;
            if (count == 0) ready <= 1'b1;
        end
    end

endmodule
