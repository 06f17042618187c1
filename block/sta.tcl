# Timing of the routed register bank at one Liberty corner, for tools/block_report.py

proc block_setting {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    error "block/sta.tcl: set $name in the environment"
  }
  return [string trim $::env($name)]
}

proc block_readable {path} {
  if {![file readable $path]} {
    error "block/sta.tcl: cannot read $path"
  }
  return $path
}

proc block_captured {command} {
  sta::redirect_string_begin
  set code [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$code} {
    error $message
  }
  return $text
}

proc block_finite {what value} {
  if {![string is double -strict $value] || abs($value) >= 1e29} {
    error "block/sta.tcl: $what is $value, not a finite figure"
  }
  return $value
}

set results [block_setting BLOCK_RESULTS]
set corner [block_setting BLOCK_CORNER]
set liberty_files [block_setting BLOCK_LIBERTY]
set cells_path [block_readable [block_setting BLOCK_CELLS]]
set out_path [block_setting BLOCK_STA_OUT]

# inputs
foreach path $liberty_files {
  read_liberty [block_readable $path]
}
read_db [block_readable $results/6_final.odb]
read_sdc [block_readable $results/6_final.sdc]
read_spef [block_readable $results/6_final.spef]

# The timer keeps its unit scales in single precision.
if {abs([sta::time_ui_sta 1.0] / 1e-9 - 1) > 1e-6 || abs([sta::capacitance_ui_sta 1.0] / 1e-12 - 1) > 1e-6} {
  error "block/sta.tcl: the Liberty units are not ns and pF"
}

# Every driver must carry the routed parasitics, or its load would be the pins alone.
set annotation [block_captured {report_parasitic_annotation}]
foreach kind {unannotated {partially unannotated}} {
  if {![regexp "Found (\\d+) $kind drivers" $annotation -> count]} {
    error "block/sta.tcl: report_parasitic_annotation gave no count of $kind drivers"
  }
  if {$count != 0} {
    error "block/sta.tcl: $count $kind drivers after reading $results/6_final.spef"
  }
}

# slack
set setup_slack [block_finite "the worst setup slack" [worst_slack -max]]
set hold_slack [block_finite "the worst hold slack" [worst_slack -min]]
set setup_tns [block_finite "the setup total negative slack" [total_negative_slack -max]]
set hold_tns [block_finite "the hold total negative slack" [total_negative_slack -min]]

# clock arrival at the flip-flops, rising edge, late
set clock_pins [all_registers -clock_pins]
if {[llength $clock_pins] == 0} {
  error "block/sta.tcl: the block has no register clock pin"
}
set earliest ""
set latest ""
foreach pin $clock_pins {
  set name [get_full_name $pin]
  if {[llength [get_property $pin clocks]] == 0} {
    error "block/sta.tcl: no clock reaches $name"
  }
  set arrival [block_finite "the clock arrival at $name" [get_property $pin arrival_max_rise]]
  if {$earliest eq "" || $arrival < [lindex $earliest 0]} {
    set earliest [list $arrival $name]
  }
  if {$latest eq "" || $arrival > [lindex $latest 0]} {
    set latest [list $arrival $name]
  }
}

