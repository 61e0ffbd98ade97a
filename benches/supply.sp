* Idle current from both supplies, reference included, both ranges
.include ../spice/lpf.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
vvc1 vc1_source 0 1.3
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
xdut inp inn outp outn vcm vc1 ibias range clk rst_n ready vdd vddio 0 lpf
xready ready 0 0 vddio vddio ready_load sky130_fd_sc_hd__inv_1

* CONTROL
* RST_N released at 0.5 us, then eight CLK edges at 1 MHz, so lpf_ctrl latches
* the range and its idle current is what the average sees.
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vddio})
rrst rst_source rst_n 1k
vclk clk_source 0 pulse(0 {vddio} 1.5u 2n 2n 498n 1u 8)
rclk clk_source clk 100

* Newton converges directly from VCM on the loop's nodes, not from zero
.nodeset v(xdut.xcore.s1a)=0.45 v(xdut.xcore.s1b)=0.45 v(xdut.xcore.o1a)=0.45 v(xdut.xcore.o1b)=0.45
.nodeset v(xdut.xcore.s2a)=0.45 v(xdut.xcore.s2b)=0.45 v(outp)=0.45 v(outn)=0.45
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* The operating point can fall back to a transient one without a word, so the
* current is averaged over the end of a transient instead.
.control
set num_threads=1
tran 100n 60u
meas tran idd_100k avg i(vdd) from=40u to=60u
meas tran iddio_100k avg i(vddio) from=40u to=60u
let itot_ua = -(idd_100k + iddio_100k) * 1e6
print itot_ua
alterparam rangelevel=1
reset
tran 100n 60u
meas tran idd_400k avg i(vdd) from=40u to=60u
meas tran iddio_400k avg i(vddio) from=40u to=60u
let itot_ua = -(idd_400k + iddio_400k) * 1e6
print itot_ua
.endc
.end
