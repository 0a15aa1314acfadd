# SKY130 smallest NMOS unit abstract

# Copied from sky130/abstracts/lah_nfet_01v8_w0p42_l0p15.tcl, written by
# make example-sky130 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::pair p -dev nfet_01v8 -w 0.42 -l 0.15 -nf 2 -pattern ABBA -dummies 0
# lah::guard p -ring ptap
diff {-365 -365 365 55} poly {-165 -495 165 495} m1 {-335 -365 335 445} ext {-490 -495 490 515} s {-335 -365 -105 55} d {105 -365 335 55} g {-145 215 145 445} span {diff {-365 365} poly {-165 165} li {-305 305} m1 {-335 335}}
