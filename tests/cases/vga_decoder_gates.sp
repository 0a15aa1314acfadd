* Gain decoder stand-in

* A test input with the ports of the real decoder: code 0 to 6 selects sel0 to
* sel6, code 7 selects sel6, c0 is the LSB and the selects swing from 0 to vdd.
.subckt decoder_gates c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6

* read the code
Acode [c0 c1 c2] [b0 b1 b2] code_in
Ainvert0 b0 n0 invert
Ainvert1 b1 n1 invert
Ainvert2 b2 n2 invert

* decode each select
Aselect0 [n0 n1 n2] s0 and3
Aselect1 [b0 n1 n2] s1 and3
Aselect2 [n0 b1 n2] s2 and3
Aselect3 [b0 b1 n2] s3 and3
Aselect4 [n0 n1 b2] s4 and3
Aselect5 [b0 n1 b2] s5 and3
Aselect6 [b1 b2] s6 and2

* drive the selects
Aselects [s0 s1 s2 s3 s4 s5 s6] [sel0 sel1 sel2 sel3 sel4 sel5 sel6] select_out

.model code_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model invert d_inverter
.model and2 d_and
.model and3 d_and
.model select_out dac_bridge(out_low=0 out_high={vdd})
.ends
