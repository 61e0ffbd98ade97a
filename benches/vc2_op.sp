* lpf_vc2 operating point with the four composites of lpf_core on VC2

* SUPPLY AND REFERENCES
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
* Stands for lpf_bias, which sinks 50 nA out of IREP.
irep irep 0 50n

* REPLICA
xdut irep vc2 vcm vddio 0 lpf_vc2

* GATE LOAD
* Every lpf_rmos terminal sits at VCM, so the only current on vc2_load is gate and junction leakage.
vload vc2 vc2_load 0
xload1 vcm vcm vcm vcm vcm vcm vc2_load vddio 0 0 lpf_rmos
xload2 vcm vcm vcm vcm vcm vcm vc2_load vddio 0 0 lpf_rmos
xload3 vcm vcm vcm vcm vcm vcm vc2_load 0 vddio 0 lpf_rmos
xload4 vcm vcm vcm vcm vcm vcm vc2_load 0 vddio 0 lpf_rmos

* THRESHOLD PROBES
* Copies of an M2 unit and of the replica mirror output at the same bias, for vth and vdsat.
ethreshold probe_drain 0 vcm 0 1
xm2probe probe_drain vc2 vcm 0 sky130_fd_pr__nfet_01v8_lvt l=5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
emirror mirror_drain 0 xdut.replica 0 1
xmirrorprobe mirror_drain irep vddio vddio sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1
op
let vc2_v = v(vc2)
let irep_na = i(vcm) * 1e9
let m2_vov_mv = (v(vc2) - v(vcm) - @m.xm2probe.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1000
let mirror_vsd_v = v(vddio) - v(xdut.replica)
let mirror_margin_v = mirror_vsd_v - abs(@m.xmirrorprobe.msky130_fd_pr__pfet_01v8[vdsat])
let leak_pct = abs(i(vload)) / i(vcm) * 100

* BUFFER
* Its current is what VDDIO gives beyond IREP and the replica branch.
let buffer_offset_mv = (v(vc2) - v(xdut.replica)) * 1000
let buffer_ua = (-i(vddio) - 50e-9 - i(vcm)) * 1e6
let pair_vds_v = v(xdut.mirror) - v(xdut.tail)
print vc2_v irep_na m2_vov_mv mirror_vsd_v mirror_margin_v leak_pct buffer_offset_mv buffer_ua pair_vds_v
.endc
.end
