* bit b0 2 % heavy, which puts the worst error on b0
.subckt cdac top b0 b1 b2 b3 bt vss
C0 top b0 102f
C1 top b1 200f
C2 top b2 400f
C3 top b3 800f
Ct top bt 100f
* bottom plates to the substrate, which the top current does not see
Cp0 b0 vss 20f
Cp3 b3 vss 160f
Cd vss vss 100f
.ends
