* wiring_cap test on SG13G2: vout at 0.669 times its estimate of 6.73737848 fF
.subckt tiny vout vfb vss
C0 vout vss 4.507306203f
C1 vfb vss 27.869887571f
C2 vinn vss 3.643495684f
.ends
.end
