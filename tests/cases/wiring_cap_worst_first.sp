* wiring_cap test: vout at 1.3 and vfb at 0.8 times the estimate, so vout is the worst
.subckt tiny vout vfb vss
C0 vout vss 11.2918294f
C10 vfb vss 16.834863f
C11 vinn vss 3.9379217f
.ends
.end
