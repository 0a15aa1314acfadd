# string and device of res_xhigh_po beside a device of res_high_po
set here [file dirname [file normalize [info script]]]
lah::resarray rs -dev res_xhigh_po -unit 2k -taps {1 2} -dummies 1
lah::guard rs -ring ptap
lah::device rx -dev res_xhigh_po -unit 5k
lah::guard rx -ring ptap
lah::device rh -dev res_high_po -unit 2k
lah::guard rh -ring ptap
lah::block rmix -netlist [file join $here block_res_sky130.spice] -floorplan {{rx rh} {rs}} -supplies vss
