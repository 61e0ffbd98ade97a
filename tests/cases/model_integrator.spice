* Integrators with three MIM units a side in the first and one in the second
.subckt lpf_int1_net SA SB OA OB VSS
xrla OA la VSS sky130_fd_pr__res_high_po w=1.41 l=2
xrlb lb OB VSS sky130_fd_pr__res_high_po w=1.41 l=2
xca0 la SA sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
xca1 SA la sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=2 m=1
xcb0 lb SB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
xcb1 lb SB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
xcb2 lb SB sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
cwsa SA VSS 30f
.ends lpf_int1_net

.subckt lpf_int2_net SA SB OA OB VSS
xrla OA la VSS sky130_fd_pr__res_high_po w=1 l=3
xrlb OB lb VSS sky130_fd_pr__res_high_po w=1 l=3
xca la SA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcb lb SB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends lpf_int2_net
