* sixteen 10 um MIM units with 0.5 fF of wiring from bt to the top plate
.subckt cdac top b0 b1 b2 b3 bt vss
X0 top b0 cap_cmim w=10u l=10u
X1 top b1 cap_cmim w=10u l=10u
X2 top b1 cap_cmim w=10u l=10u
X3 top b2 cap_cmim w=10u l=10u
X4 top b2 cap_cmim w=10u l=10u
X5 top b2 cap_cmim w=10u l=10u
X6 top b2 cap_cmim w=10u l=10u
X7 top b3 cap_cmim w=10u l=10u
X8 top b3 cap_cmim w=10u l=10u
X9 top b3 cap_cmim w=10u l=10u
X10 top b3 cap_cmim w=10u l=10u
X11 top b3 cap_cmim w=10u l=10u
X12 top b3 cap_cmim w=10u l=10u
X13 top b3 cap_cmim w=10u l=10u
X14 top b3 cap_cmim w=10u l=10u
X15 top bt cap_cmim w=10u l=10u
X16 vss vss cap_cmim w=10u l=10u
C1 top bt 0.5f
C2 b0 b1 1.2f
C3 top vss 3f
C4 b3 vss 20f
.ends
