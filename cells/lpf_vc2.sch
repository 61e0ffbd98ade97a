v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IREP}
C {opin.sym} -200 -180 0 0 {name=p2 lab=VC2}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VCM}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VDDIO}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
T {REPLICA} 250 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP_IN L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDDIO}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=IREP}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=IREP}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP_OUT[1:0] L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VDDIO}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IREP}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=replica}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MN_REP[9:0] L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l9 lab=replica}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=replica}
C {lab_pin.sym} 520 230 0 0 {name=l11 lab=rep_source}
C {lab_pin.sym} 520 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=RREP W=1 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l13 lab=rep_source}
C {lab_pin.sym} 700 230 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 680 200 0 0 {name=l15 lab=VSS}
T {1:2 mirror of pfet_01v8 3 x 20 um units: the 125 nA that lpf_bias sinks from IREP
gives 250 nA in the replica. 60 um2 units in moderate inversion match to about 0.7 %.} 250 -120 0 0 0.25 0.25 {}
T {Ten M2 units (nfet_01v8_lvt 0.5 x 5 um) at M2's own 25 nA each, so their mean VT is
what VC2 follows: 1.1 mV sigma against 3.5 mV for one unit.
The replica node = VCM + I R + VGS(I) follows threshold over process and temperature.} 400 270 0 0 0.25 0.25 {}
T {About 4.6 kOhm, so I R is near 1 mV: a small positive offset only.} 640 120 0 0 0.25 0.25 {}
T {BUFFER BIAS} 1050 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP_BIAS L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l16 lab=VDDIO}
C {lab_pin.sym} 1080 0 0 0 {name=l17 lab=IREP}
C {lab_pin.sym} 1120 30 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 1120 0 0 0 {name=l19 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN_BIAS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l20 lab=bias}
C {lab_pin.sym} 1080 200 0 0 {name=l21 lab=bias}
C {lab_pin.sym} 1120 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN_TAIL[31:0] L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1280 200 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 1320 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l27 lab=VSS}
T {One more mirror unit gives 125 nA, and the nfet_01v8 1 x 2 um
units multiply it by 32 into a 4 uA tail.} 1050 300 0 0 0.25 0.25 {}
T {BUFFER} 1650 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MP_LOAD_DIODE L=12 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l28 lab=VDDIO}
C {lab_pin.sym} 1680 0 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 1720 30 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 1720 0 0 0 {name=l31 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=MP_LOAD_OUT L=12 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l32 lab=VDDIO}
C {lab_pin.sym} 1880 0 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} 1920 30 0 0 {name=l34 lab=VC2}
C {lab_pin.sym} 1920 0 0 0 {name=l35 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN_PAIR_IN L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l36 lab=mirror}
C {lab_pin.sym} 1680 200 0 0 {name=l37 lab=replica}
C {lab_pin.sym} 1720 230 0 0 {name=l38 lab=tail}
C {lab_pin.sym} 1720 200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MN_PAIR_FB L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l40 lab=VC2}
C {lab_pin.sym} 1880 200 0 0 {name=l41 lab=VC2}
C {lab_pin.sym} 1920 230 0 0 {name=l42 lab=tail}
C {lab_pin.sym} 1920 200 0 0 {name=l43 lab=VSS}
T {Unity-gain OTA from the replica node to VC2. The M2 gates (about 17 pF in the filter)
set the dominant pole.} 1650 300 0 0 0.25 0.25 {}
T {pfet_01v8_lvt load: a pfet_01v8 diode drops the mirror node to 0.40 V at ss_cold
and pushes the pair into triode.} 1650 350 0 0 0.25 0.25 {}
T {Offset adds one for one to M2's overdrive. Pair 80 um2 in moderate inversion,
load 60 um2 in strong inversion, so the load's share is divided by the gm ratio.
Long devices keep the systematic offset from the unequal drain voltages small.} 1650 400 0 0 0.25 0.25 {}
