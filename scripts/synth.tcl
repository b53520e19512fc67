# Yosys synthesis of one logic block onto the SG13G2 standard cells
yosys -import

set top     $::env(TOP)
set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)

# Cells that the kit's Liberty or the flow's platform keeps out
set dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2 sg13g2_sdfbbp_1
              sg13g2_antennanp sg13g2_decap_* sg13g2_fill_*}
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/$top.sv --top $top
hierarchy -check -top $top

# Kit cells that the RTL instantiates by name, which must come through unchanged
proc kit_instances {scratch} {
  tee -q -o $scratch select -list t:sg13g2_*
  set handle [open $scratch]
  set text [string trim [read $handle]]
  close $handle
  set names {}
  if {$text ne ""} {
    set names [lsort [split $text "\n"]]
  }
  file delete $scratch
  return $names
}
set instantiated [kit_instances $output.cells]

# No FSM recoding, so that rds_ctrl's state flops keep the codes of the RTL, which benches force by name
synth -top $top -flatten -nofsm
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
techmap -map [file join [file dirname [info script]] unbuffer.v] t:sg13g2_buf_1 a:keep %d
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format _
opt_clean -purge
# Flops and latches named after their outputs, for benches that force them with .ic
yosys rename -wire -suffix _reg t:sg13g2_df* t:sg13g2_sdf* t:sg13g2_dl*
check -assert -noinit
set kept [kit_instances $output.cells]
foreach name $instantiated {
  if {[lsearch -exact $kept $name] < 0} {
    error "$top: instantiated cell $name did not survive synthesis"
  }
}
puts "$top: [llength $instantiated] instantiated kit cells kept"
tee -o $output.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
