# Pair beside a taller capacitor
set here [file dirname [file normalize [info script]]]
lah::pair in -dev pfet_01v8 -w 1.165 -l 0.13 -nf 4 -pattern ABBA -dummies 2
lah::guard in -ring ntap
lah::device c1 -dev cap_mim_m3_1 -w 3.94 -l 4.96 -count 4
lah::block parity -netlist [file join $here block_parity_$lah::kit.spice] -floorplan {{in c1}} -supplies vdd
