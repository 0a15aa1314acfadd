* small kit-neutral schematic for the netlist tests
.subckt small a b c t0 t1 vdd vss
* pair
Xp_a a b vdd vdd pfet_01v8_lvt w={pw} l={pl} m={pn}
* string
Xs a c t0 t1 vss res_high_po w={sw} l={sl} units={su} taps={st}
* capacitor
Xc b c cap_mim_m3_1 w={cw} l={cw} m=3
.ends small
