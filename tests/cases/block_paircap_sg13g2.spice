* pair over a capacitor on sg13g2, the capacitor's top on gate B
.subckt paircap inp inn outp outn s x vss
Xin_a outn inp s vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
Xin_b outp inn s vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
Xc1 inn x cap_cmim w=5u l=5u m=1
.ends paircap
