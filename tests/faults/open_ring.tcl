# Deliberate test bug: this planted fault cuts a guard ring of a built cell.
# It damages the copy that signoff plants it in, and lah::check must find it.

# Run as "tclsh tests/faults/open_ring.tcl KIT" from the project's root. It
# cuts the guard ring of pair in, its tap diffusion, contacts and metal, across
# the ring's top side in build/KIT/gds/in.gds, and leaves the call list and the
# call record as they are.
set layers {
    sky130 {65/44 66/44 67/20 67/44 68/20}
    sg13g2 {1/0 6/0 8/0}
}
set kit [lindex $argv 0]
set gds [file join build $kit gds in.gds]
if {![dict exists $layers $kit] || ![file exists $gds]} {
    puts stderr "open_ring: no built $gds on a known kit"
    exit 1
}
exec $env(PYTHON_EXE) tests/damage.py $gds in gap inner {*}[dict get $layers $kit] >@stdout 2>@stderr
