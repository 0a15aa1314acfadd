# SG13G2 smallest NMOS unit abstract

# Copied from sg13g2/abstracts/lah_sg13_lv_nmos_w0p15_l0p13.tcl, written by
# make example-sg13g2 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::pair p -dev sg13_lv_nmos -w 0.15 -l 0.13 -nf 2 -pattern ABBA -dummies 0
# lah::guard p -ring ptap
diff {0 0 870 300} poly {285 -105 585 740} m1 {70 20 800 720} ext {0 -105 870 740} s {70 20 230 280} d {640 20 800 280} g {290 460 580 720} span {diff {0 870} poly {285 585} m1 {70 800}}
