# Analog core of the droop sensor: one divider, seven comparator cells and the complement inverters
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rds_core.tcl
# Lengths in um. Device sizes follow xschem/rds_bcmp.sch and xschem/rds_divider.sch.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Cell devices: name, model, w, l, x, y. A bar's y is its bottom end, a transistor's the top of its
# diffusion, a capacitor's its centre. Transistor gates are contacted at the top (t) or bottom (b),
# or through one contact of our own above (T) or below (B) at the x that tabs gives;
# a capacitor's last field is its count of units, drawn side by side at a pitch of 4.5.
set devices {
  Ru0   rhigh 0.7  5.32   1.5   0     {}
  Ru1   rhigh 0.7  10.76  3.9   0     {}
  Ru2   rhigh 0.7  21.63  6.3   0     {}
  Ru3   rhigh 0.7  43.37  8.7   0     {}
  Rc    rhigh 0.7  5.32   11.1  0     {}
  Rdu   rhigh 0.7  61.81  13.5  0     {}
  Rt1   rhigh 0.7  61.81  15.9  0     {}
  Rt2   rhigh 0.7  61.81  18.3  0     {}
  Rt3   rhigh 0.7  61.81  20.7  0     {}
  Rt4   rhigh 0.7  61.81  23.1  0     {}
  Rb1   rhigh 0.7  61.81  25.5  0     {}
  Rb2   rhigh 0.7  61.81  27.9  0     {}
  Rb3   rhigh 0.7  61.81  30.3  0     {}
  Rb4   rhigh 0.7  61.81  32.7  0     {}
  Rdd   rhigh 0.7  61.81  35.1  0     {}
  Rd3   rhigh 0.7  43.37  37.5  0     {}
  Rd2   rhigh 0.7  21.63  39.9  0     {}
  Rd1   rhigh 0.7  10.76  42.3  0     {}
  Rd0   rhigh 0.7  5.32   44.7  0     {}
  Mcut  pmos  1    0.13   2.4   -7.6  b
  Mcut2 pmos  1    0.13   4.6   -7.6  b
  Msu0  pmos  7    0.13   7.4   -7.6  b
  Msu1  pmos  3.5  0.13   9.8   -7.6  b
  Msu2  pmos  1.75 0.13   12.2  -7.6  b
  Msu3  pmos  0.9  0.13   14.6  -7.6  b
  Msd3  nmos  0.35 0.13   31.8  -7.6  b
  Msd2  nmos  0.7  0.13   34.2  -7.6  b
  Msd1  nmos  1.4  0.13   36.6  -7.6  b
  Msd0  nmos  2.8  0.13   39.0  -7.6  b
  Mbal  pmos  0.5  5      20.78 -22.99 b
  Mmcp  pmos  0.35 1.4    16.69 -21.9  t
  Mmp   pmos  0.7  1.4    16.69 -22.79 b
  Msp   pmos  0.7  1.4    8.19  -22.79 b
  Mscp  pmos  0.35 1.4    8.19  -21.9  t
  Mb1p  pmos  0.3  0.13   6.0   -23.19 b
  Mb2p  pmos  0.6  0.13   4.55  -22.89 b
  Mmn   nmos  0.5  7      19.49 -24.22 T
  Mmcn  nmos  0.25 7      19.52 -25.855 B
  Msn   nmos  0.5  7      10.99 -24.22 T
  Mscn  nmos  0.25 7      11.02 -25.855 B
  Mb1n  nmos  0.15 0.13   6.0   -24.41 t
  Mb2n  nmos  0.3  0.13   4.55  -24.41 t
  Mpt   nmos  0.3  0.13   11.3  -31.4 t
  Mscc  nmos  1    0.13   16.0  -31.4 t
  Mscc2 nmos  1    0.13   18.6  -31.4 t
  Mmcc  nmos  1    0.13   24.2  -31.4 t
  Mmcc2 nmos  1    0.13   26.4  -31.4 t
  Mpm   nmos  0.3  0.13   29.0  -31.4 t
  Cmu   cmim  5.5  5.5    29.5  -18.4 1
  Cmd   cmim  5.5  5.5    36.9  -18.4 1
  Cvd   cmim  2.5  2.5    8.5   -19.0 1
  Cvu   cmim  2.5  2.5    13.0  -19.0 3
}
# The comparator and its buffer are wired locally, so that the slave output so and the master output
# vc stay short: slave, master and buffer each stack their p devices over their n devices, drains
# on the left, and the gates that face each other across the well edge carry one net.
set cluster {Mbal Mmcp Mmp Mmn Mmcn Msp Mscp Msn Mscn Mb1p Mb1n Mb2p Mb2n}
# The kit's contact strip along a 7 um gate adds 0.6 fF to it, so these gates get one contact each
set tabs {Msn 10.75 Mscn 14.17 Mmn 17.83 Mmcn 16.37}

# Nets of each terminal: T and B are a bar's top and bottom ends, top and bottom a capacitor's plates
set nets {
  Ru0 {T ua B top}        Ru1 {T ua B ub}         Ru2 {T uc B ub}
  Ru3 {T uc B ud}         Rc  {T ue B ud}         Rdu {T vdd B vdd}
  Rt1 {T upper1 B ue}     Rt2 {T upper1 B upper2} Rt3 {T upper3 B upper2}
  Rt4 {T upper3 B mid}    Rb1 {T lower1 B mid}    Rb2 {T lower1 B lower2}
  Rb3 {T lower3 B lower2} Rb4 {T lower3 B da}     Rdd {T vss B vss}
  Rd3 {T db B da}         Rd2 {T db B dc}         Rd1 {T dd B dc}
  Rd0 {T dd B vss}
  Mcut  {D cutm G pd S vdd}    Mcut2 {D top G pd S cutm}
  Msu0  {D ua G trimb0 S top}  Msu1  {D ub G trimb1 S ua}
  Msu2  {D uc G trimb2 S ub}   Msu3  {D ud G trimb3 S uc}
  Msd3  {D da G trimb3 S db}   Msd2  {D db G trimb2 S dc}
  Msd1  {D dc G trimb1 S dd}   Msd0  {D dd G trimb0 S vss}
  Mbal  {D vdd G mid S vdd}    Mmcp  {D vc G vc S vdd}
  Mmp   {D vc G mid S vdd}     Msp   {D so G tap S vdd}
  Mscp  {D so G vc S vdd}      Mb1p  {D b1 G so S vdd}
  Mb2p  {D qb G b1 S vdd}
  Mmcn  {D vc G vc S mcs}      Mmn   {D vc G mid S mcs}
  Msn   {D so G tap S scs}     Mscn  {D so G vc S scs}
  Mpm   {D mid G pd S vss}     Mpt   {D tap G pd S vss}
  Mmcc  {D mcs G pdb S mcs2}   Mmcc2 {D mcs2 G pdb S vss}
  Mscc  {D scs G pdb S scs2}   Mscc2 {D scs2 G pdb S vss}
  Mb1n  {D b1 G so S vss}      Mb2n  {D qb G b1 S vss}
  Cmu {top mid bottom vdd}  Cmd {top mid bottom vss}
  Cvu {top vc bottom vdd}   Cvd {top vc bottom vss}
}

