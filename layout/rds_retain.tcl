# Retention block: a row of kept bits, each a static latch of thick-oxide devices
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rds_retain.tcl
# Lengths in um. Device sizes follow xschem/rds_retain_bit.sch.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Bits of the array, left to right: the bit's output port, then its data, strobe and reset lines.
# The array, its lines and its ports follow this table.
set bits {
  bank0_0 bank_data0  bank0_gate_n  bank_reset_n
  bank0_1 bank_data1  bank0_gate_n  bank_reset_n
  bank0_2 bank_data2  bank0_gate_n  bank_reset_n
  bank0_3 bank_data3  bank0_gate_n  bank_reset_n
  bank0_4 bank_data4  bank0_gate_n  bank_reset_n
  bank0_5 bank_data5  bank0_gate_n  bank_reset_n
  bank0_6 bank_data6  bank0_gate_n  bank_reset_n
  bank0_7 bank_data7  bank0_gate_n  bank_reset_n
  bank1_0 bank_data0  bank1_gate_n  bank_reset_n
  bank1_1 bank_data1  bank1_gate_n  bank_reset_n
  bank1_2 bank_data2  bank1_gate_n  bank_reset_n
  bank1_3 bank_data3  bank1_gate_n  bank_reset_n
  bank1_4 bank_data4  bank1_gate_n  bank_reset_n
  bank1_5 bank_data5  bank1_gate_n  bank_reset_n
  bank1_6 bank_data6  bank1_gate_n  bank_reset_n
  bank1_7 bank_data7  bank1_gate_n  bank_reset_n
  select  select_data select_gate_n select_reset_n
  cal_ok  cal_ok_data cal_ok_gate_n cal_ok_reset_n
}
set bit_count [expr {[llength $bits] / 4}]

# One bit: seven columns, each a p device over an n device with one gate between them. Fields are
# name, model, w, column, and the nets left and right of the gate.
set devices {
  Mtp  pmos 1   0 d   x      Mfn1 nmos 0.3 0 f2  x
  Mfp2 pmos 0.3 1 x   f1     Mtn  nmos 0.6 1 x   d
  Mfp1 pmos 0.3 2 f1  vdd    Mfn2 nmos 0.3 2 f2  vss
  Mgp  pmos 0.6 3 vdd g      Mgn  nmos 0.3 3 vss g
  Mnp1 pmos 1   4 vdd s      Mnn1 nmos 0.6 4 s   n1
  Mnp2 pmos 0.6 5 s   vdd    Mnn2 nmos 0.6 5 n1  vss
  Mqp  pmos 2   6 vdd q      Mqn  nmos 1   6 vss q
}
set gates {gate_n g s gate_n x reset_n s}
set length 0.45
set pitch 1.4
set width [expr {7*$pitch}]
set n_top 1.8
set p_bottom 3.67
set height 6.68

# Metal1 tracks in the channel between the rows, bottom up
set tracks {0 {d s} 1 {x} 2 {g} 3 {gate_n reset_n}}
# Metal2 verticals: net, place, and what each joins: the p or n diffusion, its track (t), or the
# bit's whole height (port). L and R are a column's sources and drains, J the gap right of a column.
set verticals {
  d       {L 0} {p t}
  x       {J 0} {p n t}
  d       {R 1} {n t port}
  gate_n  {J 2} {t port}
  g       {R 3} {p n t}
  s       {L 4} {n t}
  s       {J 4} {p t}
  reset_n {J 5} {t port}
  q       {R 6} {p n port}
}
# f2 runs in metal1 below the n row, where the n devices of the first columns leave room
set below {f2 {L 0} {L 2} 0.85}

# Array lines in metal3 over the bits
set line_y 0.7
set line_pitch 0.42

