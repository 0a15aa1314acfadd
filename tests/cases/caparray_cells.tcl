# lah::caparray test cells, good on both kits
lah::caparray cdac -dev cap_cmim -bits 6 -centroid -dummyring 1
lah::caparray small -dev cap_mim_m3_1 -bits 2 -w 3 -l 5 -dummyring 2
lah::caparray bare -dev cap_cmim -bits 3 -centroid -dummyring 0
