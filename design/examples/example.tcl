# lah example call list
lah::pair in -dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2
lah::guard in -ring ntap -shield vss
lah::mirror tail -dev sg13_lv_nmos -ratio 1:4 -l 1 -centroid
lah::guard tail -ring ptap
lah::resarray fb -dev rppd -unit 2k -taps {1 1.41 2 2.82 4 5.62 8}
lah::guard fb -ring ptap
lah::caparray cdac -dev cap_cmim -bits 6 -centroid -dummyring 1
