* a string block whose node between units 5 and 6 is a port of the block
.subckt port vin vfb g n5 vss
Xfb_1 vin fb_n1 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_2 fb_n1 t1 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_3 t1 t0 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_4 t0 fb_n4 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_5 fb_n4 n5 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_6 n5 vfb vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xsw t0 g vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends port
