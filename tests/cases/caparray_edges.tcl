# lah::caparray calls at the edges of what both kits draw
lah::caparray one_bit -dev cap_cmim -bits 1 -w 2.4 -l 2.4 -dummyring 0
lah::caparray eight_bits -dev cap_cmim -bits 8 -centroid -w 2.4 -l 2.4
lah::caparray four_rings -dev cap_cmim -bits 2 -centroid -w 30 -l 30 -dummyring 4
lah::caparray narrow -dev cap_cmim -bits 3 -w 2.4 -l 30 -centroid
lah::caparray side_2p5 -dev cap_cmim -bits 1 -w 2.5 -l 2.6
lah::caparray side_2p7 -dev cap_cmim -bits 1 -w 2.7 -l 3.3
lah::caparray side_5p1 -dev cap_cmim -bits 1 -w 5.1 -l 7.9