# Horizontal tracks (metal3) by channel: y and the nets on it, which must not overlap in x
set width 46.4
set channels {
  trim   {-1.6 {ue da} -2.4 {ud db} -3.2 {uc dc} -4.0 {ub dd} -4.8 {ua vss} -5.6 {top} -6.4 {vdd} -7.2 {cutm}}
  gates  {-16.0 {pd} -16.8 {trimb0} -17.6 {trimb1} -18.4 {trimb2} -19.2 {trimb3}}
  supply {-20.4 {vdd} -21.6 {vss}}
  lower  {-27.0 {tap scs mcs mid} -27.8 {scs2 mcs2} -28.6 {pdb} -29.4 {pd} -30.2 {vss}}
  ground {-33.4 {vss}}
}
set rails {gates supply ground lower:pdb}
# Where each device's straps land (S/D, then gate)
set lands {
  R* {trim trim} Mcut* {trim gates} Msu* {trim gates} Msd* {trim gates} M* {lower lower} C* {lower lower}
}
# Sources on a rail reach the tie below or above them in metal1
set tied {Mpm S Mpt S Mmcc2 S Mscc2 S}
# Sideways offset of a gate's via where the gate sits between close straps
set gate_offset {Mcut -0.9 Mcut2 -0.9 Msu0 -0.9 Msu1 -0.9 Msu2 -0.9 Msu3 -0.9 Msd3 0.9 Msd2 0.9
  Msd1 0.9 Msd0 0.9 Mpm 0.9 Mpt 0.9 Mmcc 0.9 Mmcc2 0.9 Mscc 0.9 Mscc2 0.9}
# Vertical links (metal4): net, x and the channels joined
set links {
  mid 24.6 {lower}   pd 41.0 {gates lower}   vdd 0.6 {trim supply}   vss 46.0 {trim supply lower ground}
}
# The tap comes down from the cell's top edge at x, runs across at y and drops at x2 onto the slave's
# gates, between two of the master output's capacitors
set tap_route [list x 19.5 y -14.0 x2 [dict get $tabs Msn]]
set nwell {0.3 -23.8 24.0 63.4}
set ntaps {{1.0 -20.6 23.6 -20.2}}
set ptaps {{25.4 -21.8 45.4 -21.4} {0.8 -33.6 45.6 -33.2}}
set top_edge 64.0

# Divider: 15 segments and a dummy at each end in one row, the top switch and the tap capacitors
set ladder {w 2 l 22.94 pitch 4.0 x -78.0 y 36.0}
set ladder_switch {w 2 l 0.25 nf 6 x -86.0 y 56.0}   ;# w per finger
set tap_cap {w 23.04 pitch 29.0 x 10.0}
set tap_lines {y 65.5 pitch 1.0}
set cells 9
set inverters {x -14.0 y -13.0}

# Rules used by the wiring
array set space {m1 0.18 m2 0.21 m3 0.21 m4 0.21}

# Drawing primitives
proc um {v} { return "${v}um" }
proc rect {layer x1 y1 x2 y2 {net ""}} {
  global drawn
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
  if {$net ne ""} { lappend drawn [list $layer $net $x1 $y1 $x2 $y2] }
}
proc via {types x y net {w 0.36} {h 0.36}} {
  set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
  foreach type $types {
    rect $type [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    foreach metal [dict get $metals $type] {
      lappend ::drawn [list $metal $net [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]]
    }
  }
}
proc vline {layer x y1 y2 net {w 0.26}} {
  rect $layer [expr {$x - $w/2.0}] [expr {min($y1,$y2)}] [expr {$x + $w/2.0}] [expr {max($y1,$y2)}] $net
}
proc hline {layer y x1 x2 net {w 0.3}} {
  rect $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.0}] [expr {max($x1,$x2)}] [expr {$y + $w/2.0}] $net
}

# A kit device with its own origin at x y
proc device {name model x y params {orient 0}} {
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
  getcell $made($key) $orient child 0 0 parent [um $x] [um $y]
  identify $name
}

