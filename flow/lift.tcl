# the clock tree builder stops on a don't-touch cell (ODB-0370) and global_connect passes
# one by, leaving its supply pins open in the netlist: lift the mark for this step alone
set ::flow_kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend ::flow_kept $inst
    $inst setDoNotTouch 0
  }
}
