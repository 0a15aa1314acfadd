* the fourth unit from vin 1 % high
.subckt fb vin vfb t0 t1 t2 vss
R1 vin n1 1k
R2 n1 t2 1k
R3 t2 t1 1k
R4 t1 n4 1010
R5 n4 t0 1k
R6 t0 n6 1k
R7 n6 n7 1k
R8 n7 n8 1k
R9 n8 n9 1k
R10 n9 vfb 1k
.ends
