* wiring_cap test: vout at 1.501 times its estimate of 8.6860226 fF
.subckt tiny vout vfb vss
C0 vout vss 13.0377199f
C10 vfb vss 21.043578f
C11 vinn vss 3.9379217f
.ends
.end
