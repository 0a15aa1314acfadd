# Primitives of the test block, as the example builds them
lah::pair in -dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2
lah::guard in -ring ntap -shield vss
lah::mirror tail -dev sg13_lv_nmos -ratio 1:4 -l 1 -centroid
lah::guard tail -ring ptap
lah::device sw -dev nfet_01v8_lvt -w 2 -l 0.15 -nf 2
lah::guard sw -ring ptap
lah::device rz -dev rppd -unit 2k -dummies 1
lah::guard rz -ring ptap
lah::device cc -dev cap_cmim -w 4 -l 4 -count 4