# Draw the devices of one cell and remember where their terminals are
proc draw_devices {} {
  global devices pin
  foreach {name model w l x y side} $devices {
    switch $model {
      rhigh {
        device $name rhigh $x [expr {$y + $l/2.0}] [list w $w l $l bar 0 guard 0 vias 0]
        set pin($name,T) [list $x [expr {$y + $l + 0.28}]]
        set pin($name,B) [list $x [expr {$y - 0.28}]]
      }
      cmim {
        set pin($name,units) {}
        for {set i 0} {$i < $side} {incr i} {
          set xu [expr {$x + 4.5*$i}]
          device $name$i cap_cmim $xu $y [list w $w l $l]
          lappend pin($name,units) [list $xu $y [expr {$w/2.0 + 0.6}]]
        }
      }
      default {
        set g [expr {$side in {t T} ? 1 : -1}]
        # Under 0.3 um the PCell widens the diffusion to 0.3 at the contacts
        if {$w < 0.3} {
          lassign [dict get {0.15 {0.135 0.37} 0.25 {0.095 0.345}} $w] shift reach
          set yc [expr {$y - 0.15}]
          set half 0.08
          set sd [expr {$l/2.0 + 0.22}]
        } else {
          set shift 0.095
          set yc [expr {$y - $w/2.0}]
          set reach [expr {$w/2.0 + 0.22}]
          set half [expr {$w/2.0 - 0.07}]
          set sd [expr {$l/2.0 + 0.19}]
        }
        if {$side in {T B}} {
          set xg [dict get $::tabs $name]
          set edge [expr {$yc + $g*$w/2.0}]
          set origin $yc
          set yg [expr {$edge + 0.22*$g}]
          set reach 0.13
          set contacts "topc 0 botc 0"
        } else {
          set xg $x
          set origin [expr {$yc + $shift*$g}]
          set yg [expr {$yc + $reach*$g}]
          set reach [expr {max($l/2.0 - 0.02, 0.13)}]
          set contacts [expr {$g > 0 ? "topc 1 botc 0" : "topc 0 botc 1"}]
        }
        device $name sg13_lv_$model $x $origin \
            [list w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$contacts]
        if {$side in {T B}} { gate_tab $xg $edge $g }
        set pin($name,D) [list [expr {$x - $sd}] $yc $half $g $yg]
        set pin($name,S) [list [expr {$x + $sd}] $yc $half $g $yg]
        set pin($name,G) [list $xg $yg $reach]
      }
    }
  }
}

# One gate contact on a poly tab beyond the gate's edge, as far from the diffusion as the kit's
proc gate_tab {x edge g} {
  foreach {layer half a b} {poly 0.15 0.05 0.37 m1 0.13 0.14 0.3 pc 0.08 0.14 0.3} {
    rect $layer [expr {$x - $half}] [expr {min($edge + $a*$g, $edge + $b*$g)}] \
        [expr {$x + $half}] [expr {max($edge + $a*$g, $edge + $b*$g)}]
  }
}

# Metal1 of a diffusion end and of a gate contact, as x1 y1 x2 y2
proc column {name term} {
  lassign $::pin($name,$term) x yc half
  return [list [expr {$x - 0.13}] [expr {$yc - $half}] [expr {$x + 0.13}] [expr {$yc + $half}]]
}
proc pad {name} {
  lassign $::pin($name,G) x yg reach
  return [list [expr {$x - $reach}] [expr {$yg - 0.08}] [expr {$x + $reach}] [expr {$yg + 0.08}]]
}

proc track_y {channel net} {
  foreach {y names} [dict get $::channels $channel] {
    if {$net in $names} { return $y }
  }
  error "no track for $net in channel $channel"
}
proc lands_of {name} {
  foreach {pattern channels} $::lands {
    if {[string match $pattern $name]} { return $channels }
  }
}
proc land {channel net x} { lappend ::landings($channel,$net) $x }

# The net of a terminal; in a dummy cell every terminal sits on the rail of its well
proc net_of {name term dummy} {
  set net [dict get $::nets $name $term]
  if {!$dummy} { return $net }
  if {[string match C* $name]} { return [dict get $::nets $name bottom] }
  return [expr {[in_well $name] ? "vdd" : "vss"}]
}
proc in_well {name} {
  foreach {n model w l x y side} $::devices {
    if {$n eq $name} {
      lassign $::nwell x1 y1 x2 y2
      return [expr {$model eq "pmos" || ($model eq "rhigh" && $x < $x2)}]
    }
  }
}

# Straps from terminals to their tracks: metal2 for transistors, metal4 for bars and capacitors
proc strap_mos {name term net channel} {
  set y [track_y $channel $net]
  if {$term eq "G"} {
    lassign $::pin($name,G) x yg
    set dx [expr {[dict exists $::gate_offset $name] ? [dict get $::gate_offset $name] : 0}]
    if {$dx != 0} { hline m1 $yg $x [expr {$x + $dx}] $net 0.16 }
    set x [expr {$x + $dx}]
    via via1 $x $yg $net 0.26 0.36
    vline m2 $x $yg $y $net
  } else {
    lassign $::pin($name,$term) x yc half g yg
    set up [expr {$y > $yc}]
    if {($up && $g > 0) || (!$up && $g < 0)} {
      set edge [expr {$yg - $g*0.26}]
      set ypad [expr {$edge - $g*0.18}]
    } else {
      set ypad [expr {$up ? $yc + $half - 0.02 : $yc - $half + 0.02}]
    }
    via via1 $x $ypad $net 0.26 0.36
    vline m2 $x $ypad $y $net
  }
  via via2 $x $y $net 0.26 0.36
  land $channel $net $x
}
proc strap_bar {name term net channel} {
  lassign $::pin($name,$term) x y
  set side [expr {[in_well $name] ? 1.2 : -1.2}]
  if {$term eq "T"} {
    hline m1 $y $x [expr {$x + $side}] $net 0.2
    set x [expr {$x + $side}]
  }
  via {via1 via2 via3} $x $y $net 0.4 0.4
  set yt [track_y $channel $net]
  vline m4 $x $y $yt $net 0.3
  via via3 $x $yt $net 0.3 0.36
  land $channel $net $x
}

# Metal1 jumpers between neighbouring bar ends on one net
proc jumpers {dummy} {
  global devices pin
  set bars {}
  foreach {name model w l x y side} $devices { if {$model eq "rhigh"} { lappend bars $name } }
  foreach a [lrange $bars 0 end-1] b [lrange $bars 1 end] {
    foreach term {T B} {
      lassign $pin($a,$term) xa ya
      lassign $pin($b,$term) xb yb
      set net [net_of $a $term $dummy]
      if {$ya == $yb && $net eq [net_of $b $term $dummy]} {
        hline m1 $ya [expr {$xa - 0.33}] [expr {$xb + 0.33}] $net 0.2
      }
    }
  }
}

