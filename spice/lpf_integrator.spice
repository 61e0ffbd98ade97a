* INTEGRATOR 1
.subckt lpf_int1 SA SB OA OB VCM IB VDD VSS
xota SB SA OA OB VCM IB VDD VSS lpf_ota1
xnet SA SB OA OB VSS lpf_int1_net
.ends lpf_int1

* The feedback network is a subcircuit of its own, so the stability bench can
* break the loop between the OTA and its load and reuse the same network.
.subckt lpf_int1_net SA SB OA OB VSS
* The lead resistors (about 740 Ohm in both integrators) sit near
* 1 / (2 pi GBW C) for the GBW that the stability testbench reads under load at
* tt. Longer ones would lift the 400 kHz range's gain at 4 f0 a little more, but
* they put a pole in the feedback factor and cost both OTAs' margin.
xrla OA la VSS sky130_fd_pr__res_high_po w=1.41 l=2
xrlb OB lb VSS sky130_fd_pr__res_high_po w=1.41 l=2
xca0 la SA sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 mf=1 m=1
xca1 la SA sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 mf=1 m=1
xcb0 lb SB sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 mf=1 m=1
xcb1 lb SB sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 mf=1 m=1

* ESTIMATED WIRE LOADS
cwsa SA VSS 30f
cwsb SB VSS 30f
cwoa OA VSS 50f
cwob OB VSS 50f
.ends lpf_int1_net

* INTEGRATOR 2
.subckt lpf_int2 SA SB OA OB VCM IB VDD VSS
xota SB SA OA OB VCM IB VDD VSS lpf_ota2
xnet SA SB OA OB VSS lpf_int2_net
.ends lpf_int2

.subckt lpf_int2_net SA SB OA OB VSS
xrla OA la VSS sky130_fd_pr__res_high_po w=1.41 l=2
xrlb OB lb VSS sky130_fd_pr__res_high_po w=1.41 l=2
xca la SA sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 mf=1 m=1
xcb lb SB sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 mf=1 m=1

* ESTIMATED WIRE LOADS
cwsa SA VSS 30f
cwsb SB VSS 30f
cwoa OA VSS 80f
cwob OB VSS 80f
.ends lpf_int2_net
