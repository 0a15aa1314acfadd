# SG13G2 NMOS unit abstract of the widest 100 um long finger in reach

# Copied from sg13g2/abstracts/lah_sg13_lv_nmos_w37p02_l100.tcl, written by
# make example-sg13g2 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::device d -dev nfet_01v8_lvt -w 37.02 -l 100
# lah::guard d -ring ptap
diff {0 0 100680 37020} poly {340 -180 100340 37390} m1 {70 0 100610 37370} ext {0 -180 100680 37390} s {70 0 230 37020} d {100450 0 100610 37020} g {50195 37110 50485 37370} span {diff {0 100680} poly {340 100340} m1 {70 100610}}
