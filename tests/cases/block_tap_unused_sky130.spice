* string of three taps whose tap t0 meets nothing, and a switch on t1, on sky130
.subckt tapfree vin vfb t1 t2 out vss
Xfb_1 vin t2 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_2 t2 t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_3 t1 n3 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_4 n3 t0 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_5 t0 n5 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_6 n5 n6 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_7 n6 n7 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_8 n7 vfb vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xsw out t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
.ends tapfree
