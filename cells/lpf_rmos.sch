v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=DP}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=DN}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=SP}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=SN}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VCM}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=VC1}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=VC2}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=SEL_LO}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=SEL_HI}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=VSS}
T {100 kHz network, P half} 60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2P_LO[31:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=DP,r2p_lo[30:0]}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=r2p_lo[30:0],mp_lo}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1P_LO[63:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=mp_lo,r1p_lo[62:0]}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=r1p_lo[62:0],xp_lo}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M1P_LO[5:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=mp_lo}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VC1}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=xp_lo}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=SSP_LO[1:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l11 lab=xp_lo}
C {lab_pin.sym} 680 0 0 0 {name=l12 lab=SEL_LO}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=SP}
C {lab_pin.sym} 720 0 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2P_LO[19:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=yp_lo}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=VC2}
C {lab_pin.sym} 920 30 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 920 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=SCP_LO[1:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l19 lab=mp_lo}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=SEL_LO}
C {lab_pin.sym} 1120 30 0 0 {name=l21 lab=yp_lo}
C {lab_pin.sym} 1120 0 0 0 {name=l22 lab=VSS}
T {100 kHz network, N half} 60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 300 0 0 {name=R2N_LO[31:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 0 {name=l23 lab=DN,r2n_lo[30:0]}
C {lab_pin.sym} 100 330 0 0 {name=l24 lab=r2n_lo[30:0],mn_lo}
C {lab_pin.sym} 80 300 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R1N_LO[63:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l26 lab=mn_lo,r1n_lo[62:0]}
C {lab_pin.sym} 300 330 0 0 {name=l27 lab=r1n_lo[62:0],xn_lo}
C {lab_pin.sym} 280 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M1N_LO[5:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l29 lab=mn_lo}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=VC1}
C {lab_pin.sym} 520 330 0 0 {name=l31 lab=xn_lo}
C {lab_pin.sym} 520 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=SSN_LO[1:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l33 lab=xn_lo}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=SEL_LO}
C {lab_pin.sym} 720 330 0 0 {name=l35 lab=SN}
C {lab_pin.sym} 720 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M2N_LO[19:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=yn_lo}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=VC2}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=SCN_LO[1:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l41 lab=mn_lo}
C {lab_pin.sym} 1080 300 0 0 {name=l42 lab=SEL_LO}
C {lab_pin.sym} 1120 330 0 0 {name=l43 lab=yn_lo}
C {lab_pin.sym} 1120 300 0 0 {name=l44 lab=VSS}
T {400 kHz network, P half (k = 1/4)} 60 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=R2P_HI[7:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 570 0 0 {name=l45 lab=DP,r2p_hi[6:0]}
C {lab_pin.sym} 100 630 0 0 {name=l46 lab=r2p_hi[6:0],mp_hi}
C {lab_pin.sym} 80 600 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R1P_HI[15:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l48 lab=mp_hi,r1p_hi[14:0]}
C {lab_pin.sym} 300 630 0 0 {name=l49 lab=r1p_hi[14:0],xp_hi}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M1P_HI[23:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l51 lab=mp_hi}
C {lab_pin.sym} 480 600 0 0 {name=l52 lab=VC1}
C {lab_pin.sym} 520 630 0 0 {name=l53 lab=xp_hi}
C {lab_pin.sym} 520 600 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=SSP_HI[7:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l55 lab=xp_hi}
C {lab_pin.sym} 680 600 0 0 {name=l56 lab=SEL_HI}
C {lab_pin.sym} 720 630 0 0 {name=l57 lab=SP}
C {lab_pin.sym} 720 600 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=M2P_HI[79:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l59 lab=yp_hi}
C {lab_pin.sym} 880 600 0 0 {name=l60 lab=VC2}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 920 600 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 600 0 0 {name=SCP_HI[7:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l63 lab=mp_hi}
C {lab_pin.sym} 1080 600 0 0 {name=l64 lab=SEL_HI}
C {lab_pin.sym} 1120 630 0 0 {name=l65 lab=yp_hi}
C {lab_pin.sym} 1120 600 0 0 {name=l66 lab=VSS}
T {400 kHz network, N half (k = 1/4)} 60 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 900 0 0 {name=R2N_HI[7:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 870 0 0 {name=l67 lab=DN,r2n_hi[6:0]}
C {lab_pin.sym} 100 930 0 0 {name=l68 lab=r2n_hi[6:0],mn_hi}
C {lab_pin.sym} 80 900 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=R1N_HI[15:0] W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l70 lab=mn_hi,r1n_hi[14:0]}
C {lab_pin.sym} 300 930 0 0 {name=l71 lab=r1n_hi[14:0],xn_hi}
C {lab_pin.sym} 280 900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 900 0 0 {name=M1N_HI[23:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l73 lab=mn_hi}
C {lab_pin.sym} 480 900 0 0 {name=l74 lab=VC1}
C {lab_pin.sym} 520 930 0 0 {name=l75 lab=xn_hi}
C {lab_pin.sym} 520 900 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=SSN_HI[7:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l77 lab=xn_hi}
C {lab_pin.sym} 680 900 0 0 {name=l78 lab=SEL_HI}
C {lab_pin.sym} 720 930 0 0 {name=l79 lab=SN}
C {lab_pin.sym} 720 900 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=M2N_HI[79:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l81 lab=yn_hi}
C {lab_pin.sym} 880 900 0 0 {name=l82 lab=VC2}
C {lab_pin.sym} 920 930 0 0 {name=l83 lab=VCM}
C {lab_pin.sym} 920 900 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 900 0 0 {name=SCN_HI[7:0] L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l85 lab=mn_hi}
C {lab_pin.sym} 1080 900 0 0 {name=l86 lab=SEL_HI}
C {lab_pin.sym} 1120 930 0 0 {name=l87 lab=yn_hi}
C {lab_pin.sym} 1120 900 0 0 {name=l88 lab=VSS}
T {R units: res_high_po 1 x 10 um, 3.6 kOhm at tt. R2 = 32 units and R1 = 64 units put the
filter's tuned VC1 near 1.22 V (tt), 1.32 V (ss_cold) and 1.16 V (ff_hot) in the 100 kHz range.} 60 1020 0 0 0.25 0.25 {}
T {M units: nfet_01v8_lvt 0.5 x 5 um, W/L = 0.1, so the unit pair sits in moderate inversion near
VC = 1 V with c1 of a few uS. n1 = 6 sets the tuning span, n2 = 20 at VC2 (25 nA replica, just
below threshold) lets M2 carry most of the R2 branch, which is what cancels M1's distortion at
0.8 Vpp (counts chosen from static THD with a 1 x 10 um unit, see the composite design note).
The smaller unit keeps the W/L and cuts the middle node's gate load by four, which costs
the 400 kHz range 0.6 dB less at 4 f0.} 60 1080 0 0 0.25 0.25 {}
T {Switches: 2 units of 3 x 0.5 um per cut, about 400 Ohm at VDDIO = 1.62 V, 1% of the R1 and M1
branch. The M2 switch sits at the middle node, not at VCM, so an idle network's M2 channels stay at
VCM. With the switch at VCM they follow the drive, and their gate charge pumps VC2 (THD -28 dB at tt).} 60 1180 0 0 0.25 0.25 {}
T {400 kHz: a quarter of the R units, four times the M and switch units (k = 1/4).} 60 1250 0 0 0.25 0.25 {}
