# pair between a transistor and a capacitor whose shared columns ask each matched group before the other
set here [file dirname [file normalize [info script]]]
lah::device md -dev nfet_01v8 -w 1 -l 0.5
lah::guard md -ring ptap
lah::pair in -dev nfet_01v8 -w 2 -l 0.5 -nf 2 -pattern ABBA -dummies 1
lah::guard in -ring ptap
lah::device c1 -dev cap_cmim -w 5 -l 5
lah::block pairloop -netlist [file join $here block_pairloop_$lah::kit.spice] -floorplan {{{md d in ga}} {in} {{c1 bottom in da}}} -supplies vss
