# Deliberate test bug: this planted fault sets the example's kits to nokit.
# It damages the copy that signoff plants it in, and make example must fail.

# Run as "tclsh tests/faults/nokit.tcl" from the project's root. It edits the
# Makefile's list of kits, so make example runs the call list on kit nokit,
# and leaves the call list as it is.
set handle [open Makefile]
set text [read $handle]
close $handle
if {![regsub -line {^KITS := .*$} $text {KITS := nokit} text]} {
    puts stderr "nokit: the Makefile has no KITS line"
    exit 1
}
set handle [open Makefile w]
puts -nonewline $handle $text
close $handle
puts "nokit: the Makefile's KITS is now nokit"
