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
puts $handle "# load: instance, cell, output pin, load and max_capacitance in pF"
foreach row $loads {
  lassign $row name cell pin load limit
  puts $handle "load $name $cell $pin $load $limit"
}
puts $handle "instances [llength $loads]"
puts $handle "end"
close $handle
file rename -force $partial $out_path