# Capacitor plates: the bottom plate drops to its supply rail, the top plate reaches its track. A
# dummy's top plate joins its bottom plate.
proc cap_wiring {name dummy} {
  foreach unit $::pin($name,units) { cap_unit $name $dummy {*}$unit }
}
proc cap_bottom {name x y half} {
  set bottom [dict get $::nets $name bottom]
  set yr [track_y supply $bottom]
  # A rail outside the plate is reached by a metal4 step
  set yp [expr {max($yr, $y - $half + 0.35)}]
  via via4 $x $yp $bottom 0.4 0.4
  if {$yp != $yr} { vline m4 $x $yp $yr $bottom 0.3 }
  via via3 $x $yr $bottom 0.4 0.4
}
proc cap_unit {name dummy x y half} {
  cap_bottom $name $x $y $half
  set net [net_of $name top $dummy]
  set yv [expr {$y - $half - 1.6}]
  rect m6 [expr {$x - 1.0}] [expr {$yv - 1.0}] [expr {$x + 1.0}] $y
  rect via5 [expr {$x - 0.31}] [expr {$yv - 0.31}] [expr {$x + 0.31}] [expr {$yv + 0.31}]
  rect m5 [expr {$x - 0.6}] [expr {$yv - 0.6}] [expr {$x + 0.6}] [expr {$yv + 0.6}] $net
  if {$dummy} {
    rect m5 [expr {$x - 0.6}] $yv [expr {$x + 0.6}] [expr {$y - $half + 0.1}] $net
    return
  }
  via via4 $x $yv $net 0.4 0.4
  set channel [lindex [lands_of $name] 0]
  set yt [track_y $channel $net]
  vline m4 $x $yv $yt $net 0.3
  via via3 $x $yt $net 0.3 0.36
  land $channel $net $x
}

# The master output's capacitors: top plates joined on the top metal, one stack down to vc
proc vc_caps {dummy} {
  set units {}
  foreach name {Cvd Cvu} {
    foreach unit $::pin($name,units) { lappend units [list $name {*}$unit] }
  }
  set units [lsort -real -index 1 $units]
  if {$dummy} {
    foreach unit $units {
      lassign $unit name x y half
      cap_unit $name 1 $x $y $half
    }
    return
  }
  foreach unit $units { cap_bottom {*}$unit }
  foreach a [lrange $units 0 end-1] b [lrange $units 1 end] {
    lassign $a name xa y
    lassign $b name xb
    rect m6 [expr {$xa + 1.0}] [expr {$y - 0.9}] [expr {$xb - 1.0}] [expr {$y + 0.9}]
  }
  lassign [lindex $units 1] name x y
  set yb $::vc_bar
  via {via1 via2 via3 via4} $x $yb vc 0.4 0.4
  rect m5 [expr {$x - 0.6}] [expr {$yb - 0.6}] [expr {$x + 0.6}] [expr {$yb + 0.6}] vc
  rect via5 [expr {$x - 0.31}] [expr {$yb - 0.31}] [expr {$x + 0.31}] [expr {$yb + 0.31}]
  rect m6 [expr {$x - 1.0}] [expr {$yb - 1.0}] [expr {$x + 1.0}] $y
}

# Tracks span their landings; rails span the cell
proc tracks {} {
  global channels landings rails width
  foreach {channel list} $channels {
    foreach {y names} $list {
      foreach net $names {
        set rail [expr {$channel in $rails || "$channel:$net" in $rails}]
        set xs [expr {[info exists landings($channel,$net)] ? $landings($channel,$net) : {}}]
        if {$rail} {
          hline m3 $y 0 $width $net [expr {$channel eq "supply" || $channel eq "ground" ? 0.8 : 0.3}]
        } elseif {[llength $xs] > 1 || ([llength $xs] == 1 && [has_link $net $channel])} {
          set xs [lsort -real $xs]
          hline m3 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $net 0.36
        }
      }
    }
  }
}
proc link_x {net} {
  foreach {n x chans} $::links { if {$n eq $net} { return $x } }
}
proc tap_line {k} { dict with ::tap_lines { return [expr {$y + ($k - 1)*$pitch}] } }
proc has_link {net channel} {
  foreach {n x chans} $::links { if {$n eq $net && $channel in $chans} { return 1 } }
  return 0
}

# Vertical links; the mid link starts at the jumper under the string's centre
proc links {dummy} {
  global links landings rails
  foreach {net x chans} $links {
    set ys {}
    set reached {}
    foreach channel $chans {
      set rail [expr {$channel in $rails || "$channel:$net" in $rails}]
      if {$rail || [info exists landings($channel,$net)]} { lappend reached $channel }
    }
    # A link that would reach one track alone is left out
    if {[llength $reached] < 2 && ($net ne "mid" || $dummy)} continue
    foreach channel $reached {
      set y [track_y $channel $net]
      lappend ys $y
      via via3 $x $y $net 0.3 0.36
      land $channel $net $x
    }
    if {$net eq "mid" && !$dummy} {
      lassign $::pin(Rt4,B) xa y
      via {via1 via2 via3} $x $y mid 0.4 0.4
      lappend ys $y
    }
    if {[llength $ys] > 1} {
      vline m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net 0.3
    }
  }
}

# The tap from the cell's top edge to the slave's gates and the tap's pull-down
proc tap_drop {} {
  dict with ::tap_route {
    set yt [track_y lower tap]
    vline m4 $x $::top_edge $y tap 0.3
    hline m4 $y $x2 $x tap 0.3
    vline m4 $x2 $y $yt tap 0.3
    via {via1 via2 via3} $x2 [lindex $::pin(Msn,G) 1] tap 0.4 0.4
    via via3 $x2 $yt tap 0.3 0.36
    land lower tap $x2
  }
}

# Metal1 from a source on a rail to the nearest tie strip
proc ties {} {
  global tied pin ntaps ptaps
  foreach {name terms} $tied {
    foreach term $terms {
      lassign $pin($name,$term) x yc half g
      set strips [expr {[string match *p $name] || $name eq "Mbal" ? $ntaps : $ptaps}]
      set best {}
      foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2} {
          set ys [expr {($y1 + $y2)/2.0}]
          if {$best eq "" || abs($ys - $yc) < abs($best - $yc)} { set best $ys }
        }
      }
      vline m1 $x $yc $best tie 0.26
    }
  }
}

proc wells {} {
  global nwell ntaps ptaps
  rect nwell {*}$nwell
  foreach strip $ntaps { tie_strip nsd nsc $strip }
  foreach strip $ptaps { tie_strip psd psc $strip }
}
proc tie_strip {diff contact strip} {
  lassign $strip x1 y1 x2 y2
  rect $diff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
  rect $contact $x1 $y1 $x2 $y2
}

