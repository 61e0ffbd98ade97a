* Current from both supplies with CLK at 20 MHz, while lpf_ctrl counts and once READY is high, both ranges
.include ../spice/lpf.spice

* SUPPLIES AND REFERENCES
* lpf_ctrl takes VDDIO through its own meter, so that its share can be read.
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vctrl vddio vddio_ctrl 0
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

* LPF
* The two halves of lpf, wired as spice/lpf.spice wires them. A block added
* to lpf must be added here too.
vrange range_source 0 {rangelevel * vddio}
.param rangelevel=0
rrange range_source range 1k
xctrl clk rst_n range sel_lo sel_hi ready vddio_ctrl 0 lpf_ctrl
xcore inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 lpf_core
xready ready 0 0 vddio vddio ready_load sky130_fd_sc_hd__inv_1
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* CONTROL
* RST_N is high throughout and CLK runs at 20 MHz from 20 ns (edge k starts
* rising at 20 ns + (k - 1) x 50 ns).
vrst rst_source 0 {vddio}
rrst rst_source rst_n 1k
vclk clk_source 0 pulse(0 {vddio} 20n 2n 2n 23n 50n)
rclk clk_source clk 100

* LPF_CTRL PRESET
* The wait after reset takes 2000 clocks, which the filter can't simulate in
* a bench's time, so every flop of lpf_ctrl starts as it stands five clocks
* before the end of that wait: reset released, the range synchronised and
* selected, READY low and the count at 4. Edges 1 and 2 take the count from
* 4 to 2 (two bits toggle per clock, as over the whole wait), edge 5 raises
* READY, and the clock gate holds the count from edge 6 on. Each .ic sets
* the slave latch of one kit flop: dfrtp holds Q on a_1108_47# and its
* inverse on a_1283_21#, dfstp holds Q on a_1032_413# and its inverse on
* a_1182_261#. The instance names are those of the routed netlist, so they
* must follow it, and a preset that misses moves READY off edge 5, which
* the control section below refuses.
.param rangehigh={rangelevel * vddio} rangelow={(1 - rangelevel) * vddio}
.ic v(xctrl.xreset_meta__DFF_PN0_.a_1108_47#)={vddio} v(xctrl.xreset_meta__DFF_PN0_.a_1283_21#)=0
.ic v(xctrl.xreset_sync__DFF_PN0_.a_1108_47#)={vddio} v(xctrl.xreset_sync__DFF_PN0_.a_1283_21#)=0
.ic v(xctrl.xrange_meta__DFF_PN0_.a_1108_47#)={rangehigh} v(xctrl.xrange_meta__DFF_PN0_.a_1283_21#)={rangelow}
.ic v(xctrl.xrange_sync__DFF_PN0_.a_1108_47#)={rangehigh} v(xctrl.xrange_sync__DFF_PN0_.a_1283_21#)={rangelow}
.ic v(xctrl.xrange_last__DFF_PN0_.a_1108_47#)={rangehigh} v(xctrl.xrange_last__DFF_PN0_.a_1283_21#)={rangelow}
.ic v(xctrl.xsel_hi__DFFE_PN0P_.a_1108_47#)={rangehigh} v(xctrl.xsel_hi__DFFE_PN0P_.a_1283_21#)={rangelow}
.ic v(xctrl.xready__DFFE_PN0P_.a_1108_47#)=0 v(xctrl.xready__DFFE_PN0P_.a_1283_21#)={vddio}
.ic v(xctrl.xcount_0___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_0___DFFE_PN1P_.a_1182_261#)={vddio}
.ic v(xctrl.xcount_1___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_1___DFFE_PN1P_.a_1182_261#)={vddio}
.ic v(xctrl.xcount_2___DFFE_PN1P_.a_1032_413#)={vddio} v(xctrl.xcount_2___DFFE_PN1P_.a_1182_261#)=0
.ic v(xctrl.xcount_3___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_3___DFFE_PN1P_.a_1182_261#)={vddio}
.ic v(xctrl.xcount_4___DFFE_PN0P_.a_1108_47#)=0 v(xctrl.xcount_4___DFFE_PN0P_.a_1283_21#)={vddio}
.ic v(xctrl.xcount_5___DFFE_PN0P_.a_1108_47#)=0 v(xctrl.xcount_5___DFFE_PN0P_.a_1283_21#)={vddio}
.ic v(xctrl.xcount_6___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_6___DFFE_PN1P_.a_1182_261#)={vddio}
.ic v(xctrl.xcount_7___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_7___DFFE_PN1P_.a_1182_261#)={vddio}
.ic v(xctrl.xcount_8___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_8___DFFE_PN1P_.a_1182_261#)={vddio}
.ic v(xctrl.xcount_9___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_9___DFFE_PN1P_.a_1182_261#)={vddio}
.ic v(xctrl.xcount_10___DFFE_PN1P_.a_1032_413#)=0 v(xctrl.xcount_10___DFFE_PN1P_.a_1182_261#)={vddio}

* Newton converges directly from VCM on the loop's nodes, not from zero
.nodeset v(xcore.s1a)=0.45 v(xcore.s1b)=0.45 v(xcore.o1a)=0.45 v(xcore.o1b)=0.45
.nodeset v(xcore.s2a)=0.45 v(xcore.s2b)=0.45 v(outp)=0.45 v(outn)=0.45

* WINDOWS
* Whole periods from 10 ns before an edge: edges 1 and 2 while the count
* runs, and edges 6 and 7 with READY high and CLK running, where every
* period draws the same. The operating point can fall back to a transient
* one without a word, so every current comes from the transient.
* The kit's flops hold their state on nodes with almost no capacitance, and
* with some time steps a flop flips on a clock edge. The 1 ns step kept every
* flop right at tt, and the checks on READY below catch any flip. KLU is left
* out: with lpf_ctrl on the switches' gates it took about ten times the
* Newton iterations of the default solver.
.control
set num_threads=1

* 100 KHZ RANGE
tran 1n 370n
let ready_at = 0
meas tran ready_at when v(ready)=0.9 rise=1
meas tran ready_count max v(ready) from=10n to=110n
meas tran ready_held min v(ready) from=260n to=360n
meas tran idd avg i(vdd) from=10n to=110n
meas tran iddio avg i(vddio) from=10n to=110n
meas tran ictrl avg i(vctrl) from=10n to=110n
let itot_count_100k_ua = -(idd + iddio) * 1e6
let ictrl_count_100k_ua = ictrl * 1e6
meas tran idd avg i(vdd) from=260n to=360n
meas tran iddio avg i(vddio) from=260n to=360n
meas tran ictrl avg i(vctrl) from=260n to=360n
let itot_ready_100k_ua = -(idd + iddio) * 1e6
let ictrl_ready_100k_ua = ictrl * 1e6
print ready_at itot_count_100k_ua itot_ready_100k_ua ictrl_count_100k_ua ictrl_ready_100k_ua
let valid = (ready_at gt 220n) and (ready_at lt 245n) and (ready_count lt 0.9) and (ready_held gt 1.5)
let worst = itot_count_100k_ua
if itot_ready_100k_ua gt worst
  let worst = itot_ready_100k_ua
end
set valid = "$&valid"
set worst = "$&worst"

* 400 KHZ RANGE
alterparam rangelevel=1
reset
tran 1n 370n
let ready_at = 0
meas tran ready_at when v(ready)=0.9 rise=1
meas tran ready_count max v(ready) from=10n to=110n
meas tran ready_held min v(ready) from=260n to=360n
meas tran idd avg i(vdd) from=10n to=110n
meas tran iddio avg i(vddio) from=10n to=110n
meas tran ictrl avg i(vctrl) from=10n to=110n
let itot_count_400k_ua = -(idd + iddio) * 1e6
let ictrl_count_400k_ua = ictrl * 1e6
meas tran idd avg i(vdd) from=260n to=360n
meas tran iddio avg i(vddio) from=260n to=360n
meas tran ictrl avg i(vctrl) from=260n to=360n
let itot_ready_400k_ua = -(idd + iddio) * 1e6
let ictrl_ready_400k_ua = ictrl * 1e6
print ready_at itot_count_400k_ua itot_ready_400k_ua ictrl_count_400k_ua ictrl_ready_400k_ua
let valid = $valid and (ready_at gt 220n) and (ready_at lt 245n) and (ready_count lt 0.9) and (ready_held gt 1.5)

* WORST WINDOW AND RANGE
* READY off edge 5, high during the count or low after it means that a
* flop did not hold its preset or flipped, so itot_ua is left unprinted and
* the row can't pass on such a run.
if valid
  let itot_ua = $worst
  if itot_count_400k_ua gt itot_ua
    let itot_ua = itot_count_400k_ua
  end
  if itot_ready_400k_ua gt itot_ua
    let itot_ua = itot_ready_400k_ua
  end
  print itot_ua
else
  echo "READY did not rise on edge 5 and hold in both ranges: a flop of lpf_ctrl missed its preset or flipped"
end
.endc
.end
