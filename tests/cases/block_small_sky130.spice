* small block of a pair, a mirror and a device on sky130
.subckt small inp inn outp outn ibias vb vdd vss
Xin_a outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
Xin_b outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
Xtail_ref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 mult=1
Xtail_out tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
Xld outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2
.ends small