# Supply ties of the strips to the rails
proc tie_rails {} {
  global ntaps ptaps
  foreach {strips net} [list $ntaps vdd $ptaps vss] {
    foreach strip $strips {
      lassign $strip x1 y1 x2 y2
      set y [expr {($y1 + $y2)/2.0}]
      set rail [expr {$y < -30 ? "ground" : "supply"}]
      for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 4.0}]} {
        if {[free_m2 $x $y]} {
          via {via1 via2} $x $y $net 0.4 0.4
        }
      }
    }
  }
}
proc free_m2 {x y} {
  foreach wire $::drawn {
    lassign $wire layer net x1 y1 x2 y2
    if {$layer eq "m2" && $x > $x1 - 0.6 && $x < $x2 + 0.6 && $y > $y1 - 2.0 && $y < $y2 + 2.0} { return 0 }
  }
  return 1
}

# Pairs of wires on one layer, of different nets, closer than the rule
proc check {cell} {
  global drawn space
  set count 0
  set n [llength $drawn]
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $drawn $i] la na ax1 ay1 ax2 ay2
    if {![info exists space($la)] || $na eq "tie"} continue
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
      lassign [lindex $drawn $j] lb nb bx1 by1 bx2 by2
      if {$la ne $lb || $na eq $nb || $nb eq "tie"} continue
      set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
      set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
      if {hypot($dx, $dy) < $space($la) - 1e-6} {
        puts "CONFLICT $cell $la $na/$nb at ($ax1 $ay1) and ($bx1 $by1)"
        incr count
      }
    }
  }
  return $count
}

# Local wiring of the comparator and its buffer
proc slab {layer net xa ya xb yb} {
  rect $layer [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}] $net
}
proc descend {x y net channel} {
  set yt [track_y $channel $net]
  via via1 $x $y $net 0.26 0.36
  vline m2 $x $y $yt $net
  via via2 $x $yt $net 0.26 0.36
  land $channel $net $x
}
proc strip_y {strips} { lassign [lindex $strips end] x1 y1 x2 y2; return [expr {($y1 + $y2)/2.0}] }

# A dummy's device has its ends joined over its channel and its gate contact joined to them
proc shorted {name net} {
  lassign [column $name D] ax1 ay1 ax2 ay2
  lassign [column $name S] bx1 by1 bx2 by2
  lassign [pad $name] px1 py1 px2 py2
  set yc [expr {($ay1 + $ay2)/2.0}]
  slab m1 $net $ax1 [expr {$yc - 0.08}] $bx2 [expr {$yc + 0.08}]
  set xg [expr {($px1 + $px2)/2.0}]
  slab m1 $net [expr {$xg - 0.13}] $yc [expr {$xg + 0.13}] [expr {$py1 > $yc ? $py2 : $py1}]
}

