# lah::check test cells, good on both kits
lah::pair pair -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1
lah::guard pair -ring ntap
lah::pair ringed -dev pfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1
lah::guard ringed -ring ntap -net s -shield vss
lah::mirror mirror -dev nfet_01v8 -ratio 1:4 -l 1 -centroid
lah::guard mirror -ring ptap
lah::device sw -dev nfet_01v8 -w 1 -l 0.5 -nf 3 -dummies 1
lah::guard sw -ring ptap
lah::device rz -dev rppd -unit 2k -dummies 1
lah::guard rz -ring ptap
lah::device cc -dev cap_cmim -w 4 -l 4 -count 4
