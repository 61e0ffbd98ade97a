* DM and CM loop gain of both OTAs inside lpf_core by Tian's method

* PROBED INTEGRATORS
* These are defined ahead of lpf_core.spice, so ngspice keeps them and ignores the
* product definitions of the same names with a warning. Each one breaks the loop
* between its OTA and the feedback network that lpf_integrator.spice defines, and
* feeds the OTA's CMFB reference through a source of its own.
.subckt lpf_int1 SA SB OA OB VCM IB VDD VSS
xota SB SA ta tb vref IB VDD VSS lpf_ota1
vref vref VCM dc 0 ac 0
vpa ta OA dc 0 ac 0
vpb tb OB dc 0 ac 0
ipa 0 OA dc 0 ac 0
ipb 0 OB dc 0 ac 0
xnet SA SB OA OB VSS lpf_int1_net
.ends lpf_int1

.subckt lpf_int2 SA SB OA OB VCM IB VDD VSS
xota SB SA ta tb vref IB VDD VSS lpf_ota2
vref vref VCM dc 0 ac 0
vpa ta OA dc 0 ac 0
vpb tb OB dc 0 ac 0
ipa 0 OA dc 0 ac 0
ipb 0 OB dc 0 ac 0
xnet SA SB OA OB VSS lpf_int2_net
.ends lpf_int2

.include ../spice/lpf_core.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
vcm vcm_source 0 dc 0.45
rcm vcm_source vcm 500
vvc1 vc1_source 0 0.9
rvc1 vc1_source vc1 10k
ibias vdd ibias 10u
ribias vdd ibias 10meg

* INPUTS AT COMMON MODE
vinp inp_source 0 dc 0.45 ac 0
vinn inn_source 0 dc 0.45 ac 0
rinp inp_source inp 200
rinn inn_source inn 200

* RANGE SELECT
vsello sello_source 0 {vddio}
vselhi selhi_source 0 0
rsello sello_source sel_lo 1k
rselhi selhi_source sel_hi 1k

* OPERATING POINT START
* Every AC run solves the operating point again. From these levels Newton
* converges in about 20 iterations at every corner, against about 400 in gmin
* stepping. The CMFB outputs (pcm) matter most.
.nodeset v(xdut.o1a)=0.45 v(xdut.o1b)=0.45 v(outp)=0.45 v(outn)=0.45 v(vcm)=0.45
.nodeset v(xdut.s1a)=0.45 v(xdut.s1b)=0.45 v(xdut.s2a)=0.45 v(xdut.s2b)=0.45
.nodeset v(xdut.xint1.xota.x1)=0.53 v(xdut.xint1.xota.x2)=0.53 v(xdut.xint1.xota.cm1)=0.53
.nodeset v(xdut.xint1.xota.vcs)=0.45 v(xdut.xint1.xota.n3)=0.5 v(xdut.xint1.xota.pcm)=0.3
.nodeset v(xdut.xint2.xota.x1)=0.53 v(xdut.xint2.xota.x2)=0.53 v(xdut.xint2.xota.cm1)=0.53
.nodeset v(xdut.xint2.xota.vcs)=0.45 v(xdut.xint2.xota.n3)=0.5 v(xdut.xint2.xota.pcm)=0.3

* CORE AND ADC LOAD
xdut inp inn outp outn vcm vc1 ibias sel_lo sel_hi vdd vddio 0 lpf_core
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mf=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mf=1 m=1

.control
set num_threads=1
let vio = @vsello[dc]

