* two pairs in one row whose heights differ by one grid step, on sg13g2
.subckt mixed outn outp inp inn s outn2 outp2 inp2 inn2 s2 vdd
Xin_a outn inp s vdd sg13_lv_pmos w=1.165u l=0.13u ng=1 m=4
Xin_b outp inn s vdd sg13_lv_pmos w=1.165u l=0.13u ng=1 m=4
Xwide_a outn2 inp2 s2 vdd sg13_lv_pmos w=1.17u l=0.13u ng=1 m=4
Xwide_b outp2 inn2 s2 vdd sg13_lv_pmos w=1.17u l=0.13u ng=1 m=4
.ends mixed
