v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=IB1}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=IB2}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=IREP}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MR[3:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MA[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MB[2:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Unit 2.5 uA. Four units take the 10 uA reference, two feed OTA1 and three OTA2} 160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MS L=2.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=rp}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MPD L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l24 sig_type=std_logic lab=rp}
C {lab_pin.sym} 780 -200 0 0 {name=l25 sig_type=std_logic lab=rp}
C {lab_pin.sym} 820 -200 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MPO L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -170 0 0 {name=l28 sig_type=std_logic lab=rn}
C {lab_pin.sym} 980 -200 0 0 {name=l29 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1020 -200 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MND L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 sig_type=std_logic lab=rn}
C {lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1020 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNO L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1180 0 0 0 {name=l36 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1220 30 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {0.5 uA, then 10:1 in the PMOS pair, so IREP is 50 nA} 760 80 0 0 0.2 0.2 {}
T {Typed out by cells/gen/lpf_bias.tcl; edit that script, not this file} 0 -700 0 0 0.2 0.2 {}
