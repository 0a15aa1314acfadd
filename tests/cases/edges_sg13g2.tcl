# SG13G2 edge pairs

# smallest finger and length of every device name
lah::pair min_sg13_lv_nmos -dev sg13_lv_nmos -w 0.15 -l 0.13 -nf 2 -pattern ABBA -dummies 0
lah::guard min_sg13_lv_nmos -ring ptap
lah::pair min_nfet_01v8 -dev nfet_01v8 -w 0.15 -l 0.13 -nf 4 -pattern BAAB -dummies 16
lah::guard min_nfet_01v8 -ring ptap -net vss
lah::pair min_nfet_01v8_lvt -dev nfet_01v8_lvt -w 0.15 -l 0.13 -nf 4 -pattern ABBABAAB -dummies 1
lah::guard min_nfet_01v8_lvt -ring ptap
lah::pair min_sg13_lv_pmos -dev sg13_lv_pmos -w 0.15 -l 0.13 -nf 2 -pattern ABBA -dummies 16
lah::guard min_sg13_lv_pmos -ring ntap -shield vss
lah::pair min_pfet_01v8 -dev pfet_01v8 -w 0.15 -l 0.13 -nf 4 -pattern BAAB -dummies 0
lah::guard min_pfet_01v8 -ring ntap -net s
lah::pair min_pfet_01v8_lvt -dev pfet_01v8_lvt -w 0.15 -l 0.13 -nf 4 -pattern ABBABAAB -dummies 2
lah::guard min_pfet_01v8_lvt -ring ntap -net tail -shield vss

# long channels
lah::pair long_nmos -dev sg13_lv_nmos -w 1 -l 10 -nf 2 -pattern ABBA -dummies 1
lah::guard long_nmos -ring ptap
lah::pair long_pmos -dev sg13_lv_pmos -w 2 -l 10 -nf 2 -pattern BAAB -dummies 1
lah::guard long_pmos -ring ntap -shield vss

# short channel at a wide finger
lah::pair short -dev sg13_lv_nmos -w 5 -l 0.15 -nf 8 -pattern BAAB -dummies 1
lah::guard short -ring ptap

# a string of 30 units in one row and in the most rows whose pins this kit can take out
lah::resarray fold_least -dev rppd -unit 2k -taps {1 2 4} -rows 1
lah::guard fold_least -ring ptap
lah::resarray fold_most -dev rppd -unit 2k -taps {1 2 4} -rows 5
lah::guard fold_most -ring ptap
