// Stand-in for lpf_ctrl with outputs left unknown.
module lpf_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_in,
    output logic sel_lo,
    output logic sel_hi,
    output logic ready
);

    logic toggle; // never reset, so it stays X

    always_ff @(posedge clk) begin
        toggle <= ~toggle;
    end

    assign ready  = toggle;
    assign sel_lo = ~range_in;
    assign sel_hi = range_in ? 1'bz : 1'b0;

endmodule
