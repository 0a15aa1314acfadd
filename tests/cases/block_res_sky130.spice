* string and device of res_xhigh_po beside a device of res_high_po on sky130
.subckt rmix a b c d vss
Xrs_1 a rs_n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xrs_2 rs_n1 t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xrs_3 t1 t0 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xrs_4 t0 rs_n4 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xrs_5 rs_n4 rs_n5 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xrs_6 rs_n5 b vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xrx t0 c vss sky130_fd_pr__res_xhigh_po_1p41 l=3.35
Xrh t1 d vss sky130_fd_pr__res_high_po_1p41 l=7.48
.ends rmix
