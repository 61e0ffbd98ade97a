source [file join [file dirname [info script]] sch.tcl]

port ipin IBIAS 0 -400
port iopin IB1 0 -380
port iopin IB2 0 -360
port iopin IREP 0 -340
port iopin VDD 0 -320
port iopin VSS 0 -300
note 0 -260 "VDD stays a port for the order of the pins; no device draws from it"

# Every device below is the same 6 x 10 um unit, one instance each.
set unitW 6
set unitL 10

# reference and OTA mirrors
# Separate instances rather than xschem arrays, so that ngspice can read each
# unit's operating point (it can't address MA[0]).
foreach {name drain count y} {MR IBIAS 4 -200 MA IB1 1 -400 MB IB2 1 -600} {
  for {set unit 0} {$unit < $count} {incr unit} {
    nmos nfet_01v8_lvt $name$unit [expr {200 + 100 * $unit}] $y $unitW $unitL 1 [list D $drain G IBIAS S VSS B VSS]
  }
}
note 160 80 "2.5 uA a unit: four take the 10 uA reference, and one feeds each OTA"
note 160 100 "60 um2 units at W/L = 0.6 sit in moderate inversion, 0.6 % sigma of current each"

# replica current
# A series stack of 19 units is one device 19 units long, so it sinks a 19th
# of a unit's current at the same gate voltage without a narrow or short device.
set stackLength 19
for {set unit 0} {$unit < $stackLength} {incr unit} {
  set drain [expr {$unit == $stackLength - 1 ? "IREP" : "stack[expr {$unit + 1}]"}]
  set source [expr {$unit == 0 ? "VSS" : "stack$unit"}]
  nmos nfet_01v8_lvt MS$unit [expr {800 + 200 * $unit}] 0 $unitW $unitL 1 [list D $drain G IBIAS S $source B VSS]
}
note 760 80 "Nineteen units in series sink about 125 nA from IREP"

save [lindex $argv 0]
