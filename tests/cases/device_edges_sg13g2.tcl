# SG13G2 edge devices

# smallest transistors, each in the well that its ring ties
lah::device dmin_nmos -dev nfet_01v8 -w 0.15 -l 0.13
lah::guard dmin_nmos -ring ptap
lah::device dmin_pmos_lvt -dev pfet_01v8_lvt -w 0.15 -l 0.13 -nf 2 -dummies 1
lah::guard dmin_pmos_lvt -ring ntap -net s -shield vss

# largest finger, and many fingers; a finger 100 um wide is at most 37.53 um
# long here, because the latch-up rule (LU.b) holds its channel's middle
# within 20 um of the ring's taps
lah::device dmax_nmos -dev nfet_01v8_lvt -w 100 -l 37.53
lah::guard dmax_nmos -ring ptap
lah::device dmany_pmos -dev pfet_01v8 -w 2 -l 0.13 -nf 64 -dummies 16
lah::guard dmany_pmos -ring ntap

# shortest and narrowest strip, widest and longest strip, and a value of many strips
lah::device dmin_res -dev res_xhigh_po -w 0.5 -l 0.5
lah::guard dmin_res -ring ptap
lah::device dmax_res -dev res_high_po -w 8 -l 50 -dummies 2
lah::guard dmax_res -ring ptap
lah::device dseries_res -dev rppd -unit 1meg -dummies 1
lah::guard dseries_res -ring ptap

# smallest and largest capacitor units, and many units
lah::device dmin_cap -dev cap_mim_m3_1 -w 2.4 -l 2.4
lah::device dmax_cap -dev cap_mim_m3_1 -w 30 -l 30 -count 2
lah::device dmany_cap -dev cap_cmim -w 2.4 -l 3 -count 24
