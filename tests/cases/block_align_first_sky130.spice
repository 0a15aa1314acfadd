* a switch over a string, its gate on the string's vfb, on sky130
.subckt first vin vfb t0 t1 out vss
Xsw out vfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
Xfb_1 vin fb_n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_2 fb_n1 t1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_3 t1 t0 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_4 t0 fb_n4 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_5 fb_n4 fb_n5 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
Xfb_6 fb_n5 vfb vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32
.ends first
