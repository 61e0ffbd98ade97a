* M2 overdrive set by lpf_bias and lpf_vc2, for mismatch runs

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
ibias vdd ibias 10u
ribias vdd ibias 10meg

* BIAS CHAIN
* The composites draw no DC current from VC2, so they are left out.
xbias ibias ib1 ib2 irep_bias vdd 0 lpf_bias
virep irep irep_bias 0
xdut irep vc2 vcm vddio 0 lpf_vc2

* OTA BIAS DIODES
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* THRESHOLD PROBE
* An M2 unit at M2's bias stands for the mean of the composites' M2 units. The kit
* divides its VT mismatch by sqrt(mult) and uses mult nowhere else, so mult=10000
* leaves the probe 0.035 mV of sigma and every sample reads the chain's own error.
ethreshold probe_drain 0 vcm 0 1
xm2probe probe_drain vc2 vcm 0 sky130_fd_pr__nfet_01v8_lvt l=5 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=10000

* The M2 overdrive is VC2 - VCM - vth of the probe. It splits into the replica
* node's own share (replica_vov_mv) and the buffer offset (VC2 - replica node).
.control
set num_threads=1
op
let vth = @m.xm2probe.msky130_fd_pr__nfet_01v8_lvt[vth]
let m2_vov_mv = (v(vc2) - v(vcm) - vth) * 1000
let replica_vov_mv = (v(xdut.replica) - v(vcm) - vth) * 1000
let buffer_offset_mv = (v(vc2) - v(xdut.replica)) * 1000
let irep_na = i(virep) * 1e9
let replica_na = i(vcm) * 1e9
let ib1_ua = @m.xib1.msky130_fd_pr__pfet_01v8_lvt[id] * -1e6
let ib2_ua = @m.xib2.msky130_fd_pr__pfet_01v8_lvt[id] * -1e6
print m2_vov_mv replica_vov_mv buffer_offset_mv irep_na replica_na ib1_ua ib2_ua
.endc
.end
