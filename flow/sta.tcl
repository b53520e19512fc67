# Timing of one routed block, or of the assembled logic with rds_retain, at one corner
set design $::env(STA_DESIGN)
set work $::env(STA_WORK)
set out $::env(STA_OUT)
set blocks {rds_ctrl rds_recover rds_encoder rds_keep}

proc results {block} {
  return $::work/$block/results/ihp-sg13g2/$block/base
}

read_liberty $::env(STA_LIBERTY)
if {$design eq "rds_top"} {
  # rds_retain's bits from their own Liberty, written from the block's transistor bench
  read_liberty $::env(STA_RETAIN_LIBERTY)
  foreach block $blocks {
    read_verilog [results $block]/6_final.v
  }
  read_verilog $work/rds_logic.v
  read_verilog flow/rds_retain.v
  read_verilog flow/rds_top.v
  link_design rds_top
  foreach block $blocks instance {logic/ctrl logic/recovery logic/encoder logic/keep} {
    read_spef -path $instance [results $block]/6_final.spef
  }
} else {
  read_verilog [results $design]/6_final.v
  link_design $design
  read_spef [results $design]/6_final.spef
}

set ::clock_tree_built 1
source flow/$design.sdc

report_parasitic_annotation > $out/annotation.rpt
check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 20 -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $out/max.rpt
report_checks -path_delay min -group_path_count 20 -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $out/min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 > $out/electrical.rpt
report_check_types -min_pulse_width -violators -digits 3 > $out/pulse_width.rpt
report_clock_latency -digits 3 > $out/latency.rpt

# Worst slack over the worst path to every endpoint. A latch that borrows shows a slack of 0, so
# we add back the borrow it has left, as its margin to the closing edge.
proc worst_slack {path_delay file} {
  report_checks -path_delay $path_delay -group_path_count 1000000 -endpoint_path_count 1 \
    -format full -digits 4 > $file
  set handle [open $file]
  set worst ""
  set slack ""
  set limit ""
  set count 0
  foreach line [split [read $handle] "\n"] {
    if {[regexp {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $line -> value]} {
      if {$slack ne ""} { set worst [lowest $worst $slack] }
      set slack $value
      incr count
    } elseif {[regexp {^\s*max time borrow\s+(-?[0-9.]+)} $line -> limit]} {
    } elseif {[regexp {^\s*actual time borrow\s+(-?[0-9.]+)} $line -> borrowed]} {
      if {$borrowed > 0} { set slack [expr {$slack + $limit - $borrowed}] }
    }
  }
  close $handle
  if {$slack ne ""} { set worst [lowest $worst $slack] }
  if {$count == 0} {
    if {[llength [all_registers]]} { error "no constrained $path_delay paths" }
    return {none 0}
  }
  return [list $worst $count]
}

proc violators {file} {
  set handle [open $file]
  set count [regexp -all {\(VIOLATED\)} [read $handle]]
  close $handle
  return $count
}

proc lowest {worst value} {
  if {$worst eq "" || $value < $worst} { return $value }
  return $worst
}

lassign [worst_slack max $out/setup_endpoints.rpt] setup setup_count
lassign [worst_slack min $out/hold_endpoints.rpt] hold hold_count

# The parsed figures against the timer's own worst slack
set timer_setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set timer_hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
if {$setup_count && $setup < $timer_setup - 0.001} { error "setup $setup below the timer's $timer_setup" }
if {$hold_count && abs($hold - $timer_hold) > 0.001} { error "hold $hold differs from the timer's $timer_hold" }

set handle [open $out/figures.txt w]
foreach {name value count} [list setup $setup $setup_count hold $hold $hold_count] {
  if {$count} { set value [format %.3f $value] }
  puts $handle "$name $value $count"
}
puts $handle "electrical [violators $out/electrical.rpt]"
puts $handle "pulse_width [violators $out/pulse_width.rpt]"
close $handle
