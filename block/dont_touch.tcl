# The clock tree and the fanout nets are the RTL's instances of the listed cells (ours, or the
# kit's in the comparison block), so the resizer keeps them and buffers none of their nets.
set handle [open $::env(BLOCK_RTL)/cells.txt]
set listed [split [string trim [read $handle]] "\n"]
close $handle
set our_instances {}
set our_nets {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] ni $listed} {
    continue
  }
  lappend our_instances [$inst getName]
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] ne "NULL"} {
      lappend our_nets [[$iterm getNet] getName]
    }
  }
}
if {[llength $our_instances] == 0} {
  error "no instance of [join $listed {, }] in the synthesised netlist"
}
set_dont_touch [get_cells $our_instances]
set_dont_touch [get_nets $our_nets]
puts "widedrive: [llength $our_instances] instances and [llength $our_nets] nets dont_touch"
