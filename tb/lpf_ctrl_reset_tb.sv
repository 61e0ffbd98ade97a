// Reset test of lpf_ctrl: unknown outputs after RST_N is released.
`timescale 1ns / 1ps

module lpf_ctrl_reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  CLOCKS    = 3000;

    // Every other signal starts unknown, as Icarus leaves it.
    logic clk = 1'b0;
    logic rst_n;
    wire  [1:0] sel_lo, sel_hi, ready;
    int   unknowns = 0;
    int   sampled = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // RANGE AT 0 AND AT 1
    lpf_ctrl range_low (
        .clk(clk), .rst_n(rst_n), .range_in(1'b0),
        .sel_lo(sel_lo[0]), .sel_hi(sel_hi[0]), .ready(ready[0])
    );

    lpf_ctrl range_high (
        .clk(clk), .rst_n(rst_n), .range_in(1'b1),
        .sel_lo(sel_lo[1]), .sel_hi(sel_hi[1]), .ready(ready[1])
    );

    function automatic int unknown_bits(input logic [5:0] value);
        int count = 0;
        foreach (value[i])
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // Outputs are sampled just after every rising edge, once they have settled.
    initial begin
        repeat (3) @(posedge clk);
        #(0.4 * PERIOD_NS);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(0.3 * PERIOD_NS);
        rst_n = 1'b1;

        repeat (CLOCKS) begin
            @(posedge clk);
            #0.001;
            unknowns += unknown_bits({sel_lo, sel_hi, ready});
            sampled++;
        end

        $display("reset_tb clocks=%0d unknowns=%0d", sampled, unknowns);
        $finish(0);
    end

endmodule