proc um {v} { return "${v}um" }
proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc via {type x y {w 0.26} {h 0.3}} {
  rect $type [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
proc place {spec} {
  lassign $spec kind column
  set x [expr {0.7 + $::pitch*$column}]
  return [dict get [list C $x L [expr {$x - 0.415}] R [expr {$x + 0.415}] J [expr {$x + 0.7}]] $kind]
}
proc track_y {net} {
  foreach {k nets} $::tracks {
    if {$net in $nets} { return [expr {$::n_top + 0.27 + 0.44*$k}] }
  }
  error "no track for $net"
}
proc land {net x} { lappend ::landings($net) $x }

# A kit device with its diffusion centred at x y
proc device {name model x y params} {
  global made
  set key "$model $params"
  if {![info exists made($key)]} {
    box 0 0 0 0
    magic::gencell sg13g2::$model gen_scratch {*}$params
    set made($key) [instance list celldef gen_scratch]
    select cell gen_scratch
    delete
  }
  box [um $x] [um $y] [um $x] [um $y]
  getcell $made($key) child 0 0 parent [um $x] [um $y]
  identify $name
}

# Metal1 of a source or drain column, as y1 y2
proc column {model w} {
  if {$model eq "pmos"} {
    return [list [expr {$::p_bottom + 0.07}] [expr {$::p_bottom + $w - 0.07}]]
  }
  return [list [expr {$::n_top - $w + 0.07}] [expr {$::n_top - 0.07}]]
}
proc row_end {row} { return [expr {$row eq "p" ? $::p_bottom + 0.23 : $::n_top - 0.23}] }

proc draw_bit {} {
  global devices gates length width height n_top p_bottom verticals below landings
  array unset landings
  load rds_retain_bit
  foreach {name model w column left right} $devices {
    set x [place [list C $column]]
    set y [expr {$model eq "pmos" ? $p_bottom + $w/2.0 : $n_top - $w/2.0}]
    device $name sg13_hv_$model $x $y [list w $w l $length nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0]
    set side($column,$model) [list $w $left $right]
    # Supplies run straight to their rail
    foreach net [list $left $right] spec [list "L $column" "R $column"] {
      set xs [place $spec]
      lassign [column $model $w] y1 y2
      if {$net eq "vdd" && $model eq "pmos"} { rect m1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] [expr {$height - 0.2}] }
      if {$net eq "vss" && $model eq "nmos"} { rect m1 [expr {$xs - 0.13}] 0.2 [expr {$xs + 0.13}] $y2 }
    }
  }

  # Neighbours on one net share a metal1 bridge
  foreach model {pmos nmos} {
    for {set c 0} {$c < 6} {incr c} {
      lassign $side($c,$model) wa la ra
      lassign $side([expr {$c + 1}],$model) wb lb rb
      if {$ra ne $lb} continue
      lassign [column $model [expr {min($wa, $wb)}]] y1 y2
      # at least as tall as the via that a drop puts on it
      if {$model eq "pmos"} { set y2 [expr {max($y2, $p_bottom + 0.41)}] } else { set y1 [expr {min($y1, $n_top - 0.41)}] }
      rect m1 [expr {[place "R $c"] - 0.13}] $y1 [expr {[place "L [expr {$c + 1}]"] + 0.13}] $y2
    }
  }

  # Gates cross the channel in poly, contacted on their net's track
  foreach net $gates column {0 1 2 3 4 5 6} {
    set x [place "C $column"]
    rect poly [expr {$x - $length/2.0}] $n_top [expr {$x + $length/2.0}] $p_bottom
    set y [track_y $net]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    land $net $x
  }

  foreach {net spec ends} $verticals {
    set x [place $spec]
    set ys {}
    foreach end $ends {
      switch $end {
        p - n { via via1 $x [row_end $end] 0.26 0.36; lappend ys [row_end $end] }
        t { via via1 $x [track_y $net] 0.3 0.26; lappend ys [track_y $net]; land $net $x }
        port { lappend ys 0 $height }
      }
    }
    rect m2 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
  }

  foreach {net a b y} $below {
    set xa [place $a]
    set xb [place $b]
    foreach xs [list $xa $xb] { rect m1 [expr {$xs - 0.13}] [expr {$y - 0.1}] [expr {$xs + 0.13}] [expr {$n_top - 0.23}] }
    rect m1 [expr {$xa - 0.13}] [expr {$y - 0.1}] [expr {$xb + 0.13}] [expr {$y + 0.1}]
  }

  foreach {k nets} $::tracks {
    foreach net $nets {
      set xs [lsort -real $landings($net)]
      set y [track_y $net]
      rect m1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.13}]
    }
  }

  # Rails over their tie strips, and the well
  rect m1 0 0 $width 0.46
  rect m1 0 [expr {$height - 0.46}] $width $height
  rect hvpsd 0 0.05 $width 0.35
  rect hvpsc 0.15 0.12 [expr {$width - 0.15}] 0.28
  rect hvnsd 0 [expr {$height - 0.38}] $width [expr {$height - 0.08}]
  rect hvnsc 0.15 [expr {$height - 0.31}] [expr {$width - 0.15}] [expr {$height - 0.15}]
  rect nwell -0.65 [expr {$p_bottom - 0.62}] [expr {$width + 0.65}] [expr {$height + 0.55}]
}

