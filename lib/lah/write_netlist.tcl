# Write a kit netlist

# Run as "tclsh write_netlist.tcl KIT SOURCE PARAMS OUT".
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require lah

if {[llength $argv] != 4} {
    puts stderr "usage: write_netlist.tcl KIT SOURCE PARAMS OUT"
    exit 2
}
lassign $argv kit source params out
if {[catch {
    lah::kit $kit
    lah::netlist $source -params $params -out $out
} message]} {
    puts stderr $message
    exit 1
}
puts "wrote $out"
