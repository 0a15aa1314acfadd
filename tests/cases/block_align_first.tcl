# String aligned first in its row
set here [file dirname [file normalize [info script]]]
lah::device sw -dev nfet_01v8 -w 1 -l 0.5
lah::guard sw -ring ptap
lah::resarray fb -dev rppd -unit 2k -taps {1 2} -dummies 1
lah::guard fb -ring ptap
lah::block first -netlist [file join $here block_align_first_$lah::kit.spice] -floorplan {{sw} {{fb vfb sw g}}} -supplies vss
