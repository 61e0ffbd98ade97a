v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -580 0 0 {name=p2 lab=INN}
C {opin.sym} 0 -560 0 0 {name=p3 lab=OUTP}
C {opin.sym} 0 -540 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=VCM}
C {iopin.sym} 0 -500 0 0 {name=p6 lab=IB}
C {iopin.sym} 0 -480 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -460 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MB L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 180 -400 0 0 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MT L=1 W=240 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -400 0 0 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MCT L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l18 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 580 -400 0 0 {name=l19 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {Tail 63:8 (OTA1) and 12:1 (OTA2) of a 2.5 uA IB, so the diode costs little. Wide, so it keeps its vds at ss_cold. The CMFB tail is a small fraction of IB} 140 -480 0 0 0.2 0.2 {}
T {OTA1's mirror is 2 um long. Its output resistance sets the pair's CM gain, and the integrator capacitors close a positive loop through it onto x (55 against 60 degrees of first-stage CM margin at ss_cold with L = 1 um)} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M1 L=1.5 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -170 0 0 {name=l22 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 -200 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 -200 0 0 {name=l24 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M2 L=1.5 W=600 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -170 0 0 {name=l26 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 -200 0 0 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -200 0 0 {name=l28 sig_type=std_logic lab=tail}
T {Weak inversion at ss_cold with the wells on the tail. Long, because its gds sets the first-stage gain. OTA1 area is set by offset} 380 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=ML1 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l29 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 420 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=ML2 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 620 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=RS1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -130 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 800 -70 0 0 {name=l38 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 780 -100 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -100 0 0 {name=RS2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -130 0 0 {name=l40 sig_type=std_logic lab=x2}
C {lab_pin.sym} 900 -70 0 0 {name=l41 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 880 -100 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=RB1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -280 0 0 {name=l43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1000 -220 0 0 {name=l44 sig_type=std_logic lab=xs1}
C {lab_pin.sym} 980 -250 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -250 0 0 {name=RB2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -280 0 0 {name=l46 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1100 -220 0 0 {name=l47 sig_type=std_logic lab=xs2}
C {lab_pin.sym} 1080 -250 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CS1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l49 sig_type=std_logic lab=xs1}
C {lab_pin.sym} 1000 -70 0 0 {name=l50 sig_type=std_logic lab=cm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=CS2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 0 {name=l51 sig_type=std_logic lab=xs2}
C {lab_pin.sym} 1100 -70 0 0 {name=l52 sig_type=std_logic lab=cm1}
T {Loads as far into strong inversion as the pair's vds at ff_hot allows, so their mismatch is divided by the pair's higher gm/Id} 780 -200 0 0 0.2 0.2 {}
T {Sense capacitors bypass the load gates. With the CMFB loop inside, the first-stage CM loop is non-minimum-phase at ss_cold and needs this bypass up to its 2 to 3 MHz crossing} 780 -180 0 0 0.2 0.2 {}
T {RB1 and RB2 isolate the sense capacitors from x1 above a few MHz. Tied to x1 directly, the capacitors set the second pole (a 1.35 pF Miller trial gave OTA1 52 against 71 degrees at ff_hot). In OTA1 a longer RB costs the first-stage CM margin at ss_cold (36 degrees at 50 kOhm)} 780 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MD1 L=1 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1280 0 0 0 {name=l54 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1320 30 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MD2 L=1 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 0 0 0 {name=l58 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1520 30 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=MP1 L=1 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -370 0 0 {name=l62 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1280 -400 0 0 {name=l63 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 1320 -400 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MP2 L=1 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -370 0 0 {name=l66 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 -400 0 0 {name=l67 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 1520 -400 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {Shorter than the loads to keep x1 fast, so the mirror ratio moves with the corner (OTA1 35 uA at ss_cold, 75 uA at ff_hot)} 1260 60 0 0 0.2 0.2 {}
T {Wide, because their gm against the filter load sets the second pole. They draw most of the supply current} 1260 80 0 0 0.2 0.2 {}
T {All of the load current comes from the CMFB, so both outputs can be pulled off VDD} 1260 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -250 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -280 0 0 {name=l69 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1700 -220 0 0 {name=l70 sig_type=std_logic lab=z1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -250 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -280 0 0 {name=l71 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1800 -220 0 0 {name=l72 sig_type=std_logic lab=z2}
C {sky130_fd_pr/res_high_po.sym} 1700 -100 0 0 {name=RC1 W=0.35 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -130 0 0 {name=l73 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1700 -70 0 0 {name=l74 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1680 -100 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -100 0 0 {name=RC2 W=0.35 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -130 0 0 {name=l76 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1800 -70 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1780 -100 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {About 1 pF each, a little less in OTA1, whose larger sense capacitors load x1 at 1 MHz. At 0.8 pF OTA1's margin at ff_hot fell to about 50 degrees} 1680 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -250 0 0 {name=RM1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -280 0 0 {name=l79 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2000 -220 0 0 {name=l80 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1980 -250 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -250 0 0 {name=RM2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -280 0 0 {name=l82 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2100 -220 0 0 {name=l83 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 2080 -250 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -250 0 0 {name=CM1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -280 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2200 -220 0 0 {name=l86 sig_type=std_logic lab=vcs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -250 0 0 {name=CM2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -280 0 0 {name=l87 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2300 -220 0 0 {name=l88 sig_type=std_logic lab=vcs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -100 0 0 {name=MC1 L=3 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l89 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2020 -70 0 0 {name=l90 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1980 -100 0 0 {name=l91 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 2020 -100 0 0 {name=l92 sig_type=std_logic lab=ctail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -100 0 0 {name=MC2 L=3 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l93 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2220 -70 0 0 {name=l94 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 2180 -100 0 0 {name=l95 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2220 -100 0 0 {name=l96 sig_type=std_logic lab=ctail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=MN3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l97 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1980 100 0 0 {name=l98 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2020 130 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=MN4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l101 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 2180 100 0 0 {name=l102 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2220 130 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 100 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -100 0 0 {name=RF W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -130 0 0 {name=l105 sig_type=std_logic lab=pcm}
C {lab_pin.sym} 2400 -70 0 0 {name=l106 sig_type=std_logic lab=zf}
C {lab_pin.sym} 2380 -100 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -250 0 0 {name=CF1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -280 0 0 {name=l108 sig_type=std_logic lab=zf}
C {lab_pin.sym} 2400 -220 0 0 {name=l109 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -250 0 0 {name=CF2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -280 0 0 {name=l110 sig_type=std_logic lab=zf}
C {lab_pin.sym} 2500 -220 0 0 {name=l111 sig_type=std_logic lab=OUTN}
T {Mirror-loaded pair drives the output loads' gates directly, for gain in the CM loop. Long devices give it about 38 dB at tt. Wide, so its vsg leaves MCT saturated at ss_cold} 1980 -480 0 0 0.2 0.2 {}
T {CF1 and CF2 split its poles and RF moves their zero. zf carries no DM signal, so they load the outputs only as capacitance} 1980 -460 0 0 0.2 0.2 {}
T {In OTA2 the pair is 24 x 3 um and MCT half as wide. At 48 x 6 um the pair's gate against RM1 and RM2 put a pole near the 0.5 MHz CM crossing (41 degrees at ss_cold_passives_low)} 1980 -440 0 0 0.2 0.2 {}
T {Typed out by cells/gen/lpf_ota.tcl; edit that script, not this file} 0 -700 0 0 0.2 0.2 {}
