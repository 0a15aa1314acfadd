# SG13G2 PMOS unit abstract

# Copied from sg13g2/abstracts/lah_sg13_lv_pmos_w4_l0p5.tcl, written by
# make example-sg13g2 BUILD=FOLDER
diff {0 0 1180 4000} poly {340 -180 840 4370} m1 {70 0 1110 4350} ext {-180 -300 1360 4370} s {70 0 230 4000} d {950 0 1110 4000} g {445 4090 735 4350} span {diff {0 1180} poly {340 840} m1 {70 1110}}
