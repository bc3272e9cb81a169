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
  # a D that arrives while a latch is open borrows time (slack 0): its margin to the closing
  # edge (LE falling or PD rising) is the borrow left, max time borrow - actual time borrow
  if { [regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
       && [regexp {actual time borrow\s+(-?[0-9.]+)} $text -> used] } {
    set slack [expr {$slack + $most - $used}]
  }
  return $slack
}

# the input ports behind a pin, through combinational cells and the clock tree
proc ports_into {pin} {
  set net [get_nets -of_objects $pin]
  set found [get_ports -quiet -of_objects $net]
  foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
    foreach input [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"] {
      lappend found {*}[ports_into $input]
    }
  }
  return [lsort -unique $found]
}

set clock_of [dict create]
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    dict set clock_of [get_full_name $source] [get_name $clock]
  }
}

# a latch is a cell with a register clock pin (GATE); its other inputs are its data. A gate is
# timed only when every port that reaches it (le and pd through their gate cell) is a clock
# that arrives there, since pd as a plain input would leave the gate timed by le alone.
set untimed 0
set latches 0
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
      set arriving [lmap clock [get_property $pin clocks] { get_name $clock }]
      if { $arriving eq "" } {
        puts "sta: untimed gate $name, no clock"
        incr untimed
      }
      foreach port [ports_into $pin] {
        set port_name [get_full_name $port]
        if { ![dict exists $clock_of $port_name] } {
          puts "sta: untimed gate $name, $port_name is no clock"
          incr untimed
        } elseif { [dict get $clock_of $port_name] ni $arriving } {
          puts "sta: untimed gate $name, clock [dict get $clock_of $port_name] does not arrive"
          incr untimed
        }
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

# each data pin against each clock, so that the paths closed by pd rising are in the figures
# as well as those closed by le falling
foreach corner {slow fast} {
  set setup {}
  set hold {}
  foreach clock [all_clocks] {
    set clock_name [get_name $clock]
    set clock_setup {}
    set clock_hold {}
    foreach pin $data {
      foreach edge {-rise_to -fall_to} {
        foreach {check delay} {setup max hold min} {
          set slack [slack_of -path_delay $delay -corner $corner -from $clock $edge $pin]
          if { $slack eq "" } {
            error "no $check path from $clock_name to [get_full_name $pin] ($edge) at $corner"
          }
          lappend clock_$check [list $slack "[get_full_name $pin] $edge from $clock_name"]
        }
      }
    }
    foreach check {setup hold} {
      lassign [lindex [lsort -real -index 0 [set clock_$check]] 0] slack where
      puts "sta: $corner $check $clock_name [format %.4f $slack] at $where"
      lappend $check {*}[set clock_$check]
    }
  }
  foreach check {setup hold} {
    lassign [lindex [lsort -real -index 0 [set $check]] 0] slack where
    puts "sta: $corner $check [format %.4f $slack] at $where"
  }
}

# pd to the switch lines, against the SDC's max delay
set lines [get_ports {sw[*] sw_n[*]}]
foreach corner {slow fast} {
  set slack [slack_of -path_delay max -corner $corner -from [get_ports pd] -to $lines]
  if { $slack eq "" } { error "no constrained path from pd to the switch lines at $corner" }
  puts "sta: $corner pd to lines, slack [format %.4f $slack]"
}

report_check_types -min_pulse_width -verbose
puts "sta: untimed $untimed"
