# Kit cells that the RTL instantiates by name keep their master and their nets. We record both, so
# that the check after the flow can compare.
source $::env(PROJECT_ROOT)/flow/kept.tcl
set block [ord::get_db_block]

# global_connect skips cells that are marked, so we connect the supplies first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set nets {}
set record [open $::env(KEPT_RECORD) w]
set handle [open $::env(KEPT_LIST)]
foreach line [split [string trim [read $handle]] "\n"] {
  if {$line eq ""} continue
  lassign $line name master
  set inst [$block findInst [kept_name $name]]
  if {$inst eq "NULL"} { error "kept instance $name not found after synthesis" }
  if {[[$inst getMaster] getName] ne $master} {
    error "kept instance $name is [[$inst getMaster] getName], the RTL has $master"
  }
  $inst setDoNotTouch 1
  puts $record [list instance [$inst getName] $master]
  foreach term [$inst getITerms] {
    set net [$term getNet]
    if {$net eq "NULL" || [$net getSigType] ni {SIGNAL CLOCK}} continue
    dict set nets [$net getName] $net
  }
}
close $handle
dict for {name net} $nets {
  $net setDoNotTouch 1
  puts $record [list net $name {*}[kept_connections $net]]
}
close $record