proc cluster_wiring {dummy} {
  set yn [strip_y $::ntaps]
  set yp [strip_y $::ptaps]
  set ::vc_bar [expr {[track_y supply vss] - 1.0}]

  # Slave sources: metal2 up to the vdd rail, over the vc link
  lassign [column Mscp S] ax1 ay1 ax2 ay2
  lassign [column Msp S] bx1 by1 bx2 by2
  slab m1 vdd $ax1 $by2 $ax2 $ay1
  set x [expr {($ax1 + $ax2)/2.0}]
  set y [expr {($ay1 + $by2)/2.0}]
  via via1 $x $y vdd 0.26 0.36
  vline m2 $x $y [track_y supply vdd] vdd
  via via2 $x [track_y supply vdd] vdd 0.26 0.36
  lassign [column Msn S] ax1 ay1 ax2 ay2
  lassign [column Mscn S] bx1 by1 bx2 by2
  set net [net_of Msn S $dummy]
  slab m1 $net [expr {min($ax1,$bx1)}] $by1 [expr {max($ax2,$bx2)}] $ay2
  descend [expr {($ax1 + $ax2)/2.0}] [expr {($by1 + $ay2)/2.0}] $net lower

  # Master sources, the p pair through the balance capacitor's end
  lassign [column Mmcp S] ax1 ay1 ax2 ay2
  lassign [column Mmp S] bx1 by1 bx2 by2
  lassign [column Mbal D] cx1 cy1 cx2 cy2
  slab m1 vdd $ax1 $by2 $ax2 $ay1
  slab m1 vdd $bx1 $cy1 $cx2 $cy2
  slab m1 vdd $cx1 $cy1 $cx2 $yn
  lassign [column Mbal S] cx1 cy1 cx2 cy2
  slab m1 vdd $cx1 $cy1 $cx2 $yn
  lassign [column Mmn S] ax1 ay1 ax2 ay2
  lassign [column Mmcn S] bx1 by1 bx2 by2
  set net [net_of Mmn S $dummy]
  slab m1 $net [expr {min($ax1,$bx1)}] $by1 [expr {max($ax2,$bx2)}] $ay2
  descend [expr {($ax1 + $ax2)/2.0}] [expr {($by1 + $ay2)/2.0}] $net lower

  # Buffer sources, joined above and below the first inverter
  lassign [column Mb1p S] ax1 ay1 ax2 ay2
  lassign [column Mb2p S] bx1 by1 bx2 by2
  set yj [expr {$by2 + 0.36}]
  slab m1 vdd $ax1 $ay1 $ax2 [expr {$yj + 0.16}]
  slab m1 vdd $bx1 $yj $ax2 [expr {$yj + 0.16}]
  slab m1 vdd $bx1 $by1 $bx2 $yn
  lassign [column Mb1n S] ax1 ay1 ax2 ay2
  lassign [column Mb2n S] bx1 by1 bx2 by2
  set yj [expr {$by1 - 0.62}]
  slab m1 vss $ax1 $yj $ax2 $ay2
  slab m1 vss $bx1 $yj $ax2 [expr {$yj + 0.16}]
  slab m1 vss $bx1 $yp $bx2 $by2

  if {$dummy} {
    foreach name $::cluster { shorted $name [expr {[in_well $name] ? "vdd" : "vss"}] }
    return
  }

  # so: one strap down the slave's drains, clear of the gates beside it, and the first inverter's gates
  set dx [lindex [column Msp D] 0]
  set sx1 [expr {$dx - 0.23}]
  set sx2 [expr {$dx + 0.03}]
  slab m1 so $sx1 [lindex [column Mscn D] 1] $sx2 [lindex [column Mscp D] 3]
  foreach name {Mb1p Mb1n} {
    lassign [pad $name] px1 py1 px2 py2
    slab m1 so $px1 $py1 [expr {$sx1 + 0.05}] $py2
  }

  # tap: the slave's two gates
  lassign [pad Msp] px1 py1 px2 py2
  lassign [pad Msn] qx1 qy1 qx2 qy2
  slab m1 tap [expr {$px2 - 0.26}] $qy1 $px2 $py2
  slab m1 tap [expr {$px2 - 0.26}] $qy1 $qx2 $qy2

  # vc: the slave's upper gate drops past its sources and runs below the vss rail to the master's
  # drains; the lower gate's contact runs under the slave's sources to the master's diode gate
  lassign [pad Mscp] px1 py1 px2 py2
  lassign [column Mscp S] cx1 cy1 cx2 cy2
  set jx1 [expr {$cx2 + 0.19}]
  set jx2 [expr {$jx1 + 0.26}]
  set mx1 [expr {[lindex [column Mmp D] 0] - 0.23}]
  set mx2 [expr {$mx1 + 0.26}]
  slab m1 vc [expr {$px2 - 0.1}] $py1 $jx2 $py2
  slab m1 vc $jx1 [expr {$::vc_bar - 0.1}] $jx2 $py2
  slab m1 vc $jx1 [expr {$::vc_bar - 0.1}] $mx2 [expr {$::vc_bar + 0.1}]
  lassign [pad Mmcp] ax1 ay1 ax2 ay2
  lassign [pad Mmcn] bx1 by1 bx2 by2
  slab m1 vc $mx1 $by1 $mx2 $ay2
  slab m1 vc $mx1 [lindex [column Mmcp D] 1] [expr {$ax1 + 0.05}] $ay2
  slab m1 vc [lindex [pad Mscn] 0] $by1 $bx2 $by2

  # mid: the master's gates and the balance capacitor, out to the link
  lassign [pad Mmp] ax1 ay1 ax2 ay2
  lassign [pad Mbal] bx1 by1 bx2 by2
  lassign [pad Mmn] cx1 cy1 cx2 cy2
  slab m1 mid [expr {$ax2 - 0.1}] $ay1 [expr {$bx1 + 0.1}] $ay2
  slab m1 mid $cx1 $cy1 $cx2 $ay2
  set xl [link_x mid]
  slab m1 mid [expr {$bx2 - 0.1}] $by1 [expr {$xl + 0.2}] $by2
  via {via1 via2 via3} $xl [expr {($by1 + $by2)/2.0}] mid 0.4 0.4

  # b1 and qb: each inverter's drains join left of its gates and reach the next gates
  foreach {first next net} {Mb1 Mb2 b1 Mb2 {} qb} {
    set x2 [expr {[lindex [pad ${first}p] 0] - 0.36}]
    set x1 [expr {$x2 - 0.26}]
    lassign [column ${first}p D] ax1 ay1 ax2 ay2
    lassign [column ${first}n D] bx1 by1 bx2 by2
    slab m1 $net $x1 $ay1 $ax2 $ay2
    slab m1 $net $x1 $by1 $bx2 $by2
    slab m1 $net $x1 $by1 $x2 $ay2
    foreach name [expr {$next eq "" ? {} : [list ${next}p ${next}n]}] {
      lassign [pad $name] px1 py1 px2 py2
      slab m1 $net $px1 $py1 $x2 $py2
    }
  }
  set ::qb_point [list [expr {($x1 + $x2)/2.0}] [expr {($by1 + $ay2)/2.0}]]
  via {via1 via2} {*}$::qb_point qb 0.4 0.4
}

# One comparator cell: the shared devices and the wiring of a real or a dummy cell. Both place the
# same device cell. A dummy ties every terminal to the rail of its well, so that LVS drops its devices
# as shorted dummies and the schematic keeps seven cells.
proc cell_wiring {cell dummy} {
  global devices nets drawn landings tied cluster
  set drawn {}
  array unset landings
  load $cell
  getcell rds_bcmp_devices child 0 0 parent 0 0
  jumpers $dummy
  foreach {name model w l x y side} $devices {
    if {$name in $cluster || $name in {Cvu Cvd}} continue
    lassign [lands_of $name] sd gate
    foreach term [dict keys [dict get $nets $name]] {
      set net [net_of $name $term $dummy]
      if {$model eq "rhigh"} {
        # Ends joined by jumpers to their neighbours need no strap
        if {$net in {upper1 upper2 upper3 lower1 lower2 lower3 mid}} continue
        if {[string match {R[tb]*} $name] && $term eq "T"} continue
        strap_bar $name $term $net $sd
      } elseif {$model eq "cmim"} {
        if {$term eq "top"} { cap_wiring $name $dummy }
      } else {
        if {[dict exists $tied $name] && $term in [dict get $tied $name]} continue
        # A dummy's switch gates go to the supply rails, since the gate rails carry signals
        set channel [expr {$term ne "G" ? $sd : $dummy && $gate eq "gates" ? "supply" : $gate}]
        strap_mos $name $term $net $channel
      }
    }
  }
  cluster_wiring $dummy
  vc_caps $dummy
  if {!$dummy} { tap_drop }
  links $dummy
  tracks
  ties
  tie_rails
  if {!$dummy} { labels }
  return [check $cell]
}

# Port labels of the cell
proc labels {} {
  foreach {text channel x} {vdd supply 23 vss supply 23 pd gates 23 trimb0 gates 23 trimb1 gates 23
      trimb2 gates 23 trimb3 gates 23 pdb lower 23} {
    set y [track_y $channel $text]
    box [um $x] [um $y] [um $x] [um $y]
    label $text c metal3
  }
  lassign $::qb_point x y
  box [um $x] [um $y] [um $x] [um $y]
  label qb c metal3
  set x [dict get $::tap_route x]
  box [um $x] [um 63.8] [um $x] [um 63.8]
  label tap c metal4
}

