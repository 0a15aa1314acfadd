* a resistor whose instance carries m=2, on sky130
.subckt twice a b vss
Xrz a b vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32 m=2
.ends twice
