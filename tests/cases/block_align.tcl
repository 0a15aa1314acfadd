# five transistors in three rows, one aligned to a cell of a later row that has an alignment of its own
set here [file dirname [file normalize [info script]]]
foreach name {xa xb xc xd xe} {
    lah::device $name -dev nfet_01v8 -w 1 -l 0.5
    lah::guard $name -ring ptap
}
lah::block align -netlist [file join $here block_align_$lah::kit.spice] -floorplan {{{xa d xb d}} {{xc d xd d} xb} {xe xd}} -supplies vss