# clock path to the latest clock pin
# The cell arcs come from report_checks, and each arc's effective capacitance from report_dcalc,
# because the delay calculator looks the table up at that capacitance and not at the total load.
set latest_pin [get_pins [lindex $latest 1]]
set path_report [block_captured {report_checks -rise_from $latest_pin -path_delay max -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 6}]
set number {-?[0-9]+\.[0-9]+}
set edges {^ rise v fall}
set clock_source ""
set clock_path {}
set previous ""
set reached 0
set in_path 0
foreach line [split $path_report "\n"] {
  if {!$in_path} {
    set in_path [regexp {^-+$} [string trim $line]]
    continue
  }
  if {[regexp "^\\s*($number)\\s+($number)\\s+clock (\\S+) \\((rise|fall) edge\\)\$" $line -> delay time clock edge]} {
    set clock_edge $edge
    block_finite "the clock edge time" $time
  } elseif {[regexp "^\\s*($number)\\s+($number)\\s+clock source latency\$" $line -> delay time]} {
    set source_latency [block_finite "the clock source latency" $delay]
  } elseif {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\^|v)\\s+(\\S+)\\s+\\(in\\)\$" \
               $line -> cap slew delay time edge port]} {
    if {![info exists clock_edge] || ![info exists source_latency] || $clock_source ne ""} {
      error "block/sta.tcl: the clock path to [lindex $latest 1] starts at $port out of order"
    }
    # the port's delay is that of its driving cell in the constraints
    set clock_source [list $port [dict get $edges $edge] [expr {$source_latency + [block_finite "the delay of $port" $delay]}]]
    set previous [list port $port $slew $edge]
  } elseif {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\$" \
               $line -> slew delay time edge pin cell]} {
    if {[lindex $previous 0] ni {port output}} {
      error "block/sta.tcl: the clock path reaches $pin from no driver"
    }
    lappend clock_path [list wire [lindex $previous 1] $pin [block_finite "the wire delay to $pin" $delay]]
    set previous [list input $pin $slew $edge $cell]
    if {$pin eq [lindex $latest 1]} {
      if {abs($time - [lindex $latest 0]) > 1e-6} {
        error "block/sta.tcl: the clock path reaches $pin at $time ns, but its latency is [lindex $latest 0] ns"
      }
      set reached 1
      break
    }
  } elseif {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\$" \
               $line -> cap slew delay time edge pin cell]} {
    lassign $previous kind from_pin from_slew from_edge from_cell
    set inst [get_full_name [get_cells -of_objects [get_pins $pin]]]
    if {$kind ne "input" || $from_cell ne $cell || [get_full_name [get_cells -of_objects [get_pins $from_pin]]] ne $inst} {
      error "block/sta.tcl: the clock path reaches $pin from [lindex $previous 1], not from an input of $inst"
    }
    set from_port [get_property [get_pins $from_pin] lib_pin_name]
    set to_port [get_property [get_pins $pin] lib_pin_name]
    set dcalc [block_captured {report_dcalc -from [get_pins $from_pin] -to [get_pins $pin] -max -digits 6}]
    set heading "\n[string map {\\ \\\\ ^ \\^ . \\.} "$from_port $from_edge -> $to_port $edge"]\n"
    if {![regexp "$heading\(.*?\)\n\\.\\.\\.\\." $dcalc -> section]
        || ![regexp "Ceff=($number)" $section -> ceff]
        || ![regexp "input_net_transition = ($number)" $section -> dcalc_slew]
        || ![regexp "\nDelay = ($number)" $section -> dcalc_delay]} {
      error "block/sta.tcl: report_dcalc gave no effective capacitance, input transition and delay of $inst\
        $from_port $from_edge to $to_port $edge; it printed <$dcalc>"
    }
    if {abs($dcalc_delay - $delay) > 1e-6 || abs($dcalc_slew - $from_slew) > 1e-6} {
      error "block/sta.tcl: report_dcalc gives $inst a delay of $dcalc_delay ns at $dcalc_slew ns, but the clock path\
        gives $delay ns at $from_slew ns"
    }
    lappend clock_path [list arc $inst $cell $from_port $to_port [block_finite "the input transition of $from_pin" $from_slew] \
      [block_finite "the load of $pin" $cap] [block_finite "the effective capacitance of $pin" $ceff] \
      [block_finite "the delay of $inst" $delay] [dict get $edges $edge]]
    set previous [list output $pin $slew $edge]
  } else {
    error "block/sta.tcl: unparsed line in the clock path to [lindex $latest 1]: <$line>"
  }
}
if {!$reached || $clock_source eq "" || [llength $clock_path] < 3} {
  error "block/sta.tcl: report_checks gave no whole clock path to [lindex $latest 1]; it printed <$path_report>"
}

# load of each listed cell's output against its max_capacitance
set handle [open $cells_path]
set listed [split [string trim [read $handle]] "\n"]
close $handle
if {[llength $listed] == 0 || [lindex $listed 0] eq ""} {
  error "block/sta.tcl: $cells_path lists no cell"
}
foreach cell $listed {
  if {[get_lib_cells -quiet */$cell] eq ""} {
    error "block/sta.tcl: no Liberty file of $liberty_files holds $cell"
  }
}

