set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
# FLOW_RESULTS and FLOW_SDC come from benches/flow.sh
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_clock_properties

proc slack_of {args} {
  sta::redirect_string_begin
  report_checks {*}$args -digits 4
  set text [sta::redirect_string_end]
  if { ![regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $text -> slack] } { return "" }
  # a D that arrives while LE is high borrows time (slack 0): its margin to LE falling
  # is the borrow left, max time borrow - actual time borrow
  if { [regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
       && [regexp {actual time borrow\s+(-?[0-9.]+)} $text -> used] } {
    set slack [expr {$slack + $most - $used}]
  }
  return $slack
}

# a latch is a cell with a register clock pin (GATE); its other inputs are its data
set untimed 0
set data {}
foreach inst [get_cells *] {
  set pins [get_pins -of_objects $inst]
  set gates {}
  foreach pin $pins {
    if { [get_property $pin is_register_clock] } { lappend gates $pin }
  }
  if { $gates eq "" } { continue }
  incr latches
  foreach pin $pins {
    if { [get_property $pin direction] ne "input" } { continue }
    set name [get_full_name $pin]
    if { $pin in $gates } {
      if { [llength [get_property $pin clocks]] == 0 } {
        puts "sta: untimed gate $name, no clock"
        incr untimed
      }
    } elseif { [get_property $pin slack_max] eq "INF" || [get_property $pin slack_min] eq "INF" } {
      puts "sta: untimed data $name, no setup or hold check"
      incr untimed
    } else {
      lappend data $pin
    }
  }
}
puts "sta: $latches latches"

foreach corner {slow fast} {
  set setup {}
  set hold {}
  foreach pin $data {
    foreach edge {-rise_to -fall_to} {
      foreach {check delay} {setup max hold min} {
        set slack [slack_of -path_delay $delay -corner $corner $edge $pin]
        if { $slack eq "" } { error "no $check path to [get_full_name $pin] ($edge) at $corner" }
        lappend $check [list $slack "[get_full_name $pin] $edge"]
      }
    }
  }
  foreach check {setup hold} {
    lassign [lindex [lsort -real -index 0 [set $check]] 0] slack where
    puts "sta: $corner $check [format %.4f $slack] at $where"
  }
}
report_check_types -min_pulse_width -verbose
puts "sta: untimed $untimed"
