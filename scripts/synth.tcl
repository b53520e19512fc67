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

# No FSM recoding: rds_ctrl's state codes are chosen for the rising-pd race
synth -top $top -flatten -nofsm
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
techmap -map [file join [file dirname [info script]] unbuffer.v]
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format _
opt_clean -purge
check -assert -noinit
tee -o $output.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
