* schematic of tiny for the wiring_cap tests
.subckt tiny vout vfb vss
Xin_a da vinn s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Xin_b db vcm s s sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
.ends
