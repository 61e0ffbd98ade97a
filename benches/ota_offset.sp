* Input offset of each OTA in a unity-gain fixture
.include ../spice/lpf_integrator.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
ibias vdd ibias 10u
ribias vdd ibias 10meg
xbias ibias ib1 ib2 irep vdd 0 lpf_bias
rrep vdd irep 10meg

* UNITY-GAIN FIXTURES
* Each output drives the opposite input, so the differential output is the
* input offset within 1 / A0. Poly loads of about 30 kOhm to VCM stand in for
* the 400 kHz composites.
xota1 o1n o1p o1p o1n vcm ib1 vdd 0 lpf_ota1
xr1p o1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=30 mult=1 m=1
xr1n o1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=30 mult=1 m=1
xota2 o2n o2p o2p o2n vcm ib2 vdd 0 lpf_ota2
xr2p o2p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=15 mult=1 m=1
xr2n o2n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=15 mult=1 m=1

.control
set num_threads=1
op
let vos1_mv = (v(o1p) - v(o1n)) * 1000
let vos2_mv = (v(o2p) - v(o2n)) * 1000
print vos1_mv vos2_mv
.endc
.end
