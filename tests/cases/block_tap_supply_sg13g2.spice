* a string whose tap t0 is vss, on sg13g2
.subckt tapsupply vin vfb t1 t2 out vss
Xfb_1 vin t2 vss rppd w=1u l=7.51u
Xfb_2 t2 t1 vss rppd w=1u l=7.51u
Xfb_3 t1 n3 vss rppd w=1u l=7.51u
Xfb_4 n3 vss vss rppd w=1u l=7.51u
Xfb_5 vss n5 vss rppd w=1u l=7.51u
Xfb_6 n5 n6 vss rppd w=1u l=7.51u
Xfb_7 n6 n7 vss rppd w=1u l=7.51u
Xfb_8 n7 vfb vss rppd w=1u l=7.51u
Xsw out t1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends tapsupply
