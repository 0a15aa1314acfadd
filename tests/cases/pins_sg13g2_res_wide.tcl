# SG13G2 widest resistor unit abstract

# Copied from sg13g2/abstracts/lah_rppd_w8_l15p14.tcl, written by
# make example-sg13g2 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::resarray r -dev rppd -unit 500 -w 8 -taps {1 3} -dummies 3
# lah::guard r -ring ptap
body {0 0 8000 15140} bottom {20 -430 7980 -130} top {20 15270 7980 15570} m1 {20 -430 7980 15570} ext {-200 -610 8200 15750}
