* wiring_cap test: no capacitor on vinn
.subckt tiny vout vfb vss
C0 vout vss 8.6860226f
C10 vfb vss 21.043578f
.ends
.end
