# SKY130 NMOS unit abstract

# Copied from sky130/abstracts/lah_nfet_01v8_w4_l0p5.tcl, written by
# make example-sky130 CALLS=FILE BUILD=FOLDER, where FILE holds
# lah::pair in -dev nfet_01v8 -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2
# lah::guard in -ring ptap
diff {-540 -2155 540 1845} poly {-250 -2285 250 2285} m1 {-510 -2155 510 2235} ext {-665 -2285 665 2305} s {-510 -2155 -280 1845} d {280 -2155 510 1845} g {-230 2005 230 2235} span {diff {-540 540} poly {-250 250} li {-480 480} m1 {-510 510}}
