* wiring_cap test: a capacitor with a multiplier
.subckt tiny vout vfb vss
C0 vout vss 8.6860226f m=2
C10 vfb vss 21.043578f
C11 vinn vss 3.9379217f
.ends
.end
