* two leaves and a parent, in the form that signoff hands a bench
.subckt amp INP INN OUT VDD VSS
XML1 x1 cm1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=6 w=36 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd=1 ps=1
XML2 x2 CM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=6 w=36 nf=4 ad=1 as=1 pd=1 ps=1
XMD cm1 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 ad=1 as=1 pd=1 ps=1
XRS1 cm1 x1 VSS sky130_fd_pr__res_high_po w=0.35 l=3000 mult=1 m=1
XRS2 cm1 x2 VSS sky130_fd_pr__res_high_po w=0.35 l=3000 mult=1 m=1
XCS cm1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
M1 x1 INP tail VDD pmodel w=10u l=1u
M2 x2 INN tail VDD pmodel w=10u l=1u
XMP OUT x2 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=2 nf=1 ad=1 as=1 pd=1 ps=1
.ends amp

.subckt buffer IN OUT VSS
M3 OUT OUT tail VSS nmodel w=10u l=1u
M4 mirror IN tail VSS nmodel w=10u l=1u
.ends buffer

.subckt top A B C VDD VSS
xamp A B mid VDD VSS amp
xbuf mid C VSS buffer
xload C VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends top
