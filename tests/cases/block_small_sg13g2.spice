* small block of a pair, a mirror and a device on sg13g2
.subckt small inp inn outp outn ibias vb vdd vss
Xin_a outn inp tail vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
Xin_b outp inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
Xtail_ref ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
Xtail_out tail ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2
Xld outp vb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2
.ends small
