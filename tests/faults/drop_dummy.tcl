# Deliberate test bug: this planted fault deletes a dummy from a built cell.
# It damages the copy that signoff plants it in, and lah::check must find it.

# Run as "tclsh tests/faults/drop_dummy.tcl KIT" from the project's root. It
# deletes the leftmost unit finger of pair in, the first of its dummies, from
# build/KIT/gds/in.gds and leaves the call list and the call record as they are.
set kit [lindex $argv 0]
set gds [file join build $kit gds in.gds]
if {![file exists $gds]} {
    puts stderr "drop_dummy: no built $gds"
    exit 1
}
exec $env(PYTHON_EXE) tests/damage.py $gds in drop 0 >@stdout 2>@stderr
