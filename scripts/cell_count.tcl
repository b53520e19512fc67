# Cell, flop and latch count of a synthesised block, and its Liberty leakage
yosys -import

set top     $::env(TOP)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set scratch $::env(SCRATCH)
set leakage_liberty $::env(LEAKAGE_LIBERTY)
# ff, 1.32 V, 105 C against the slow 1.08 V 125 C Liberty, from the measured first-cut controller
set leakage_factor 17

read_liberty -lib $liberty
read_verilog $netlist
hierarchy -check -top $top

proc count {args} {
  global scratch
  tee -q -o $scratch select -count {*}$args
  set handle [open $scratch]
  set text [read $handle]
  close $handle
  if {![regexp {(\d+) objects} $text -> number]} {
    error "no count for $args"
  }
  return $number
}

# cell_leakage_power of every cell of a Liberty file, in pW
proc read_leakage {path} {
  set handle [open $path]
  set lines [split [read $handle] "\n"]
  close $handle
  set leakage [dict create]
  set unit ""
  set cell ""
  foreach line $lines {
    if {[regexp {leakage_power_unit\s*:\s*"?([0-9a-zA-Z]+)"?} $line -> unit_text]} {
      set unit $unit_text
    } elseif {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> name]} {
      set cell $name
    } elseif {$cell ne "" && ![dict exists $leakage $cell] &&
              [regexp {^\s*cell_leakage_power\s*:\s*([0-9.eE+-]+)} $line -> value]} {
      dict set leakage $cell $value
    }
  }
  if {$unit ne "1pW"} {
    error "$path: leakage unit is '$unit', not 1pW"
  }
  if {[dict size $leakage] == 0} {
    error "$path: no cell_leakage_power"
  }
  return $leakage
}

set cells [count t:sg13g2_*]
set flops [count t:sg13g2_df* t:sg13g2_sdf*]
set latches [count t:sg13g2_dl*]
set ties [count t:sg13g2_tie*]
set other [count t:* t:sg13g2_* %d]
if {$other != 0} {
  error "$top: $other cells outside the kit"
}

set leakage [read_leakage $leakage_liberty]
set total 0.0
set counted 0
dict for {type value} $leakage {
  set number [count t:$type]
  set counted [expr {$counted + $number}]
  set total [expr {$total + $number * $value}]
}
if {$counted != $cells} {
  error "$top: [expr {$cells - $counted}] cells have no leakage in $leakage_liberty"
}
puts [format "%s: %d cells, %d flops, %d latches, %d tie cells, Liberty leakage %.0f pW at slow 1.08 V 125 C, x%d: %.1f nA" \
        $top $cells $flops $latches $ties $total $leakage_factor \
        [expr {$total * $leakage_factor / 1.08 / 1000.0}]]
