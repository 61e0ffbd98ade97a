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

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            range_meta   <= 1'b0;
            range_sync   <= 1'b0;
            range_last   <= 1'b0;
            range_select <= 1'b0;
        end else begin
            range_meta <= range_in;
            range_sync <= range_meta;
            range_last <= range_sync;
            if (range_sync == range_last) begin
                range_select <= range_last;
            end
        end
    end

    // The switches follow the last flop, so they move on the edge where READY falls.
    assign sel_hi = range_select;
    assign sel_lo = ~range_select;

    // SETTLING COUNT
    // A range change during the count after reset keeps the longer of the two waits.
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] settle;
    logic             change;

    assign change = (range_sync == range_last) && (range_last != range_select);
    assign settle = range_last ? WIDTH'(HIGH_COUNT - 1) : WIDTH'(LOW_COUNT - 1);

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            count <= WIDTH'(RESET_COUNT - 1);
            ready <= 1'b0;
        end else if (change) begin
            count <= (count > settle) ? count : settle;
            ready <= 1'b0;
        end else if (count != 0) begin
            count <= count - 1'b1;
        end else begin
            ready <= 1'b1;
        end
    end

endmodule
