* wiring_cap test: vout at 1.2, vfb at 0.8 and vinn at 1.0 times the estimate
.subckt tiny vout vfb vss
* vout: 9 + 1 (shared with vinn) + 0.4232271 = 10.4232271 fF
C0 vout vss 9f
C1 vout__label1xt3 vinn__a_1_2n4 1f
C2 vout__a_5_6t1 vss 0.4232271f
* vfb: 10 + 6.834863 = 16.834863 fF, in two pieces
C3 vfb vss 10f
C4 vfb__label2xt0 vdd 6.834863f
* vinn: 1 (shared with vout) + 2.9379217 = 3.9379217 fF
C5 vinn vss 2.9379217f
* vcm, for a net at a pin that the record lacks
C6 vcm vss 1f
.ends
.end
