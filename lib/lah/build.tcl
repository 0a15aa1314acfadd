# Build a call list on one kit

# Run as "tclsh build.tcl KIT CALLS FOLDER", or inside magic with LAH_ARGS
# holding the same three words, because magic reads no script arguments.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
package require lah

if {[info exists ::env(LAH_ARGS)]} {
    set arguments $::env(LAH_ARGS)
} else {
    set arguments $argv
}
if {[llength $arguments] != 3} {
    puts stderr "usage: build.tcl KIT CALLS FOLDER"
    exit 2
}
lassign $arguments kit calls folder

if {[catch {lah::kit $kit; lah::build $calls $folder} message]} {
    puts stderr $message
    exit 1
}
exit 0
