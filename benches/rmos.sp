* lpf_rmos with lpf_vc2: effective resistance and THD of the summing-node current, both ranges
.param vc1=1.10 range=0 amplitude=0.2
.param tone={range > 0.5 ? 40e3 : 10e3}

* SUPPLY AND REFERENCES
vddio vddio 0 {vddio}
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
* Stands for lpf_bias, which sinks 125 nA out of IREP.
irep irep 0 125n
vvc1 vc1_source 0 {vc1}
rvc1 vc1_source vc1 10k
vsel_lo sel_lo_source 0 {(1 - range) * vddio}
rsel_lo sel_lo_source sel_lo 1k
vsel_hi sel_hi_source 0 {range * vddio}
rsel_hi sel_hi_source sel_hi 1k

* DRIVE
* 0.8 Vpp differential around 0.45 V, and 1 V differential for the AC resistance.
vdrive_p dp_source 0 dc 0.45 ac 0.5 sin(0.45 {amplitude} {tone})
vdrive_n dn_source 0 dc 0.45 ac 0.5 180 sin(0.45 {-amplitude} {tone})
rdrive_p dp_source dp 200
rdrive_n dn_source dn 200

* DEVICE UNDER TEST
xvc2 irep vc2 vcm vddio 0 lpf_vc2
xdut dp dn sp sn vcm vc1 vc2 sel_lo sel_hi 0 lpf_rmos

* SUMMING NODES
vsum sum 0 0.45
vsense_p sp sum 0
vsense_n sn sum 0

* MIM REFERENCE
* R_eff must track 1 / C, so the target is scaled by this square against its 2.000 pF at tt.
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
vcref cref 0 dc 0 ac 1

.control
set num_threads=1
foreach range 0 1
  alterparam range = $range
  reset
  if $range = 0
    set reffname = reff_100k_kohm
    set targetname = target_100k_kohm
    set vc1name = vc1_tuned_100k_v
    set thdname = thd_100k_db
    set largename = reff_large_100k_kohm
    let nominal = 225e3
    let tone = 10e3
  else
    set reffname = reff_400k_kohm
    set targetname = target_400k_kohm
    set vc1name = vc1_tuned_400k_v
    set thdname = thd_400k_db
    set largename = reff_large_400k_kohm
    let nominal = 56.25e3
    let tone = 40e3
  end

  * R_eff at the VC1 of the .param line and the corner's target
  ac lin 1 1e3 1e3
  let reff = mag(v(dp) - v(dn)) / mag(i(vsense_p) - i(vsense_n)) / 1e3
  let cref = imag(-i(vcref)) / (2 * pi * 1e3)
  let target = nominal * 2.000e-12 / cref
  let target_k = target / 1e3
  set target = "$&target"
  echo "$reffname = $&reff"
  echo "$targetname = $&target_k"
  destroy

  * VC1 search for the target, R_eff falls as VC1 rises
  let low = 0.9
  let high = 1.7
  repeat 16
    let middle = (low + high) / 2
    alter vvc1 dc = $&middle
    ac lin 1 1e3 1e3
    let value = mag(v(dp) - v(dn)) / mag(i(vsense_p) - i(vsense_n))
    if value > $target
      let low = middle
    else
      let high = middle
    end
    destroy
  end
  let middle = (low + high) / 2
  set tuned = "$&middle"

  * THD of the summing-node current at the tuned VC1
  alter vvc1 dc = $&middle
  let period = 1 / tone
  let step = period / 400
  let stop = 3 * period
  tran $&step $&stop $&period
  let io = i(vsense_p) - i(vsense_n)
  let vin = v(dp) - v(dn)
  linearize io vin
  let omega = 2 * pi * tone
  let fundamental = sqrt(mean(io * sin(omega * time)) ^ 2 + mean(io * cos(omega * time)) ^ 2)
  let fundamental_v = sqrt(mean(vin * sin(omega * time)) ^ 2 + mean(vin * cos(omega * time)) ^ 2)
  let power = 0
  let order = 2
  repeat 8
    let power = power + mean(io * sin(order * omega * time)) ^ 2 + mean(io * cos(order * omega * time)) ^ 2
    let order = order + 1
  end
  let thd = 10 * log10(power) - 20 * log10(fundamental)
  let reff_large = fundamental_v / fundamental / 1e3
  echo "$vc1name = $tuned"
  echo "$thdname = $&thd"
  echo "$largename = $&reff_large"
  destroy
  destroy
end
.endc
.end
