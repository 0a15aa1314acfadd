* five transistors in three rows on sg13g2
.subckt align a b c g1 g2 vss
Xxa a g1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xxb a g2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xxc b g1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xxd b g2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xxe c g1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends align
