# Dummies on the default ring
lah::pair in -dev sg13_lv_pmos -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 2
lah::guard in -ring ntap -shield vss
