# pair over a capacitor whose top is gate B, the top's pin in the column of the pair's source
set here [file dirname [file normalize [info script]]]
lah::pair in -dev nfet_01v8 -w 2 -l 0.5 -nf 2 -pattern ABBA -dummies 1
lah::guard in -ring ptap
lah::device c1 -dev cap_cmim -w 5 -l 5
lah::block paircap -netlist [file join $here block_paircap_$lah::kit.spice] -floorplan {{{in s c1 top}} {c1}} -supplies vss
