* ten kit units with a wiring resistor whose value is a word
.subckt fb vss t2 t1 t0 vfb vin
X1 vin__1 n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X2 n1 t2 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X3 t2 t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X4 t1 n4 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X5 n4 t0 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X6 t0 n6 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X7 n6 n7 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X8 n7 n8 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X9 n8 n9 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
X10 n9 vfb vss sky130_fd_pr__res_xhigh_po_1p41 l=2
Rw1 vin vin__1 two
.ends
