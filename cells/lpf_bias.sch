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
T {VDD stays a port for the order of the pins; no device draws from it} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MR0 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 -200 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -170 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MR1 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 -200 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 -170 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MR2 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 -200 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 -170 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=MR3 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 -200 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 520 -170 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=MA0 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l23 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 180 -400 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -370 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=MB0 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l27 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 180 -600 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -570 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -600 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {2.5 uA a unit: four take the 10 uA reference, and one feeds each OTA} 160 80 0 0 0.2 0.2 {}
T {60 um2 units at W/L = 0.6 sit in moderate inversion, 0.6 % sigma of current each} 160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MS0 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l31 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 780 0 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MS1 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l35 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 980 0 0 0 {name=l36 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1020 30 0 0 {name=l37 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1020 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MS2 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1180 0 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 30 0 0 {name=l41 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1220 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MS3 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l43 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1380 0 0 0 {name=l44 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 30 0 0 {name=l45 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1420 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MS4 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l47 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 1580 0 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1620 30 0 0 {name=l49 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1620 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MS5 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l51 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 1780 0 0 0 {name=l52 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1820 30 0 0 {name=l53 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 1820 0 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MS6 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l55 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 1980 0 0 0 {name=l56 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2020 30 0 0 {name=l57 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 2020 0 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MS7 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l59 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 2180 0 0 0 {name=l60 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2220 30 0 0 {name=l61 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 2220 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MS8 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l63 sig_type=std_logic lab=stack9}
C {lab_pin.sym} 2380 0 0 0 {name=l64 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2420 30 0 0 {name=l65 sig_type=std_logic lab=stack8}
C {lab_pin.sym} 2420 0 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MS9 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l67 sig_type=std_logic lab=stack10}
C {lab_pin.sym} 2580 0 0 0 {name=l68 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2620 30 0 0 {name=l69 sig_type=std_logic lab=stack9}
C {lab_pin.sym} 2620 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MS10 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l71 sig_type=std_logic lab=stack11}
C {lab_pin.sym} 2780 0 0 0 {name=l72 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2820 30 0 0 {name=l73 sig_type=std_logic lab=stack10}
C {lab_pin.sym} 2820 0 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MS11 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l75 sig_type=std_logic lab=stack12}
C {lab_pin.sym} 2980 0 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3020 30 0 0 {name=l77 sig_type=std_logic lab=stack11}
C {lab_pin.sym} 3020 0 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MS12 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l79 sig_type=std_logic lab=stack13}
C {lab_pin.sym} 3180 0 0 0 {name=l80 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3220 30 0 0 {name=l81 sig_type=std_logic lab=stack12}
C {lab_pin.sym} 3220 0 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=MS13 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l83 sig_type=std_logic lab=stack14}
C {lab_pin.sym} 3380 0 0 0 {name=l84 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3420 30 0 0 {name=l85 sig_type=std_logic lab=stack13}
C {lab_pin.sym} 3420 0 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MS14 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l87 sig_type=std_logic lab=stack15}
C {lab_pin.sym} 3580 0 0 0 {name=l88 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3620 30 0 0 {name=l89 sig_type=std_logic lab=stack14}
C {lab_pin.sym} 3620 0 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 0 0 0 {name=MS15 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l91 sig_type=std_logic lab=stack16}
C {lab_pin.sym} 3780 0 0 0 {name=l92 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3820 30 0 0 {name=l93 sig_type=std_logic lab=stack15}
C {lab_pin.sym} 3820 0 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 0 0 0 {name=MS16 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l95 sig_type=std_logic lab=stack17}
C {lab_pin.sym} 3980 0 0 0 {name=l96 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4020 30 0 0 {name=l97 sig_type=std_logic lab=stack16}
C {lab_pin.sym} 4020 0 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 0 0 0 {name=MS17 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l99 sig_type=std_logic lab=stack18}
C {lab_pin.sym} 4180 0 0 0 {name=l100 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4220 30 0 0 {name=l101 sig_type=std_logic lab=stack17}
C {lab_pin.sym} 4220 0 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=MS18 L=10 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l103 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 4380 0 0 0 {name=l104 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4420 30 0 0 {name=l105 sig_type=std_logic lab=stack18}
C {lab_pin.sym} 4420 0 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {Nineteen units in series sink about 125 nA from IREP} 760 80 0 0 0.2 0.2 {}
T {Typed out by cells/gen/lpf_bias.tcl; edit that script, not this file} 0 -700 0 0 0.2 0.2 {}
