source [file join [file dirname [info script]] sch.tcl]

# SIZES PER CELL
# Each entry is W L nf of a device, W L of a MIM capacitor, or L of a 0.35 um
# res_high_po (about 1 kOhm per um).
set sizes {
  lpf_ota1 {
    bias {64 2 8} tail {504 2 63} ctail {8 2 1}
    pair {600 2 60} load {36 6 4} sense 3000 sensecap {40 40} sensesep 9
    driver {75 1 15} pload {10 1 2}
    miller {21 21} null 7
    cmsense 1000 cmsensecap {6 6}
    cmpair {48 6 8} cmload {2 8 1} cmcomp {24 24} cmnull 20
  }
  lpf_ota2 {
    bias {20 1 5} tail {240 1 60} ctail {2 1 1}
    pair {600 1.5 60} load {32 4 4} sense 1000 sensecap {26 26} sensesep 25
    driver {50 1 10} pload {9 1 1}
    miller {22 22} null 7.5
    cmsense 1000 cmsensecap {6 6}
    cmpair {24 3 4} cmload {2 8 1} cmcomp {17 17} cmnull 14
  }
}
set cell [file rootname [file tail [lindex $argv 0]]]
set size [dict get $sizes $cell]
proc size {part} { return [dict get $::size $part] }

port ipin INP 0 -600
port ipin INN 0 -580
port opin OUTP 0 -560
port opin OUTN 0 -540
port ipin VCM 0 -520
port iopin IB 0 -500
port iopin VDD 0 -480
port iopin VSS 0 -460

# bias and tail
pmos pfet_01v8_lvt MB 200 -400 {*}[size bias] {S VDD D IB G IB B VDD}
pmos pfet_01v8_lvt MT 400 -400 {*}[size tail] {S VDD D tail G IB B VDD}
pmos pfet_01v8_lvt MCT 600 -400 {*}[size ctail] {S VDD D ctail G IB B VDD}
note 140 -480 "Tail 63:8 (OTA1) and 12:1 (OTA2) of a 2.5 uA IB, so the diode costs little. Wide, so it keeps its vds at ss_cold. The CMFB tail is a small fraction of IB"
note 140 -460 "OTA1's mirror is 2 um long. Its output resistance sets the pair's CM gain, and the integrator capacitors close a positive loop through it onto x (55 against 60 degrees of first-stage CM margin at ss_cold with L = 1 um)"

# input pair
pmos pfet_01v8_lvt M1 400 -200 {*}[size pair] {S tail D x1 G INP B tail}
pmos pfet_01v8_lvt M2 600 -200 {*}[size pair] {S tail D x2 G INN B tail}
note 380 -280 "Weak inversion at ss_cold with the wells on the tail. Long, because its gds sets the first-stage gain. OTA1 area is set by offset"

# first-stage loads and their CM sense
nmos nfet_01v8_lvt ML1 400 0 {*}[size load] {D x1 G cm1 S VSS B VSS}
nmos nfet_01v8_lvt ML2 600 0 {*}[size load] {D x2 G cm1 S VSS B VSS}
res RS1 800 -100 0.35 [size sense] {P x1 M cm1 B VSS}
res RS2 900 -100 0.35 [size sense] {P x2 M cm1 B VSS}
res RB1 1000 -250 0.35 [size sensesep] {P x1 M xs1 B VSS}
res RB2 1100 -250 0.35 [size sensesep] {P x2 M xs2 B VSS}
cap CS1 1000 -100 {*}[size sensecap] {c0 xs1 c1 cm1}
cap CS2 1100 -100 {*}[size sensecap] {c0 xs2 c1 cm1}
note 780 -200 "Loads as far into strong inversion as the pair's vds at ff_hot allows, so their mismatch is divided by the pair's higher gm/Id"
note 780 -180 "Sense capacitors bypass the load gates. With the CMFB loop inside, the first-stage CM loop is non-minimum-phase at ss_cold and needs this bypass up to its 2 to 3 MHz crossing"
note 780 -160 "RB1 and RB2 isolate the sense capacitors from x1 above a few MHz. Tied to x1 directly, the capacitors set the second pole (a 1.35 pF Miller trial gave OTA1 52 against 71 degrees at ff_hot). In OTA1 a longer RB costs the first-stage CM margin at ss_cold (36 degrees at 50 kOhm)"

# output stage
nmos nfet_01v8_lvt MD1 1300 0 {*}[size driver] {D OUTP G x1 S VSS B VSS}
nmos nfet_01v8_lvt MD2 1500 0 {*}[size driver] {D OUTN G x2 S VSS B VSS}
pmos pfet_01v8_lvt MP1 1300 -400 {*}[size pload] {S VDD D OUTP G pcm B VDD}
pmos pfet_01v8_lvt MP2 1500 -400 {*}[size pload] {S VDD D OUTN G pcm B VDD}
note 1260 60 "Shorter than the loads to keep x1 fast, so the mirror ratio moves with the corner (OTA1 35 uA at ss_cold, 75 uA at ff_hot)"
note 1260 80 "Wide, because their gm against the filter load sets the second pole. They draw most of the supply current"
note 1260 -480 "All of the load current comes from the CMFB, so both outputs can be pulled off VDD"

# Miller compensation
cap CC1 1700 -250 {*}[size miller] {c0 x1 c1 z1}
cap CC2 1800 -250 {*}[size miller] {c0 x2 c1 z2}
res RC1 1700 -100 0.35 [size null] {P z1 M OUTP B VSS}
res RC2 1800 -100 0.35 [size null] {P z2 M OUTN B VSS}
note 1680 -330 "About 1 pF each, a little less in OTA1, whose larger sense capacitors load x1 at 1 MHz. At 0.8 pF OTA1's margin at ff_hot fell to about 50 degrees"

# CMFB sense
res RM1 2000 -250 0.35 [size cmsense] {P OUTP M vcs B VSS}
res RM2 2100 -250 0.35 [size cmsense] {P OUTN M vcs B VSS}
cap CM1 2200 -250 {*}[size cmsensecap] {c0 OUTP c1 vcs}
cap CM2 2300 -250 {*}[size cmsensecap] {c0 OUTN c1 vcs}

# CMFB amplifier
pmos pfet_01v8_lvt MC1 2000 -100 {*}[size cmpair] {S ctail D n3 G vcs B ctail}
pmos pfet_01v8_lvt MC2 2200 -100 {*}[size cmpair] {S ctail D pcm G VCM B ctail}
nmos nfet_01v8_lvt MN3 2000 100 {*}[size cmload] {D n3 G n3 S VSS B VSS}
nmos nfet_01v8_lvt MN4 2200 100 {*}[size cmload] {D pcm G n3 S VSS B VSS}
res RF 2400 -100 0.35 [size cmnull] {P pcm M zf B VSS}
cap CF1 2400 -250 {*}[size cmcomp] {c0 zf c1 OUTP}
cap CF2 2500 -250 {*}[size cmcomp] {c0 zf c1 OUTN}
note 1980 -480 "Mirror-loaded pair drives the output loads' gates directly, for gain in the CM loop. Long devices give it about 38 dB at tt. Wide, so its vsg leaves MCT saturated at ss_cold"
note 1980 -460 "CF1 and CF2 split its poles and RF moves their zero. zf carries no DM signal, so they load the outputs only as capacitance"
note 1980 -440 "In OTA2 the pair is 24 x 3 um and MCT half as wide. At 48 x 6 um the pair's gate against RM1 and RM2 put a pole near the 0.5 MHz CM crossing (41 degrees at ss_cold_passives_low)"

save [lindex $argv 0]
