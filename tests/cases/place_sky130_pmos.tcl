# SKY130 PMOS unit abstract

# Copied from sky130/abstracts/lah_pfet_01v8_w4_l0p5.tcl, written by
# make example-sky130 BUILD=FOLDER
diff {-540 -2180 540 1820} poly {-250 -2310 250 2305} m1 {-510 -2180 510 2255} ext {-665 -2310 665 2325} s {-510 -2180 -280 1820} d {280 -2180 510 1820} g {-230 2025 230 2255} span {diff {-540 540} poly {-250 250} li {-480 480} m1 {-510 510}}
