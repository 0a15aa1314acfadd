* sixteen MIM units with a wiring capacitor whose value is a word
.subckt cdac top b0 b1 b2 b3 bt vss
X0 top b0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 top b1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 top b1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X3 top b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X4 top b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X5 top b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X6 top b2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X7 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X9 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X10 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X11 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X12 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X13 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X14 top b3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X15 top bt sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X16 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 top b0 abc
.ends
