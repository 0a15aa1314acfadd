# SKY130 widest resistor unit abstract

# Copied from sky130/abstracts/lah_res_high_po_5p73_l0p55.tcl, written by
# make example-sky130 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::resarray r -dev res_high_po -unit 104 -w 5.73 -taps {1 1.41 2 2.82 4 5.62 8} -dummies 2
# lah::guard r -ring ptap
body {-2865 -275 2865 275} bottom {-2845 -2295 2845 -250} top {-2845 250 2845 2295} m1 {-2845 -2295 2845 2295} ext {-3065 -2555 3065 2555}
