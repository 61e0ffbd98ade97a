set pins {
  nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
  pfet {S {20 -30} D {20 30} G {-20 0} B {20 0}}
  res  {P {0 -30} M {0 30} B {-20 0}}
  cap  {c0 {0 -30} c1 {0 30}}
}
set out {}
set labelCount 0
proc emit {line} { lappend ::out $line }
proc label {x y net} {
  incr ::labelCount
  emit "C {lab_pin.sym} $x $y 0 0 {name=l$::labelCount sig_type=std_logic lab=$net}"
}
proc mos {kind model name x y w l nf conn} {
  set ad "'int((nf+1)/2) * W/nf * 0.29'"
  set pd "'2*int((nf+1)/2) * (W/nf + 0.29)'"
  set as "'int((nf+2)/2) * W/nf * 0.29'"
  set ps "'2*int((nf+2)/2) * (W/nf + 0.29)'"
  emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$l W=$w nf=$nf mult=1 ad=\"$ad\" pd=\"$pd\" as=\"$as\" ps=\"$ps\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
  foreach {pin net} $conn {
    lassign [dict get $::pins $kind $pin] dx dy
    label [expr {$x+$dx}] [expr {$y+$dy}] $net
  }
}
proc nmos {args} { mos nfet {*}$args }
proc pmos {args} { mos pfet {*}$args }
proc res {name x y w l conn} {
  emit "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1}"
  foreach {pin net} $conn { lassign [dict get $::pins res $pin] dx dy; label [expr {$x+$dx}] [expr {$y+$dy}] $net }
}
proc cap {name x y w l conn} {
  emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}"
  foreach {pin net} $conn { lassign [dict get $::pins cap $pin] dx dy; label [expr {$x+$dx}] [expr {$y+$dy}] $net }
}
proc port {kind name x y} {
  incr ::labelCount
  emit "C {$kind.sym} $x $y 0 0 {name=p$::labelCount lab=$name}"
}
proc note {x y text} { emit "T {$text} $x $y 0 0 0.2 0.2 {}" }
proc save {file} {
  note 0 -700 "Typed out by cells/gen/[file tail $::argv0]; edit that script, not this file"
  set f [open $file w]
  puts $f "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
  puts $f [join $::out \n]
  close $f
}
