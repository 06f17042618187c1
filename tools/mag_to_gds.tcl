# Reads one .mag file and writes its GDS, for tools/check_mag.py. Magic runs it as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/mag_to_gds.tcl
# with WD_MAG (the .mag file) and WD_GDS (the GDS to write) in the environment.

proc finish {code} {
    puts stdout "mag_to_gds: exit $code"
    quit -noprompt
}

set mag $::env(WD_MAG)
set gds $::env(WD_GDS)

# Magic would make an empty cell of a missing file, or find a kit cell of the same name on its path.
if {![file isfile $mag] || ![file readable $mag]} {
    puts stdout "mag_to_gds: cannot read $mag"
    finish 1
}

puts stdout "mag_to_gds: loading $mag"
if {[catch {load [file rootname [file normalize $mag]]} message]} {
    puts stdout "mag_to_gds: load failed: $message"
    finish 1
}
if {[catch {gds write $gds} message]} {
    puts stdout "mag_to_gds: gds write failed: $message"
    finish 1
}
puts stdout "mag_to_gds: wrote $gds"
finish 0
