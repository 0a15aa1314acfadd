# String tap left unused
set here [file dirname [file normalize [info script]]]
lah::resarray fb -dev rppd -unit 2k -taps {1 3 7} -dummies 1
lah::guard fb -ring ptap
lah::device sw -dev nfet_01v8 -w 1 -l 0.5
lah::guard sw -ring ptap
lah::block tapfree -netlist [file join $here block_tap_unused_$lah::kit.spice] -floorplan {{fb sw}} -supplies vss