foreach range 100k 400k
  strcmp low $range 100k
  if $low ne 0
    alter vsello dc = 0
    alter vselhi dc = $&vio
  end

  foreach vc1 0.9 1.3 1.7
    alter vvc1 dc = $vc1

    * OUTPUT COMMON MODE
    op
    let cm1_mv = 1000 * ((v(xdut.o1a) + v(xdut.o1b)) / 2 - v(vcm))
    let cm2_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
    print cm1_mv cm2_mv

    * GAIN UNDER LOAD AND CMFB DC LOOP GAIN
    * A slow differential input leaves every OTA in its own load, so output over
    * input at 1 Hz is its DC gain there. The CMFB sense node follows the OTA's own
    * reference as T / (1 + T), and that reference reaches nothing else. By
    * symmetry the two drives do not mix, so OTA1's reference shares the run.
    alter vinp acmag = 0.5
    alter vinn acmag = 0.5
    alter vinn acphase = 180
    alter v.xdut.xint1.vref acmag = 1
    ac lin 1 1 1
    alter vinp acmag = 0
    alter vinn acmag = 0
    alter v.xdut.xint1.vref acmag = 0
    let a01_db = db((v(xdut.o1a) - v(xdut.o1b)) / (v(xdut.s1b) - v(xdut.s1a)))
    let a02_db = db((v(outp) - v(outn)) / (v(xdut.s2b) - v(xdut.s2a)))
    let follow = v(xdut.xint1.xota.vcs) / v(xdut.xint1.vref)
    let tcm1_db = db(follow / (1 - follow))
    print a01_db a02_db tcm1_db
    alter v.xdut.xint2.vref acmag = 1
    ac lin 1 1 1
    alter v.xdut.xint2.vref acmag = 0
    let follow = v(xdut.xint2.xota.vcs) / v(xdut.xint2.vref)
    let tcm2_db = db(follow / (1 - follow))
    print tcm2_db

    foreach ota 1 2
      set pa = v.xdut.xint{$ota}.vpa
      set pb = v.xdut.xint{$ota}.vpb
      set qa = i.xdut.xint{$ota}.ipa
      set qb = i.xdut.xint{$ota}.ipb
      set ref = v.xdut.xint{$ota}.vref
      if $ota = 1
        set oa = xdut.o1a
        set ob = xdut.o1b
      else
        set oa = outp
        set ob = outn
      end
      echo "range $range, vc1 $vc1 V, OTA$ota"

      * DM VOLTAGE INJECTION
      alter $pa acmag = 0.5
      alter $pb acmag = 0.5
      alter $pb acphase = 180
      ac dec 20 1meg 1g
      let va = v(xdut.xint{$ota}.ta) - v(xdut.xint{$ota}.tb)
      let vb = v($oa) - v($ob)
      let tv = -va / vb
      * GBW UNDER LOAD
      * The series source leaves the network on the OTA's output, so output over
      * input pins is its open-loop gain under load. At 1 MHz that gain falls at
      * 20 dB a decade (dominant pole well below 1 MHz, second pole above the
      * GBW), so its magnitude in MHz is the GBW. Its unity crossing is not used: the
      * feedforward through the Miller capacitor flattens the gain near unity.
      let aol_db = db(va / (v(xdut.s{$ota}b) - v(xdut.s{$ota}a)))
      meas ac aol_1meg_db find aol_db at = 1e6
      let gbw{$ota}_mhz = 10 ^ (aol_1meg_db / 20)
      print gbw{$ota}_mhz
      set vplot = $curplot
      alter $pa acmag = 0
      alter $pb acmag = 0

      * DM CURRENT INJECTION
      alter $qa acmag = 0.5
      alter $qb acmag = 0.5
      alter $qb acphase = 180
      ac dec 20 1meg 1g
      let ia = i($pa) - i($pb)
      let ti = -ia / (ia + 1)
      alter $qa acmag = 0
      alter $qb acmag = 0

      * DM LOOP GAIN
      let tvv = {$vplot}.tv
      let loop = (tvv * ti - 1) / (tvv + ti + 2)
      let loop_db = db(loop)
      let loop_deg = 180 / pi * cph(loop)
      let crossing = 0
      meas ac crossing when loop_db = 0 fall = last
      if crossing > 0
        meas ac phase_at find loop_deg at = crossing
        * cph unwraps from the first point, which can leave the crossing a turn high
        if phase_at > 0
          let phase_at = phase_at - 360
        end
        let pm_dm_deg = 180 + phase_at
        let loop{$ota}_mhz = crossing / 1e6
      else
        echo "DM loop gain never falls through unity"
        let pm_dm_deg = -999
        let loop{$ota}_mhz = 0
      end
      print pm_dm_deg
      print loop{$ota}_mhz

      * CM LOOP GAIN
      * The CMFB loop closes inside the OTA, so a break at its pins does not cut
      * it. T is taken from the sense node's response to the OTA's own reference.
      alter $ref acmag = 1
      ac dec 20 1k 1g
      alter $ref acmag = 0
      let follow = v(xdut.xint{$ota}.xota.vcs) / v(xdut.xint{$ota}.vref)
      let loop = follow / (1 - follow)
      let loop_db = db(loop)
      let loop_deg = 180 / pi * cph(loop)
      let crossing = 0
      meas ac crossing when loop_db = 0 fall = last
      if crossing > 0
        meas ac phase_at find loop_deg at = crossing
        * cph unwraps from the first point, which can leave the crossing a turn high
        if phase_at > 0
          let phase_at = phase_at - 360
        end
        let pm_cm_deg = 180 + phase_at
      else
        echo "CM loop gain never falls through unity"
        let pm_cm_deg = -999
      end
      print pm_cm_deg
    end
  end
end
.endc
.end
