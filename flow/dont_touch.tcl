# every cell of the gate netlist stays as simulated; the flow may only add cells
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
}
puts "dont_touch: [llength [[ord::get_db_block] getInsts]] cells"
