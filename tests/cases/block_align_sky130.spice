* five transistors in three rows on sky130
.subckt align a b c g1 g2 vss
Xxa a g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1
Xxb a g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1
Xxc b g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1
Xxd b g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1
Xxe c g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 mult=1
.ends align
