* lpf_rmos alone: R_eff of the 100 kHz network at 100 kHz against four times that of the 400 kHz network at 400 kHz

.param range=0

* SUPPLY AND REFERENCES
vcm vcm_source 0 0.45
rcm vcm_source vcm 500
vvc1 vc1_source 0 1.05
rvc1 vc1_source vc1 10k
vvc2 vc2_source 0 1.0
rvc2 vc2_source vc2 20k
vsel_lo sel_lo_source 0 {(1 - range) * vddio}
rsel_lo sel_lo_source sel_lo 1k
vsel_hi sel_hi_source 0 {range * vddio}
rsel_hi sel_hi_source sel_hi 1k

* DRIVE
vdrive_p dp_source 0 dc 0.45 ac 0.5
vdrive_n dn_source 0 dc 0.45 ac 0.5 180
rdrive_p dp_source dp 200
rdrive_n dn_source dn 200

* DEVICE UNDER TEST
xdut dp dn sp sn vcm vc1 vc2 sel_lo sel_hi 0 lpf_rmos

* SUMMING NODES
vsum sum 0 0.45
vsense_p sp sum 0
vsense_n sn sum 0

.control
set num_threads=1

* 100 kHz network at 100 kHz
ac lin 1 100e3 100e3
let reff_100k = mag(v(dp) - v(dn)) / mag(i(vsense_p) - i(vsense_n))
let phase_100k = 180 / pi * cph((v(dp) - v(dn)) / (i(vsense_p) - i(vsense_n)))

* 400 kHz network at 400 kHz
alterparam range = 1
reset
ac lin 1 400e3 400e3
let reff_400k = mag(v(dp) - v(dn)) / mag(i(vsense_p) - i(vsense_n))
let phase_400k = 180 / pi * cph((v(dp) - v(dn)) / (i(vsense_p) - i(vsense_n)))

* 400 kHz network at 4 f0, where the middle nodes' lag counts most
ac lin 1 1.6e6 1.6e6
let phase_1m6 = 180 / pi * cph((v(dp) - v(dn)) / (i(vsense_p) - i(vsense_n)))

let reff_400k = ac2.reff_400k
let phase_400k = ac2.phase_400k
let ratio = ac1.reff_100k / (4 * reff_400k)
let error = 100 * abs(ratio - 1)
let reff_100k_kohm = ac1.reff_100k / 1e3
let reff_400k_kohm = reff_400k / 1e3
let phase_100k_deg = ac1.phase_100k
let phase_400k_deg = phase_400k
echo "reff_100k_kohm = $&reff_100k_kohm"
echo "reff_400k_kohm = $&reff_400k_kohm"
echo "phase_100k_deg = $&phase_100k_deg"
echo "phase_400k_deg = $&phase_400k_deg"
echo "phase_400k_at_1m6_deg = $&phase_1m6"
echo "scale_err_pct = $&error"
.endc
.end
