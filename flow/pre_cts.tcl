# rds_keep's strobe clocks reach its clamps through kept nets, which must get no tree. The SDC
# brings them back after the tree.
foreach clock [all_clocks] {
  if {[get_name $clock] ne "clk"} {
    delete_clock $clock
  }
}
