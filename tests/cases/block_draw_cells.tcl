# lah block drawing test cells on SG13G2

# in and bias share one unit finger, and the PCell variant of tail's finger
# takes the same cell name as theirs with another gate length
lah::pair in -dev sg13_lv_pmos -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1
lah::guard in -ring ntap
lah::mirror tail -dev sg13_lv_pmos -ratio 2:2 -l 1 -dummies 1 -centroid
lah::guard tail -ring ntap
lah::device sw -dev nfet_01v8 -w 1 -l 0.5 -nf 2 -dummies 1
lah::guard sw -ring ptap
lah::device bias -dev sg13_lv_pmos -w 1 -l 0.5 -nf 2 -dummies 1
lah::guard bias -ring ntap
