* ten kit units with 2 Ohm of wiring at vfb, extracted in pieces
.subckt fb vss t2 t1 t0 vfb vin
X1 vin n1 vss__1 sky130_fd_pr__res_xhigh_po_1p41 l=2
X2 n1 t2 vss__1 sky130_fd_pr__res_xhigh_po_1p41 l=2
X3 t2 t1 vss__2 sky130_fd_pr__res_xhigh_po_1p41 l=2
X4 t1 n4 vss__2 sky130_fd_pr__res_xhigh_po_1p41 l=2
X5 n4 t0 vss__2 sky130_fd_pr__res_xhigh_po_1p41 l=2
X6 t0 n6 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X7 n6 n7 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X8 n7 n8 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X9 n8 n9 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X10 n9 vfb__1 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
Rw0 vfb__1 vfb__2 1.25
Rw1 vfb__2 vfb 0.75
Rw3 vss vss__1 0.2
Rw4 vss__1 vss__2 0.2
Rw5 vss__2 vss__3 0.2
.ends
