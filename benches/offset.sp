* Differential output offset at VC1 = 1.05 V, both ranges
.include ../spice/lpf_core.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
vvc1 vc1_source 0 1.05
rvc1 vc1_source vc1 10k
ibias vdd ibias 10u
ribias vdd ibias 10meg

* INPUTS AT COMMON MODE
vinp inp_source 0 0.45
vinn inn_source 0 0.45
rinp inp_source inp 200
rinn inn_source inn 200

* RANGE AND LOAD
vrange range_source 0 {rangelevel * vddio}
.param rangelevel=0
rrange range_source range 1k
* An operating point can't hold lpf_ctrl in the 400 kHz state, so kit inverters decode RANGE here.
xsello range 0 0 vddio vddio sel_lo sky130_fd_sc_hd__inv_1
xselbar range 0 0 vddio vddio range_n sky130_fd_sc_hd__inv_1
xselhi range_n 0 0 vddio vddio sel_hi sky130_fd_sc_hd__inv_1
xdut inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 lpf_core

* Newton converges directly from VCM on the loop's nodes, not from zero
.nodeset v(xdut.s1a)=0.45 v(xdut.s1b)=0.45 v(xdut.o1a)=0.45 v(xdut.o1b)=0.45
.nodeset v(xdut.s2a)=0.45 v(xdut.s2b)=0.45 v(outp)=0.45 v(outn)=0.45
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
set num_threads=1
op
let vos_100k_mv = (v(outp) - v(outn)) * 1000
print vos_100k_mv
alterparam rangelevel=1
reset
op
let vos_400k_mv = (v(outp) - v(outn)) * 1000
print vos_400k_mv
.endc
.end
