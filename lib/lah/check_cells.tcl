# Check built cells on one kit

# Run as "tclsh check_cells.tcl KIT FOLDER [CELL ...]".
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require lah

if {[llength $argv] < 2} {
    puts stderr "usage: check_cells.tcl KIT FOLDER \[CELL ...\]"
    exit 2
}
set cells [lassign $argv kit folder]

if {[catch {lah::kit $kit; lah::check -build $folder {*}$cells} message]} {
    puts stderr $message
    exit 1
}
puts "lah::check: [llength $message] cells clean on $kit"
exit 0