set loads {}
foreach inst [[ord::get_db_block] getInsts] {
  set cell [[$inst getMaster] getName]
  if {$cell ni $listed} {
    continue
  }
  set outputs 0
  foreach iterm [$inst getITerms] {
    if {![$iterm isOutputSignal]} {
      continue
    }
    incr outputs
    set pin "[$inst getName]/[[$iterm getMTerm] getName]"
    set net [$iterm getNet]
    if {$net eq "NULL"} {
      error "block/sta.tcl: $pin drives no net"
    }
    set sta_net [get_nets -quiet [$net getName]]
    if {[llength $sta_net] != 1} {
      error "block/sta.tcl: the timer finds no single net [$net getName] on $pin"
    }
    set check [block_captured {report_check_types -max_capacitance -net $sta_net -verbose -digits 6}]
    if {![regexp {\nPin (\S+)} $check -> reported]
        || ![regexp {\nmax capacitance[ \t]+(\S+)} $check -> limit]
        || ![regexp {\ncapacitance[ \t]+(\S+)} $check -> load]} {
      error "block/sta.tcl: no max_capacitance check on $pin; the check printed <$check>"
    }
    if {$reported ne $pin} {
      error "block/sta.tcl: the max_capacitance check of net [$net getName] is on $reported, not on $pin"
    }
    lappend loads [list [$inst getName] $cell [[$iterm getMTerm] getName] \
      [block_finite "the load of $pin" $load] [block_finite "the max_capacitance of $pin" $limit]]
  }
  if {$outputs != 1} {
    error "block/sta.tcl: [$inst getName] ($cell) has $outputs outputs, not one"
  }
}
if {[llength $loads] == 0} {
  error "block/sta.tcl: no instance of [join $listed {, }] in $results/6_final.odb"
}

# Written whole under a second name and then renamed, so that a failed run leaves no partial file.
set partial $out_path.partial
set handle [open $partial w]
puts $handle "# Written by block/sta.tcl from $results at $corner"
puts $handle "corner $corner"
puts $handle [format "setup_slack_ns %.6f" $setup_slack]
puts $handle [format "setup_tns_ns %.6f" $setup_tns]
puts $handle [format "hold_slack_ns %.6f" $hold_slack]
puts $handle [format "hold_tns_ns %.6f" $hold_tns]
puts $handle "clock_pins [llength $clock_pins]"
puts $handle [format "clock_latency_min_ns %.6f" [lindex $earliest 0]]
puts $handle "clock_latency_min_pin [lindex $earliest 1]"
puts $handle [format "clock_latency_max_ns %.6f" [lindex $latest 0]]
puts $handle "clock_latency_max_pin [lindex $latest 1]"
puts $handle [format "clock_skew_ns %.6f" [expr {[lindex $latest 0] - [lindex $earliest 0]}]]
puts $handle "# clock path to clock_latency_max_pin: clock port, its edge, and the source latency with the port's driving cell in ns"
puts $handle "clock_source [lindex $clock_source 0] [lindex $clock_source 1] [format %.6f [lindex $clock_source 2]]"
puts $handle "# wire: from pin, to pin and delay in ns; arc: instance, cell, from pin, to pin, input transition in ns,"
puts $handle "# total and effective load in pF, delay in ns and output edge"
foreach step $clock_path {
  if {[lindex $step 0] eq "wire"} {
    lassign $step kind from to delay
    puts $handle [format "clock_wire %s %s %.6f" $from $to $delay]
  } else {
    lassign $step kind inst cell from to slew cap ceff delay edge
    puts $handle [format "clock_arc %s %s %s %s %.6f %.6f %.6f %.6f %s" $inst $cell $from $to $slew $cap $ceff $delay $edge]
  }
}
puts $handle "# load: instance, cell, output pin, load and max_capacitance in pF"
foreach row $loads {
  lassign $row name cell pin load limit
  puts $handle "load $name $cell $pin $load $limit"
}
puts $handle "instances [llength $loads]"
puts $handle "end"
close $handle
file rename -force $partial $out_path
