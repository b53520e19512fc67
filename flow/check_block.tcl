# Kept cells and antennas of one routed block
source flow/kept.tcl
read_db $::env(BLOCK_RESULTS)/6_final.odb
set block [ord::get_db_block]

set changes 0
set kept 0
set handle [open $::env(KEPT_RECORD)]
foreach line [split [string trim [read $handle]] "\n"] {
  if {$line eq ""} continue
  set kind [lindex $line 0]
  set name [lindex $line 1]
  if {$kind eq "instance"} {
    incr kept
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
      puts "kept instance $name is gone"
      incr changes
    } elseif {[[$inst getMaster] getName] ne [lindex $line 2] || ![$inst isDoNotTouch]} {
      puts "kept instance $name is now [[$inst getMaster] getName], dont_touch [$inst isDoNotTouch]"
      incr changes
    }
  } else {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
      puts "kept net $name is gone"
      incr changes
    } elseif {[kept_connections $net] ne [lrange $line 2 end]} {
      puts "kept net $name now joins [kept_connections $net]"
      incr changes
    }
  }
}
close $handle

set antennas [check_antennas -report_file $::env(BLOCK_OUT)/antennas.rpt]

set handle [open $::env(BLOCK_OUT)/block.txt w]
puts $handle "kept $kept"
puts $handle "kept_changes $changes"
puts $handle "antennas $antennas"
close $handle
