* a string block whose tap t0 sits one unit further from vin than the list asks
.subckt moved vin vfb g vss
Xfb_1 vin fb_n1 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_2 fb_n1 t1 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_3 t1 fb_n3 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_4 fb_n3 t0 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_5 t0 fb_n5 vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xfb_6 fb_n5 vfb vss sky130_fd_pr__res_high_po_5p73 l=0.55
Xsw t0 g vfb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends moved
