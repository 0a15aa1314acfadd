# Deliberate test bug: this planted fault cuts or shorts a trunk of the routed VGA.
# It damages the copy that signoff plants it in, and LVS must find it.

# Run as "tclsh tests/faults/damage_block.tcl KIT cut|short" from the
# project's root. It damages build/KIT/gds/vga.gds in place and leaves the
# call list, the schematic and the block record as they are. The cut splits
# the longest signal trunk between two of its vias, and the short joins two
# signal trunks of neighbouring tracks.
lassign $argv kit mode
set gds [file join build $kit gds vga.gds]
if {[llength $argv] != 2 || $mode ni {cut short}} {
    puts stderr "usage: tclsh tests/faults/damage_block.tcl KIT cut|short"
    exit 1
}
if {![file exists $gds]} {
    puts stderr "damage_block: no built $gds"
    exit 1
}
exec $env(PYTHON_EXE) tests/damage_block.py $gds vga $kit $mode >@stdout 2>@stderr
