# two pairs in one row whose heights differ by one grid step
set here [file dirname [file normalize [info script]]]
lah::pair in -dev pfet_01v8 -w 1.165 -l 0.13 -nf 4 -pattern ABBA -dummies 2
lah::guard in -ring ntap
lah::pair wide -dev pfet_01v8 -w 1.17 -l 0.13 -nf 4 -pattern ABBA -dummies 2
lah::guard wide -ring ntap
lah::block mixed -netlist [file join $here block_parity_mixed_$lah::kit.spice] -floorplan {{in wide}} -supplies vdd
