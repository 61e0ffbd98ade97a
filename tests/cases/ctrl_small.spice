.subckt lpf_ctrl CLK RST_N RANGE SEL_LO SEL_HI READY VDDIO VSS
xtie_1 VSS VSS VDDIO VDDIO tie_hi open_tie_1_LO sky130_fd_sc_hd__conb_1
xsync__DFF_PN0_ CLK RANGE RST_N VSS VSS VDDIO VDDIO sync_0_ sky130_fd_sc_hd__dfrtp_1
xu_inv sync_0_ VSS VSS VDDIO VDDIO SEL_LO sky130_fd_sc_hd__inv_1
xu_nand SEL_LO tie_hi VSS VSS VDDIO VDDIO SEL_HI sky130_fd_sc_hd__nand2_1
xu_ready SEL_HI VSS VSS VDDIO VDDIO READY sky130_fd_sc_hd__inv_1
.ends lpf_ctrl
