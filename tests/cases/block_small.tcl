# small block: a pair, a mirror and a device
set here [file dirname [file normalize [info script]]]
lah::pair in -dev nfet_01v8 -w 2 -l 0.5 -nf 2 -pattern ABBA -dummies 1
lah::guard in -ring ptap
lah::mirror tail -dev nfet_01v8 -ratio 1:2 -w 2 -l 1 -centroid
lah::guard tail -ring ptap
lah::device ld -dev pfet_01v8 -w 2 -l 0.5 -nf 2
lah::guard ld -ring ntap
lah::block small -netlist [file join $here block_small_$lah::kit.spice] -floorplan {{ld tail} {in}}
