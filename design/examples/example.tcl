# lah example call list
lah::pair in -dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2
lah::guard in -ring ntap -shield vss
lah::mirror tail -dev sg13_lv_nmos -ratio 1:4 -l 1 -centroid
lah::guard tail -ring ptap
lah::resarray fb -dev rppd -unit 2k -taps {1 1.41 2 2.82 4 5.62 8} -rows 4
lah::guard fb -ring ptap
lah::caparray cdac -dev cap_cmim -bits 6 -centroid -dummyring 1

# one single device of each kind at the VGA's sizes
set vga [lah::params vga]
lah::device sw -dev nfet_01v8_lvt -w [dict get $vga sw_w] -l [dict get $vga sw_l] -nf [dict get $vga sw_nf]
lah::guard sw -ring ptap
lah::device drive -dev [dict get $vga load_dev] -w [dict get $vga drive_w] -l [dict get $vga drive_l] \
    -nf [dict get $vga drive_nf]
lah::guard drive -ring ptap
lah::device rz -dev res_high_po -w [dict get $vga rz_w] -l [dict get $vga rz_l]
lah::guard rz -ring ptap
lah::device cc -dev cap_mim_m3_1 -w [dict get $vga cc_w] -l [dict get $vga cc_l] -count [dict get $vga cc_units]
