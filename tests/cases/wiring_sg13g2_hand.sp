* wiring_cap test on SG13G2: vout at 1.2, vfb at 0.8 and vinn at 1.0 times the estimate
.subckt tiny vout vfb vss
C0 vout vss 8.084854176f
C1 vfb vss 22.295910057f
C2 vinn vss 3.643495684f
.ends
.end
