# The clock tree and the fanout nets are the RTL's instances of the listed cells (ours, or the
# kit's in the comparison block), so the resizer keeps them. Their nets are held after the
# floor plan's remove_buffers has taken out what synthesis put behind them (block/dont_touch_nets.tcl).
set handle [open $::env(BLOCK_RTL)/cells.txt]
set listed [split [string trim [read $handle]] "\n"]
close $handle
set our_instances {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] ni $listed} {
    continue
  }
  lappend our_instances [$inst getName]
}
if {[llength $our_instances] == 0} {
  error "no instance of [join $listed {, }] in the synthesised netlist"
}
# global_connect skips dont_touch instances, so their supplies are joined here first
foreach {net pin kind} {VDD VPWR -power VDD VPB -power VSS VGND -ground VSS VNB -ground} {
  add_global_connection -net $net -inst_pattern {.*} -pin_pattern "^${pin}\$" $kind
}
global_connect
set_dont_touch [get_cells $our_instances]
puts "widedrive: [llength $our_instances] instances dont_touch"
