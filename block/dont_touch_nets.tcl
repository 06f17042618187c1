# Nets that our instances drive, held so that the resizer buffers none of them
set our_nets {}
foreach inst [[ord::get_db_block] getInsts] {
  if {![$inst isDoNotTouch]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] ne "NULL"} {
      lappend our_nets [[$iterm getNet] getName]
    }
  }
}
if {[llength $our_nets] == 0} {
  error "no net driven by a dont_touch instance"
}
set_dont_touch [get_nets $our_nets]
puts "widedrive: [llength $our_nets] nets dont_touch"
