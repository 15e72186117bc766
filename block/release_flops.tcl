# Release the retention flops for clock tree synthesis

# CTS moves each flop's CLK pin from the root net onto a buffer's net, which a dont_touch
# instance refuses (ODB-0370). POST_CTS_TCL runs keep_cells.tcl again to restore the mark.
set block [ord::get_db_block]
set released 0
foreach inst [$block getInsts] {
  if {[string match "kimira__rdfxtp_*" [[$inst getMaster] getName]]} {
    unset_dont_touch [get_cells [$inst getName]]
    incr released
  }
}
if {$released == 0} {
  error "no retention flop in the block"
}
puts "Released $released retention flops for clock tree synthesis"
