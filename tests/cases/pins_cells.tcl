# lah pin test cells, good on both kits
lah::pair pair -dev pfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1
lah::guard pair -ring ntap -shield vss
lah::mirror mirror -dev nfet_01v8 -ratio 1:4 -l 1 -dummies 0 -centroid
lah::guard mirror -ring ptap
lah::resarray str -dev rppd -unit 2k -taps {1 2 4} -dummies 1
lah::guard str -ring ptap
