# lah::caparray calls at the edges of what sg13g2 draws
lah::caparray one_bit -dev cap_cmim -bits 1 -w 2.2 -l 2.2 -dummyring 0
lah::caparray eight_bits -dev cap_cmim -bits 8 -centroid -w 2.2 -l 2.2
lah::caparray four_rings -dev cap_cmim -bits 2 -centroid -w 30 -l 30 -dummyring 4
lah::caparray narrow -dev cap_cmim -bits 3 -w 2.2 -l 30 -centroid
