source [file join [file dirname [info script]] sch.tcl]

port ipin IBIAS 0 -400
port iopin IB1 0 -380
port iopin IB2 0 -360
port iopin IREP 0 -340
port iopin VDD 0 -320
port iopin VSS 0 -300

# reference and OTA mirrors
nmos nfet_01v8_lvt {MR[3:0]} 200 0 2 2 1 {D IBIAS G IBIAS S VSS B VSS}
nmos nfet_01v8_lvt {MA[1:0]} 400 0 2 2 1 {D IB1 G IBIAS S VSS B VSS}
nmos nfet_01v8_lvt {MB[2:0]} 600 0 2 2 1 {D IB2 G IBIAS S VSS B VSS}
note 160 80 "Unit 2.5 uA. Four units take the 10 uA reference, two feed OTA1 and three OTA2"

# replica current, second stage
nmos nfet_01v8_lvt MS 800 0 0.5 2.5 1 {D rp G IBIAS S VSS B VSS}
pmos pfet_01v8_lvt MPD 800 -200 5 1 1 {S VDD D rp G rp B VDD}
pmos pfet_01v8_lvt MPO 1000 -200 0.5 1 1 {S VDD D rn G rp B VDD}
nmos nfet_01v8_lvt MND 1000 0 0.5 4 1 {D rn G rn S VSS B VSS}
nmos nfet_01v8_lvt MNO 1200 0 0.5 4 1 {D IREP G rn S VSS B VSS}
note 760 80 "0.5 uA, then 10:1 in the PMOS pair, so IREP is 50 nA"

save [lindex $argv 0]
