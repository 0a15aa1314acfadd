* wiring_cap test: vout in three pieces of 10 fF in all, and two nets that only start with vout
.subckt tiny vout vfb vss
C0 vout vss 5f
C1 vout__a_1_2t3 vss 3f
C2 VOUT__label1xn2 vdd 2e-15
C3 voutx vss 100f
C4 vout_b vss 100f
C10 vfb vss 21.043578f
C11 vinn vss 3.9379217f
.ends
.end
