* wiring_cap test: vout at 0.8 and vfb at 1.3 times the estimate, so vfb is the worst
.subckt tiny vout vfb vss
C0 vout vss 6.9488181f
C10 vfb vss 27.3566514f
C11 vinn vss 3.9379217f
.ends
.end