# A port of the block on metal drawn in the top cell
proc pin {text layer class x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  box [um [expr {($x1 + $x2)/2.0}]] [um [expr {($y1 + $y2)/2.0}]] [um [expr {($x1 + $x2)/2.0}]] [um [expr {($y1 + $y2)/2.0}]]
  label $text c $layer
  port make
  port class $class
  if {$text in {vdd vss}} { port use [expr {$text eq "vdd" ? "power" : "ground"}] }
}

draw_bit

load rds_retain
set right [expr {$bit_count*$width}]
for {set i 0} {$i < $bit_count} {incr i} {
  box [um [expr {$i*$width}]] 0 [um [expr {$i*$width}]] 0
  getcell rds_retain_bit child 0 0 parent [um [expr {$i*$width}]] 0
  identify x[lindex $bits [expr {4*$i}]]
}

# Lines: data, then strobes, then resets, each once, in the order of the table
set lines {}
foreach field {1 2 3} {
  for {set i $field} {$i < [llength $bits]} {incr i 4} {
    if {[lindex $bits $i] ni $lines} { lappend lines [lindex $bits $i] }
  }
}
# Lines that do not fit over the bits run above them, where the bits' verticals reach up to meet them
set top [expr {max($height, $line_y + $line_pitch*([llength $lines] - 1) + 0.7)}]
foreach net $lines {
  set y($net) [expr {$line_y + $line_pitch*[lsearch $lines $net]}]
  pin $net m3 input 0 [expr {$y($net) - 0.1}] 0.4 [expr {$y($net) + 0.1}]
  rect m3 0 [expr {$y($net) - 0.1}] $right [expr {$y($net) + 0.1}]
}

# Each bit's ports reach its lines through via2 on its metal2 verticals
set stub {}
foreach {net spec ends} $verticals {
  if {"port" in $ends} { dict set stub $net [place $spec] }
}
set i 0
foreach {name data strobe reset} $bits {
  set x0 [expr {$i*$width}]
  if {$top > $height} {
    dict for {net x} $stub { rect m2 [expr {$x0 + $x - 0.15}] $height [expr {$x0 + $x + 0.15}] $top }
  }
  foreach net {d gate_n reset_n} line [list $data $strobe $reset] {
    via via2 [expr {$x0 + [dict get $stub $net]}] $y($line) 0.2 0.2
  }
  set xq [expr {$x0 + [dict get $stub q]}]
  pin $name m2 output [expr {$xq - 0.15}] [expr {$top - 0.6}] [expr {$xq + 0.15}] $top
  incr i
}
pin vss m1 inout 0 0 0.4 0.46
pin vdd m1 inout 0 [expr {$height - 0.46}] 0.4 $height

select top cell
gds write $out/rds_retain.gds
lef write $out/rds_retain.lef
puts "rds_retain: $bit_count bits, [format %.2f $right] x [format %.2f $top] um"
quit -noprompt
