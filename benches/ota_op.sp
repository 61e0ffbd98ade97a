* OTA operating point: tail headroom, input pair and supply current of each OTA
.include ../spice/lpf_integrator.spice

* SUPPLIES AND REFERENCES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
ibias vddb ibias 10u
ribias vddb ibias 10meg
vin in_source 0 0.45

* BIAS AND INTEGRATORS
* Poly resistors of the 100 kHz range value stand in for the composites, with
* unity gain at DC.
xbias ibias ib1 ib2 irep vddb 0 lpf_bias
rrep vddb irep 10meg
xint1 s1a s1b o1a o1b vcm ib1 vdd1 0 lpf_int1
xint2 s2a s2b o2a o2b vcm ib2 vdd2 0 lpf_int2
xr1a in_source s1a 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xr1b in_source s1b 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xq1a o1a s1a 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xq1b o1b s1b 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xr2a in_source s2a 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xr2b in_source s2b 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xq2a o2a s2a 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xq2b o2b s2b 0 sky130_fd_pr__res_high_po w=0.35 l=225 mult=1 m=1
xloadp o2a 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mf=1 m=1
xloadn o2b 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mf=1 m=1

.control
set num_threads=1
op

* HEADROOM AND INPUT PAIR
foreach ota 1 2
  echo "OTA$ota"
  let tail_vds = v(vdd{$ota}) - v(xint{$ota}.xota.tail)
  let pair_vsg = v(xint{$ota}.xota.tail) - v(s{$ota}b)
  let pair_gm_id = @m.xint{$ota}.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xint{$ota}.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  let out_cm = (v(o{$ota}a) + v(o{$ota}b)) / 2
  print tail_vds pair_vsg pair_gm_id out_cm
end

* SUPPLY CURRENTS
* An operating point that fails falls back to a transient one without a word,
* so the currents are averaged over the end of a transient.
tran 50n 20u
meas tran idd1 avg i(vdd1) from=15u to=20u
meas tran idd2 avg i(vdd2) from=15u to=20u
meas tran iddb avg i(vddb) from=15u to=20u
let ota1_ua = -idd1 * 1e6
let ota2_ua = -idd2 * 1e6
let bias_ua = -iddb * 1e6
print ota1_ua ota2_ua bias_ua
.endc
.end
