source [file join [file dirname [info script]] sch.tcl]

port ipin INP 0 -600
port ipin INN 0 -580
port opin OUTP 0 -560
port opin OUTN 0 -540
port ipin VCM 0 -520
port iopin IB 0 -500
port iopin VDD 0 -480
port iopin VSS 0 -460

# bias and tail
pmos pfet_01v8_lvt MB 200 -400 4 1 1 {S VDD D IB G IB B VDD}
pmos pfet_01v8_lvt MT 400 -400 16 1 4 {S VDD D tail G IB B VDD}
pmos pfet_01v8_lvt MCT 600 -400 4 1 1 {S VDD D ctail G IB B VDD}
note 140 -480 "IB in. Tail 4:1 and CMFB tail 1:1, wide so the tail keeps 0.2 V of vds at ss_cold"

# input pair
pmos pfet_01v8_lvt M1 400 -200 600 0.5 30 {S tail D x1 G INP B tail}
pmos pfet_01v8_lvt M2 600 -200 600 0.5 30 {S tail D x2 G INN B tail}
note 380 -280 "Weak inversion: gm/Id 21 at ss_cold, 300 um2 each for offset. Wells on the tail"

# first-stage loads and their CM sense
nmos nfet_01v8_lvt ML1 400 0 20 1 2 {D x1 G cm1 S VSS B VSS}
nmos nfet_01v8_lvt ML2 600 0 20 1 2 {D x2 G cm1 S VSS B VSS}
res RS1 800 -100 0.35 1000 {P x1 M cm1 B VSS}
res RS2 900 -100 0.35 1000 {P x2 M cm1 B VSS}
cap CS1 1000 -100 5 5 {c0 x1 c1 cm1}
cap CS2 1100 -100 5 5 {c0 x2 c1 cm1}
note 780 -200 "1 Meg sense sets the first-stage CM at the loads' vgs"
note 780 -180 "50 fF bypass keeps that CM node fast for the CMFB loop"

# output stage
nmos nfet_01v8_lvt MD1 1300 0 40 1 4 {D OUTP G x1 S VSS B VSS}
nmos nfet_01v8_lvt MD2 1500 0 40 1 4 {D OUTN G x2 S VSS B VSS}
pmos pfet_01v8_lvt MP1 1300 -400 32 1 8 {S VDD D OUTP G pcm B VDD}
pmos pfet_01v8_lvt MP2 1500 -400 32 1 8 {S VDD D OUTN G pcm B VDD}
note 1260 60 "2:1 of the loads, 20 uA per side at IB = 5 uA"
note 1260 -480 "All of the load current comes from the CMFB, so both outputs can be pulled off VDD"

# Miller compensation
cap CC1 1700 -250 24 24 {c0 x1 c1 z1}
cap CC2 1800 -250 24 24 {c0 x2 c1 z2}
res RC1 1700 -100 0.35 8 {P z1 M OUTP B VSS}
res RC2 1800 -100 0.35 8 {P z2 M OUTN B VSS}
note 1680 -320 "1.2 pF with a 9 k nulling resistor, set for OTA2 under the ADC load"

# CMFB sense
res RM1 2000 -250 0.35 1000 {P OUTP M vcs B VSS}
res RM2 2100 -250 0.35 1000 {P OUTN M vcs B VSS}
cap CM1 2200 -250 6 6 {c0 OUTP c1 vcs}
cap CM2 2300 -250 6 6 {c0 OUTN c1 vcs}

# CMFB amplifier
pmos pfet_01v8_lvt MC1 2000 -100 20 0.35 2 {S ctail D n3 G vcs B ctail}
pmos pfet_01v8_lvt MC2 2200 -100 20 0.35 2 {S ctail D n4 G VCM B ctail}
nmos nfet_01v8_lvt MN3 2000 100 2 1 1 {D n3 G n3 S VSS B VSS}
nmos nfet_01v8_lvt MN4 2200 100 2 1 1 {D n4 G n4 S VSS B VSS}
nmos nfet_01v8_lvt MN5 2400 100 4 1 2 {D pcm G n3 S VSS B VSS}
pmos pfet_01v8_lvt MP5 2400 -400 8 1 2 {S VDD D pcm G pcm B VDD}
note 1980 -480 "MN5 2:1, MP1 and MP2 4:1 of MP5. MN4 only balances the pair"

save [lindex $argv 0]
