* Ideal VGA stand-in

* A test input with the ports of the VGA cell. The string holds 97 equal
* units from vin to vfb, with the tap of code k at 49 41 33 26 20 15 11 units
* from vin. Each switch is a conductance of 1/ron, because ngspice's S switch
* read as open in an AC run.
*
* The op-amp is a macromodel: gain a0 with poles f1 to f3, a notch that takes
* notch_k of the gain away at notch_f (a negative notch_k peaks), quadratic
* and cubic terms k2 and k3 at its output, output resistance rout, input noise
* from rn, a supply coupling kps at its positive input and a quiescent current
* iq from vdd.
.subckt vga vin vout vfb vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss
+ params: a0=1e6 f1=1e15 f2=1e15 f3=1e15 notch_f=1e9 notch_q=1 notch_k=0
+ k2=0 k3=0 rout=1m rn=1m kps=0 iq=320u ru=104 ron=1

* draw the string from vin to vfb
R1 vin u1 {ru}
R2 u1 u2 {ru}
R3 u2 u3 {ru}
R4 u3 u4 {ru}
R5 u4 u5 {ru}
R6 u5 u6 {ru}
R7 u6 u7 {ru}
R8 u7 u8 {ru}
R9 u8 u9 {ru}
R10 u9 u10 {ru}
R11 u10 u11 {ru}
R12 u11 u12 {ru}
R13 u12 u13 {ru}
R14 u13 u14 {ru}
R15 u14 u15 {ru}
R16 u15 u16 {ru}
R17 u16 u17 {ru}
R18 u17 u18 {ru}
R19 u18 u19 {ru}
R20 u19 u20 {ru}
R21 u20 u21 {ru}
R22 u21 u22 {ru}
R23 u22 u23 {ru}
R24 u23 u24 {ru}
R25 u24 u25 {ru}
R26 u25 u26 {ru}
R27 u26 u27 {ru}
R28 u27 u28 {ru}
R29 u28 u29 {ru}
R30 u29 u30 {ru}
R31 u30 u31 {ru}
R32 u31 u32 {ru}
R33 u32 u33 {ru}
R34 u33 u34 {ru}
R35 u34 u35 {ru}
R36 u35 u36 {ru}
R37 u36 u37 {ru}
R38 u37 u38 {ru}
R39 u38 u39 {ru}
R40 u39 u40 {ru}
R41 u40 u41 {ru}
R42 u41 u42 {ru}
R43 u42 u43 {ru}
R44 u43 u44 {ru}
R45 u44 u45 {ru}
R46 u45 u46 {ru}
R47 u46 u47 {ru}
R48 u47 u48 {ru}
R49 u48 u49 {ru}
R50 u49 u50 {ru}
R51 u50 u51 {ru}
R52 u51 u52 {ru}
R53 u52 u53 {ru}
R54 u53 u54 {ru}
R55 u54 u55 {ru}
R56 u55 u56 {ru}
R57 u56 u57 {ru}
R58 u57 u58 {ru}
R59 u58 u59 {ru}
R60 u59 u60 {ru}
R61 u60 u61 {ru}
R62 u61 u62 {ru}
R63 u62 u63 {ru}
R64 u63 u64 {ru}
R65 u64 u65 {ru}
R66 u65 u66 {ru}
R67 u66 u67 {ru}
R68 u67 u68 {ru}
R69 u68 u69 {ru}
R70 u69 u70 {ru}
R71 u70 u71 {ru}
R72 u71 u72 {ru}
R73 u72 u73 {ru}
R74 u73 u74 {ru}
R75 u74 u75 {ru}
R76 u75 u76 {ru}
R77 u76 u77 {ru}
R78 u77 u78 {ru}
R79 u78 u79 {ru}
R80 u79 u80 {ru}
R81 u80 u81 {ru}
R82 u81 u82 {ru}
R83 u82 u83 {ru}
R84 u83 u84 {ru}
R85 u84 u85 {ru}
R86 u85 u86 {ru}
R87 u86 u87 {ru}
R88 u87 u88 {ru}
R89 u88 u89 {ru}
R90 u89 u90 {ru}
R91 u90 u91 {ru}
R92 u91 u92 {ru}
R93 u92 u93 {ru}
R94 u93 u94 {ru}
R95 u94 u95 {ru}
R96 u95 u96 {ru}
R97 u96 vfb {ru}

* switch each tap to the inverting input
Bswitch0 u49 inn I = v(u49, inn)*(v(sel0, vss) > 0.5 ? 1/ron : 1e-12)
Bswitch1 u41 inn I = v(u41, inn)*(v(sel1, vss) > 0.5 ? 1/ron : 1e-12)
Bswitch2 u33 inn I = v(u33, inn)*(v(sel2, vss) > 0.5 ? 1/ron : 1e-12)
Bswitch3 u26 inn I = v(u26, inn)*(v(sel3, vss) > 0.5 ? 1/ron : 1e-12)
Bswitch4 u20 inn I = v(u20, inn)*(v(sel4, vss) > 0.5 ? 1/ron : 1e-12)
Bswitch5 u15 inn I = v(u15, inn)*(v(sel5, vss) > 0.5 ? 1/ron : 1e-12)
Bswitch6 u11 inn I = v(u11, inn)*(v(sel6, vss) > 0.5 ? 1/ron : 1e-12)

* take the input noise and the supply coupling
Rnoise vcm positive {rn}
Esupply sensed positive vdd vss {kps}

* amplify with three poles
Ediff d1 0 sensed inn {a0}
Rpole1 d1 d2 1k
Cpole1 d2 0 {1/(6.283185307179586*1k*f1)}
Ebuffer2 e2 0 d2 0 1
Rpole2 e2 d3 1k
Cpole2 d3 0 {1/(6.283185307179586*1k*f2)}
Ebuffer3 e3 0 d3 0 1
Rpole3 e3 d4 1k
Cpole3 d4 0 {1/(6.283185307179586*1k*f3)}

* subtract a band-pass for the notch
Ebuffer4 e4 0 d4 0 1
Rband e4 band 1k
Lband band 0 {1k/(notch_q*6.283185307179586*notch_f)}
Cband band 0 {notch_q/(1k*6.283185307179586*notch_f)}
Enotch d5 d5low d4 0 1
Eband d5low 0 band 0 {-notch_k}

* drive the output around vcm
Bdrive drive vcm V = v(d5) + k2*v(d5)*v(d5) + k3*v(d5)*v(d5)*v(d5)
Rout drive vout {rout}

* draw the bias and supply currents
Rbias ibias vss 50k
Iquiet vdd vss {iq}
.ends
