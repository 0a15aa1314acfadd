* pair between a transistor on drain B and a capacitor whose bottom is gate B, on sg13g2
.subckt pairloop inp inn outp outn s x g vss
Xmd outp g x vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xin_a outn inp s vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
Xin_b outp inn s vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
Xc1 x inn cap_cmim w=5u l=5u m=1
.ends pairloop
