module lpf_ctrl (clk,
    range_in,
    ready,
    rst_n,
    sel_hi,
    sel_lo);
 input clk;
 input range_in;
 output ready;
 input rst_n;
 output sel_hi;
 output sel_lo;

 wire tie_hi;
 wire \sync[0] ;

 /* LO of the tie cell is left open */
 sky130_fd_sc_hd__conb_1 \tie$1  (.HI(tie_hi));
 sky130_fd_sc_hd__dfrtp_1 \sync$_DFF_PN0_  (.Q(\sync[0] ),
    .D(range_in),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 u_inv (.A(\sync[0] ),
    .Y(sel_lo));
 sky130_fd_sc_hd__nand2_1 u_nand (.A(sel_lo),
    .B(tie_hi),
    .Y(sel_hi));
 assign ready = sel_hi;
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__decap_3 DECAP_1 ();
endmodule
