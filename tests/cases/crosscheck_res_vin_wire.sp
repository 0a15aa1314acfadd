* ten kit units with 2 Ohm of wiring at vin, extracted in pieces
.subckt fb vss t2 t1 t0 vfb vin
Rw0 vin vin__1 1.5
Rw1 vin__1 vin__2 0.5
X1 vin__2 n1 vss__1 sky130_fd_pr__res_xhigh_po_1p41 l=2
X2 n1 t2__1 vss__1 sky130_fd_pr__res_xhigh_po_1p41 l=2
* a tap's stub carries no current, so its 1 Ohm adds no error
Rw2 t2__1 t2 1
X3 t2__1 t1 vss__2 sky130_fd_pr__res_xhigh_po_1p41 l=2
X4 t1 n4 vss__2 sky130_fd_pr__res_xhigh_po_1p41 l=2
X5 n4 t0 vss__2 sky130_fd_pr__res_xhigh_po_1p41 l=2
X6 t0 n6 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X7 n6 n7 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X8 n7 n8 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X9 n8 n9 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
X10 n9 vfb vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
* dummies with both ends on the ring
Xd1 vss__1 vss__1 vss__1 sky130_fd_pr__res_xhigh_po_1p41 l=2
Xd2 vss__3 vss__3 vss__3 sky130_fd_pr__res_xhigh_po_1p41 l=2
Rw3 vss vss__1 0.2
Rw4 vss__1 vss__2 0.2
Rw5 vss__2 vss__3 0.2
C1 vin__2 vss 1.5f
C2 t1 n4 0.2f
.ends
