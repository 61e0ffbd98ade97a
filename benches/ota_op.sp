* OTA operating point in lpf_core: headroom of every tail and mirror output, and supply current of each block

* METERED INTEGRATORS
* These are defined ahead of lpf_core.spice, so ngspice keeps them and ignores the
* product definitions of the same names with a warning. Each one meters the supply
* of its OTA.
.subckt lpf_int1 SA SB OA OB VCM IB VDD VSS
vmeter VDD vota 0
xota SB SA OA OB VCM IB vota VSS lpf_ota1
xnet SA SB OA OB VSS lpf_int1_net
.ends lpf_int1

.subckt lpf_int2 SA SB OA OB VCM IB VDD VSS
vmeter VDD vota 0
xota SB SA OA OB VCM IB vota VSS lpf_ota2
xnet SA SB OA OB VSS lpf_int2_net
.ends lpf_int2

.include ../spice/lpf_core.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
vvc1 vc1_source 0 1.3
rvc1 vc1_source vc1 10k
ibias vddb ibias 10u
ribias vddb ibias 10meg

* INPUTS AT COMMON MODE
vinp inp_source 0 0.45
vinn inn_source 0 0.45
rinp inp_source inp 200
rinn inn_source inn 200

* RANGE SELECT
vsello sello_source 0 {vddio}
vselhi selhi_source 0 0
rsello sello_source sel_lo 1k
rselhi selhi_source sel_hi 1k

* CORE AND ADC LOAD
.nodeset v(xdut.o1a)=0.45 v(xdut.o1b)=0.45 v(outp)=0.45 v(outn)=0.45 v(vcm)=0.45
.nodeset v(xdut.s1a)=0.45 v(xdut.s1b)=0.45 v(xdut.s2a)=0.45 v(xdut.s2b)=0.45
.nodeset v(xdut.xint1.xota.x1)=0.53 v(xdut.xint1.xota.x2)=0.53 v(xdut.xint1.xota.cm1)=0.53
.nodeset v(xdut.xint1.xota.vcs)=0.45 v(xdut.xint1.xota.n3)=0.5 v(xdut.xint1.xota.pcm)=0.3
.nodeset v(xdut.xint2.xota.x1)=0.53 v(xdut.xint2.xota.x2)=0.53 v(xdut.xint2.xota.cm1)=0.53
.nodeset v(xdut.xint2.xota.vcs)=0.45 v(xdut.xint2.xota.n3)=0.5 v(xdut.xint2.xota.pcm)=0.3
xdut inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 lpf_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mf=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mf=1 m=1

* MIRROR PROBES
* ngspice can't address the parameters of an arrayed instance such as MN_TAIL[0],
* so one unit of each lpf_vc2 array sits here at the same terminal voltages, with
* its drain on a copy of the real drain, and gives its vdsat.
etailprobe tail_probe 0 xdut.xvc2.tail 0 1
xtailprobe tail_probe xdut.xvc2.bias 0 0 sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
emirrorprobe mirror_probe 0 xdut.xvc2.replica 0 1
xmirrorprobe mirror_probe xdut.irep vddio vddio sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

.control
set num_threads=1
let vio = @vsello[dc]

foreach range 100k 400k
  strcmp low $range 100k
  if $low ne 0
    alter vsello dc = 0
    alter vselhi dc = $&vio
  end
  op
  echo "range $range"

  * OTA TAILS AND INPUT PAIRS
  foreach ota 1 2
    set dev = xdut.xint{$ota}.xota
    let mt_vds = v(vdd) - v({$dev}.tail)
    let mt_vdsat = abs(@m.{$dev}.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mct_vds = v(vdd) - v({$dev}.ctail)
    let mct_vdsat = abs(@m.{$dev}.xmct.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let ota{$ota}_mt_mv = 1000 * (mt_vds - mt_vdsat)
    let ota{$ota}_mct_mv = 1000 * (mct_vds - mct_vdsat)
    let ota{$ota}_tail_ua = 1e6 * @m.{$dev}.xmt.msky130_fd_pr__pfet_01v8_lvt[id]
    let ota{$ota}_ctail_ua = 1e6 * @m.{$dev}.xmct.msky130_fd_pr__pfet_01v8_lvt[id]
    let ota{$ota}_driver_ua = 1e6 * @m.{$dev}.xmd1.msky130_fd_pr__nfet_01v8_lvt[id]
    let ota{$ota}_pair_vsg = v({$dev}.tail) - v(xdut.s{$ota}b)
    let ota{$ota}_pair_gm_id = @m.{$dev}.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.{$dev}.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
    print ota{$ota}_mt_mv ota{$ota}_mct_mv ota{$ota}_tail_ua ota{$ota}_ctail_ua ota{$ota}_driver_ua ota{$ota}_pair_vsg ota{$ota}_pair_gm_id
  end
  let ota1_cm_mv = 1000 * ((v(xdut.o1a) + v(xdut.o1b)) / 2 - v(vcm))
  let ota2_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  print ota1_cm_mv ota2_cm_mv

  * BIAS MIRRORS
  * The IREP stack is saturated when its top unit is.
  let bias_ib1_mv = 1000 * (v(xdut.ib1) - @m.xdut.xbias.xma0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let bias_ib2_mv = 1000 * (v(xdut.ib2) - @m.xdut.xbias.xmb0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let bias_irep_mv = 1000 * (v(xdut.irep) - v(xdut.xbias.stack18) - @m.xdut.xbias.xms18.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  print bias_ib1_mv bias_ib2_mv bias_irep_mv

  * REPLICA AND VC2 BUFFER MIRRORS
  let vc2_replica_mv = 1000 * (v(vddio) - v(xdut.xvc2.replica) - abs(@m.xmirrorprobe.msky130_fd_pr__pfet_01v8[vdsat]))
  let vc2_bias_mv = 1000 * (v(vddio) - v(xdut.xvc2.bias) - abs(@m.xdut.xvc2.xmp_bias.msky130_fd_pr__pfet_01v8[vdsat]))
  let vc2_tail_mv = 1000 * (v(xdut.xvc2.tail) - @m.xtailprobe.msky130_fd_pr__nfet_01v8[vdsat])
  let vc2_load_mv = 1000 * (v(vddio) - v(xdut.vc2) - abs(@m.xdut.xvc2.xmp_load_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  print vc2_replica_mv vc2_bias_mv vc2_tail_mv vc2_load_mv

  * WORST HEADROOM
  let headroom_mv = ota1_mt_mv
  foreach name ota1_mct_mv ota2_mt_mv ota2_mct_mv bias_ib1_mv bias_ib2_mv bias_irep_mv vc2_replica_mv vc2_bias_mv vc2_tail_mv vc2_load_mv
    if $name < headroom_mv
      let headroom_mv = $name
    end
  end
  print headroom_mv
end

* SUPPLY CURRENTS
* An operating point that fails falls back to a transient one without a word,
* so the currents are averaged over the end of a transient (400 kHz range).
tran 50n 20u
meas tran idd1 avg i(v.xdut.xint1.vmeter) from=15u to=20u
meas tran idd2 avg i(v.xdut.xint2.vmeter) from=15u to=20u
meas tran iddb avg i(vddb) from=15u to=20u
meas tran iddio avg i(vddio) from=15u to=20u
let ota1_ua = idd1 * 1e6
let ota2_ua = idd2 * 1e6
let bias_ua = -iddb * 1e6
let vddio_ua = -iddio * 1e6
print ota1_ua ota2_ua bias_ua vddio_ua
.endc
.end