# The divider left of the cells; segment k joins tap k-1 to tap k, so taps alternate between the ends
proc ladder_net {k end} {
  if {$k == 0 || $k == 16} { return vss }
  set lower [expr {$k == 1 ? "vss" : "tap[expr {$k - 1}]"}]
  set upper [expr {$k == 15 ? "top" : "tap$k"}]
  return [expr {($k % 2) == ($end eq "T") ? $upper : $lower}]
}
proc divider {} {
  global ladder ladder_switch pin
  dict with ladder {
    # Column 0 and 16 are the dummies; column j holds segment 16 - j
    for {set j 0} {$j <= 16} {incr j} {
      set k [expr {16 - $j}]
      set xj [expr {$x + $pitch*$j}]
      device ladder$j rhigh $xj [expr {$y + $l/2.0}] [list w $w l $l bar 0 guard 0 vias 0]
      foreach end {T B} ye [list [expr {$y + $l + 0.28}] [expr {$y - 0.28}]] {
        set pin(ladder$j,$end) [list $xj $ye [ladder_net $k $end]]
      }
    }
    for {set j 0} {$j < 16} {incr j} {
      foreach end {T B} {
        lassign $pin(ladder$j,$end) xa ya na
        lassign $pin(ladder[expr {$j + 1}],$end) xb yb nb
        if {$na ne $nb} continue
        hline m1 $ya [expr {$xa - 0.98}] [expr {$xb + 0.98}] $na 0.2
        if {[string match tap* $na]} {
          set k [string range $na 3 end]
          set xm [expr {($xa + $xb)/2.0}]
          set yl [tap_line $k]
          via via1 $xm $ya $na 0.4 0.4
          vline m2 $xm $ya $yl $na 0.3
          via via2 $xm $yl $na 0.4 0.4
          set ::bus($k) $xm
        }
      }
    }
    # Dummies: both ends on vss through metal1 beside the bar, and up to the metal5 rail
    foreach j {0 16} side {-1.6 1.6} {
      set xs [expr {$x + $pitch*$j + $side}]
      lassign $pin(ladder$j,T) xj yt
      lassign $pin(ladder$j,B) xj yb
      vline m1 $xs $yb $yt vss 0.3
      foreach ye [list $yt $yb] { hline m1 $ye $xj $xs vss 0.2 }
      via {via1 via2 via3} $xs $yt vss 0.4 0.4
      vline m4 $xs $yt 63.4 vss 0.3
      via via4 $xs 63.4 vss 0.4 0.4
    }
  }
  # Top switch, its drains on metal2 above it and its sources below its gates
  dict with ladder_switch {
    device Mtop sg13_lv_pmos $x $y [list w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1]
    set dt [expr {$y + $w/2.0 + 0.095}]
    set yg [expr {$y - 1.125}]
    rect nwell [expr {$x - 3.2}] [expr {$yg - 2.4}] [expr {$x + 3.2}] [expr {$dt + 0.6}]
    tie_strip nsd nsc [list [expr {$x - 2.3}] [expr {$yg - 1.9}] [expr {$x + 2.3}] [expr {$yg - 1.5}]]
    hline m1 $yg [expr {$x - 1.7}] [expr {$x + 1.7}] pd 0.16
    for {set i 0} {$i <= $nf} {incr i} {
      set xs [expr {$x - 1.89 + 0.63*$i}]
      if {$i % 2 == 0} {
        via via1 $xs [expr {$dt - 0.25}] top 0.26 0.36
        vline m2 $xs [expr {$dt - 0.25}] [expr {$dt + 0.8}] top
      } else {
        via via1 $xs [expr {$y - $w/2.0 + 0.4}] vdd 0.26 0.36
        vline m2 $xs [expr {$y - $w/2.0 + 0.4}] [expr {$yg - 1.7}] vdd
      }
    }
    hline m2 [expr {$dt + 0.8}] [expr {$x - 1.89}] [expr {$x + 1.89}] top 0.4
    hline m2 [expr {$yg - 1.7}] [expr {$x - 2.3}] [expr {$x + 2.3}] vdd 0.4
    foreach xv [list [expr {$x - 2.0}] [expr {$x + 2.0}]] { via via1 $xv [expr {$yg - 1.7}] vdd 0.4 0.4 }
    # Drains to the top of segment 15, gates and sources down to the cells' rails
    lassign $pin(ladder1,T) xr yr
    via {via2} [expr {$x + 1.89}] [expr {$dt + 0.8}] top 0.4 0.4
    hline m3 [expr {$dt + 0.8}] [expr {$x + 1.89}] $xr top 0.4
    vline m3 $xr [expr {$dt + 0.8}] $yr top 0.4
    via {via1 via2} $xr $yr top 0.4 0.4
    via {via1 via2 via3} [expr {$x - 2.6}] $yg pd 0.4 0.4
    hline m1 $yg [expr {$x - 2.6}] [expr {$x - 1.7}] pd 0.16
    via {via2 via3} [expr {$x + 2.6}] [expr {$yg - 1.7}] vdd 0.4 0.4
    hline m2 [expr {$yg - 1.7}] [expr {$x + 2.3}] [expr {$x + 2.6}] vdd 0.4
    vline m4 [expr {$x - 2.6}] $yg [track_y gates pd] pd 0.3
    via via3 [expr {$x - 2.6}] [track_y gates pd] pd 0.4 0.4
    vline m4 [expr {$x + 2.6}] [expr {$yg - 1.7}] [track_y supply vdd] vdd 0.3
    via via3 [expr {$x + 2.6}] [track_y supply vdd] vdd 0.4 0.4
  }
}

