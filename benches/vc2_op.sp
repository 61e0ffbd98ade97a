* lpf_bias and lpf_vc2 operating point with the four composites of lpf_core on VC2

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
ibias vdd ibias 10u
ribias vdd ibias 10meg

* BIAS CHAIN
xbias ibias ib1 ib2 irep_bias vdd 0 lpf_bias
virep irep irep_bias 0
xdut irep vc2 vcm vddio 0 lpf_vc2

* OTA BIAS DIODES
* Copies of the OTAs' MB diodes, so IB1 and IB2 sit where they do in the core.
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* GATE LOAD
* Every lpf_rmos terminal sits at VCM, so the only current on vc2_load is gate and junction leakage.
* The composites' junction leakage from VCM (about 1.4 nA at ff_hot) goes through vcm_load, so that
* the replica current is read without it.
vload vc2 vc2_load 0
vcmload vcm vcm_load 0
xload1 vcm_load vcm_load vcm_load vcm_load vcm_load vcm_load vc2_load vddio 0 0 lpf_rmos
xload2 vcm_load vcm_load vcm_load vcm_load vcm_load vcm_load vc2_load vddio 0 0 lpf_rmos
xload3 vcm_load vcm_load vcm_load vcm_load vcm_load vcm_load vc2_load 0 vddio 0 lpf_rmos
xload4 vcm_load vcm_load vcm_load vcm_load vcm_load vcm_load vc2_load 0 vddio 0 lpf_rmos

* THRESHOLD PROBE
* An M2 unit at M2's bias, for vth. The kit divides its VT mismatch by sqrt(mult)
* and uses mult nowhere else, so mult=10000 makes it the mean of the composites'
* M2 units without a draw of its own in mismatch runs.
ethreshold probe_drain 0 vcm 0 1
xm2probe probe_drain vc2 vcm 0 sky130_fd_pr__nfet_01v8_lvt l=5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=10000

* MIRROR PROBE
* One unit of the replica mirror at the replica's bias, for vdsat.
emirror mirror_drain 0 xdut.replica 0 1
xmirrorprobe mirror_drain irep vddio vddio sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

.control
set num_threads=1
op
let vc2_v = v(vc2)
let irep_na = i(virep) * 1e9
let replica_na = (i(vcm) + i(vcmload)) * 1e9
let m2_vov_mv = (v(vc2) - v(vcm) - @m.xm2probe.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1000
let mirror_vsd_v = v(vddio) - v(xdut.replica)
let mirror_margin_v = mirror_vsd_v - abs(@m.xmirrorprobe.msky130_fd_pr__pfet_01v8[vdsat])
let leak_pct = abs(i(vload)) / (i(vcm) + i(vcmload)) * 100
let ib1_ua = @m.xib1.msky130_fd_pr__pfet_01v8_lvt[id] * -1e6
let ib2_ua = @m.xib2.msky130_fd_pr__pfet_01v8_lvt[id] * -1e6

* BUFFER
* Its current is what VDDIO gives beyond IREP and the replica branch.
let buffer_offset_mv = (v(vc2) - v(xdut.replica)) * 1000
let buffer_ua = (-i(vddio) - i(virep) - i(vcm) - i(vcmload)) * 1e6
let pair_vds_v = v(xdut.mirror) - v(xdut.tail)

* SUPPLY
* VDD also feeds the bench's IBIAS source and the two OTA diodes, which all return through lpf_bias.
let vdd_ua = -i(vdd) * 1e6
let vddio_ua = -i(vddio) * 1e6
print vc2_v irep_na replica_na m2_vov_mv mirror_vsd_v mirror_margin_v leak_pct ib1_ua ib2_ua buffer_offset_mv buffer_ua pair_vds_v vdd_ua vddio_ua
.endc
.end
