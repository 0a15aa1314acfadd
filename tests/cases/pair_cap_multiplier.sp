* pair_cap case: a multiplier on a capacitor, which the bench must refuse
.subckt in da db ga gb s vdd vss
C1 da 0 100f m=2
C2 db 0 100f
C3 ga 0 50f
C4 gb 0 50f
.ends in