# Tap capacitors over the cells, bottom plates on the metal5 vss rail, top plates up to the tap lines
proc tap_capacitors {} {
  global tap_cap top_edge
  dict with tap_cap {
    set half [expr {$w/2.0 + 0.6}]
    for {set k 1} {$k <= 14} {incr k} {
      set xc [expr {$x + $half + ($k - 1)*$pitch}]
      set yc [expr {$top_edge - $half}]
      device C$k cap_cmim $xc $yc [list w $w l $w]
      set yl [tap_line $k]
      rect m6 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] [expr {$yl + 1.0}]
      rect via5 [expr {$xc - 0.31}] [expr {$yl - 0.31}] [expr {$xc + 0.31}] [expr {$yl + 0.31}]
      rect m5 [expr {$xc - 0.6}] [expr {$yl - 0.6}] [expr {$xc + 0.6}] [expr {$yl + 0.6}] tap$k
      via {via4 via3} $xc $yl tap$k 0.4 0.4
      lappend ::bus_end($k) $xc
    }
  }
}

# Kit inverters for pdb and the trim complements, left of the first cell
proc inverters {} {
  global inverters
  dict with inverters {
    foreach i {0 1 2 3 4} input {pd trim0 trim1 trim2 trim3} output {pdb trimb0 trimb1 trimb2 trimb3} {
      set xi [expr {$x + 1.44*$i}]
      getcell sg13g2_inv_1 child 0 0 parent [um $xi] [um $y]
      identify x$output
      set xa [expr {$xi + 0.47}]
      set xy [expr {$xi + 0.97}]
      via via1 $xa [expr {$y + 1.685}] $input 0.26 0.33
      via via1 $xy [expr {$y + 1.69}] $output 0.26 0.36
      set rail [expr {$output eq "pdb" ? [track_y lower pdb] : [track_y gates $output]}]
      vline m2 $xy [expr {$y + 1.69}] $rail $output
      via via2 $xy $rail $output 0.26 0.36
      if {$input eq "pd"} {
        vline m2 $xa [expr {$y + 1.685}] [track_y gates pd] pd
        via via2 $xa [track_y gates pd] pd 0.26 0.36
      } else {
        set yp [expr {$y + 6.0 + 0.8*$i}]
        vline m2 $xa [expr {$y + 1.685}] $yp $input
        via via2 $xa $yp $input 0.4 0.4
        hline m3 $yp [expr {$xa - 0.6}] [expr {$xa + 0.2}] $input 0.4
        box [um [expr {$xa - 0.4}]] [um $yp] [um [expr {$xa - 0.4}]] [um $yp]
        label $input c metal3
        port make
        port class input
      }
    }
    # Row rails to the cells' supply rails
    set xe [expr {$x + 1.44*5}]
    hline m1 $y [expr {$x - 1.2}] $x vss 0.44
    hline m1 [expr {$y + 3.78}] [expr {$x - 2.0}] $x vdd 0.44
    foreach {net xv yr} [list vss [expr {$x - 1.0}] $y vdd [expr {$x - 1.8}] [expr {$y + 3.78}]] {
      via via1 $xv $yr $net 0.26 0.4
      vline m2 $xv $yr [track_y supply $net] $net
      via via2 $xv [track_y supply $net] $net 0.26 0.4
    }
  }
}

# Devices, wells and ties shared by every cell
load rds_bcmp_devices
draw_devices
wells
set problems 0
incr problems [cell_wiring rds_bcmp 0]
incr problems [cell_wiring rds_bcmp_dummy 1]

# The core: a dummy cell at each end, cells on taps 4 to 10 between them
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
set drawn {}
load rds_core
for {set j 0} {$j < $cells} {incr j} {
  set kind [expr {$j == 0 || $j == $cells - 1 ? "rds_bcmp_dummy" : "rds_bcmp"}]
  getcell $kind child 0 0 parent [um [expr {$j*$width}]] 0
  identify cell$j
}
divider
tap_capacitors
inverters
set left [expr {[dict get $ladder_switch x] - 5.0}]
set right [expr {$cells*$width}]
rect m5 $left 62.8 $right $top_edge vss
foreach {channel net} {gates pd supply vdd supply vss} {
  hline m3 [track_y $channel $net] $left 0 $net [expr {$channel eq "supply" ? 0.8 : 0.3}]
}
set xi [expr {[dict get $inverters x] - 2.5}]
foreach net {trimb0 trimb1 trimb2 trimb3} { hline m3 [track_y gates $net] $xi 0 $net }
hline m3 [track_y lower pdb] $xi 0 pdb
# The metal5 rail reaches the cells' vss through one link at the left
vline m4 [expr {$left + 0.6}] [track_y supply vss] 63.4 vss 0.3
via via3 [expr {$left + 0.6}] [track_y supply vss] vss 0.4 0.4
via via4 [expr {$left + 0.6}] 63.4 vss 0.4 0.4
# Cells' taps and the tap lines
for {set j 1} {$j < $cells - 1} {incr j} {
  set k [expr {$j + 3}]
  set xt [expr {$j*$width + [dict get $tap_route x]}]
  set yl [tap_line $k]
  vline m4 $xt $top_edge $yl tap$k 0.3
  via via3 $xt $yl tap$k 0.3 0.4
  lappend bus_end($k) $xt
  lassign $qb_point xq yq
  set xq [expr {$j*$width + $xq}]
  rect m3 [expr {$xq - 0.2}] [expr {$yq - 0.2}] [expr {$xq + 0.2}] [expr {$yq + 0.2}] qb$j
  box [um $xq] [um $yq] [um $xq] [um $yq]
  label qb[expr {$j - 1}] c metal3
  port make
  port class output
}
for {set k 1} {$k <= 14} {incr k} {
  set yl [tap_line $k]
  hline m3 $yl [expr {$bus($k) - 0.2}] [expr {[tcl::mathfunc::max {*}$bus_end($k)] + 0.2}] tap$k 0.4
}
foreach {text channel} {vdd supply vss supply pd gates} {
  box [um [expr {$left + 3.0}]] [um [track_y $channel $text]] [um [expr {$left + 3.0}]] [um [track_y $channel $text]]
  label $text c metal3
  port make
  port class [expr {$text eq "pd" ? "input" : "inout"}]
  if {$text ne "pd"} { port use [expr {$text eq "vdd" ? "power" : "ground"}] }
}
incr problems [check rds_core]
puts "WIRING CONFLICTS $problems"

load rds_core
select top cell
gds write $out/rds_core.magic.gds
lef write $out/rds_core.lef
quit -noprompt
