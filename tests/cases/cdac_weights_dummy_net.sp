* bit b2 2 % heavy, with the dummies and bottom-plate capacitors on vsub
.subckt cdac top b0 b1 b2 b3 bt vsub
C0 top b0 100f
C1 top b1 200f
C2 top b2 408f
C3 top b3 800f
Ct top bt 100f
* bottom plates to the substrate, which the top current does not see
Cp0 b0 vsub 20f
Cp3 b3 vsub 160f
Cd vsub vsub 100f
.ends
