# Cell, flop and latch count of a synthesised block
yosys -import

set top     $::env(TOP)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set scratch $::env(SCRATCH)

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

set cells [count t:sg13g2_*]
set flops [count t:sg13g2_df* t:sg13g2_sdf*]
set latches [count t:sg13g2_dl*]
set ties [count t:sg13g2_tie*]
set other [count t:* t:sg13g2_* %d]
if {$other != 0} {
  error "$top has $other cells outside the kit"
}
puts "$top: $cells cells, $flops flops, $latches latches, $ties tie cells"
