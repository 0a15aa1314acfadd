# SG13G2 narrowest resistor unit abstract

# Copied from sg13g2/abstracts/lah_rppd_w0p5_l1p695.tcl, written by
# make example-sg13g2 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::resarray r -dev rppd -unit 1k -w 0.5 -taps {1 2 4} -dummies 0
# lah::guard r -ring ptap
body {0 0 500 1695} bottom {20 -430 480 -130} top {20 1825 480 2125} m1 {20 -430 480 2125} ext {-200 -610 700 2305}
