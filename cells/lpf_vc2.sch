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
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP_IN[1:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDDIO}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=IREP}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=IREP}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDDIO}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP_OUT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VDDIO}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IREP}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VC2}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDDIO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MN_REP L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l9 lab=VC2}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=VC2}
C {lab_pin.sym} 520 230 0 0 {name=l11 lab=rep_source}
C {lab_pin.sym} 520 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=RREP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l13 lab=rep_source}
C {lab_pin.sym} 700 230 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 680 200 0 0 {name=l15 lab=VSS}
T {2:1 mirror: the 50 nA that lpf_bias sinks from IREP gives 25 nA in the replica.
pfet_01v8 2 x 4 um units run in weak inversion, so VDDIO - VC2 (0.6 V at ss_cold)
leaves ample VSD.} 250 -120 0 0 0.25 0.25 {}
T {Same unit as M2 (nfet_01v8_lvt 1 x 10 um). At 25 nA it sits just below threshold,
and VC2 = VCM + I R + VGS(I) follows threshold over process and temperature.} 400 270 0 0 0.25 0.25 {}
T {About 50 kOhm, so I R is near 1 mV: a small positive offset only.} 640 120 0 0 0.25 0.25 {}
