* a switch over a string, its gate on the string's vfb, on sg13g2
.subckt first vin vfb t0 t1 out vss
Xsw out vfb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
Xfb_1 vin fb_n1 vss rppd w=1u l=7.51u
Xfb_2 fb_n1 t1 vss rppd w=1u l=7.51u
Xfb_3 t1 t0 vss rppd w=1u l=7.51u
Xfb_4 t0 fb_n4 vss rppd w=1u l=7.51u
Xfb_5 fb_n4 fb_n5 vss rppd w=1u l=7.51u
Xfb_6 fb_n5 vfb vss rppd w=1u l=7.51u
.ends first
