* lpf_rmos with short strings: 100 kHz network R2 3, R1 5, M1 2, M2 3 units,
* 400 kHz network R2 1, R1 2, M1 4, M2 6 units
.subckt lpf_other A B
XR0 A B 0 sky130_fd_pr__res_high_po w=1 l=10
.ends lpf_other

.subckt lpf_rmos DP DN SP SN VCM VC1 VC2 SEL_LO SEL_HI VSS
* 100 kHz network, P half
XR2P0 DP r2p1 VSS sky130_fd_pr__res_high_po w=1 l=10
XR2P1 r2p1 r2p2 VSS sky130_fd_pr__res_high_po w=1 l=10
XR2P2 mp_lo r2p2 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1P0 mp_lo r1p1 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1P1 r1p1 r1p2 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1P2 r1p2 r1p3 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1P3 r1p3 r1p4 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1P4 r1p4 xp_lo VSS sky130_fd_pr__res_high_po w=1 l=10
XM1P mp_lo VC1 xp_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58
+ w=0.5 l=5 mult=2 m=2
XSSP xp_lo SEL_LO SP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
XSCP mp_lo SEL_LO yp_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
XM2P0 yp_lo VC2 VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5
XM2P1 VCM VC2 yp_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5 mult=2 m=2
Cw1 mp_lo VSS 1e-15
Cw2 mp_lo SP 2e-16

* 100 kHz network, N half
XR2N0 DN r2n1 VSS sky130_fd_pr__res_high_po w=1 l=10
XR2N1 r2n1 r2n2 VSS sky130_fd_pr__res_high_po w=1 l=10
XR2N2 r2n2 mn_lo VSS sky130_fd_pr__res_high_po w=1 l=10
XR1N0 mn_lo r1n1 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1N1 r1n1 r1n2 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1N2 r1n2 r1n3 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1N3 r1n3 r1n4 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1N4 r1n4 xn_lo VSS sky130_fd_pr__res_high_po w=1 l=10
XM1N0 xn_lo VC1 mn_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5
XM1N1 mn_lo VC1 xn_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5
XSSN0 xn_lo SEL_LO SN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
XSSN1 SN SEL_LO xn_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
XSCN mn_lo SEL_LO yn_lo VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5
XM2N yn_lo VC2 VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5 mult=3 m=3

* 400 kHz network, P half
XR2PH0 DP mp_hi VSS sky130_fd_pr__res_high_po w=1 l=10
XR1PH0 mp_hi r1ph1 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1PH1 r1ph1 xp_hi VSS sky130_fd_pr__res_high_po w=1 l=10
XM1PH mp_hi VC1 xp_hi VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5 mult=4 m=4
XSSPH xp_hi SEL_HI SP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5 mult=4 m=4
XSCPH mp_hi SEL_HI yp_hi VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5 mult=4 m=4
XM2PH yp_hi VC2 VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5 mult=6 m=6

* 400 kHz network, N half
XR2NH0 DN mn_hi VSS sky130_fd_pr__res_high_po w=1 l=10
XR1NH0 mn_hi r1nh1 VSS sky130_fd_pr__res_high_po w=1 l=10
XR1NH1 r1nh1 xn_hi VSS sky130_fd_pr__res_high_po w=1 l=10
XM1NH mn_hi VC1 xn_hi VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5 mult=4 m=4
XSSNH xn_hi SEL_HI SN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5 mult=4 m=4
XSCNH mn_hi SEL_HI yn_hi VSS sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.5 mult=4 m=4
XM2NH yn_hi VC2 VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=5 mult=6 m=6
.ends lpf_rmos
