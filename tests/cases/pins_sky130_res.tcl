# SKY130 narrowest resistor unit abstract

# Copied from sky130/abstracts/lah_res_xhigh_po_0p35_l0p57.tcl, written by
# make example-sky130 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::resarray r -dev rppd -unit 4k -w 0.35 -taps {1 2 4} -dummies 0
# lah::guard r -ring ptap
body {-175 -285 175 285} bottom {-125 -2335 125 -230} top {-125 230 125 2335} m1 {-125 -2335 125 2335} ext {-635 -2565 635 2565}
