* wiring_cap test: a capacitor with a garbled value
.subckt tiny vout vfb vss
C0 vout vss 8.6860226f
C10 vfb vss 21.04.3578f
C11 vinn vss 3.9379217f
.ends
.end
