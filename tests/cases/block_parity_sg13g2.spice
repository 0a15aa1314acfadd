* a pair beside a taller capacitor on sg13g2
.subckt parity outn outp inp inn s a b vdd
Xin_a outn inp s vdd sg13_lv_pmos w=1.165u l=0.13u ng=1 m=4
Xin_b outp inn s vdd sg13_lv_pmos w=1.165u l=0.13u ng=1 m=4
Xc1 a b cap_cmim w=3.94u l=4.96u m=4
.ends parity
