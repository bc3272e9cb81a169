foreach inst $::flow_kept {
  $inst setDoNotTouch 1
}
puts "dont_touch: [llength $::flow_kept] cells kept"
