* Gain-code decoder in XSPICE gates

.subckt decoder_gates c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6

* read the code levels at half the supply
acode [c0 c1 c2] [d0 d1 d2] decoder_gates_in
.model decoder_gates_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* invert each code bit
ainv0 d0 n0 decoder_gates_inv
ainv1 d1 n1 decoder_gates_inv
ainv2 d2 n2 decoder_gates_inv
.model decoder_gates_inv d_inverter

* decode codes 0 to 5
aand0 [n2 n1 n0] s0 decoder_gates_and
aand1 [n2 n1 d0] s1 decoder_gates_and
aand2 [n2 d1 n0] s2 decoder_gates_and
aand3 [n2 d1 d0] s3 decoder_gates_and
aand4 [d2 n1 n0] s4 decoder_gates_and
aand5 [d2 n1 d0] s5 decoder_gates_and
.model decoder_gates_and d_and

* give codes 6 and 7 the 18 dB select
aand6 [d2 d1] s6 decoder_gates_and

* drive the selects to vdd
asel [s0 s1 s2 s3 s4 s5 s6] [sel0 sel1 sel2 sel3 sel4 sel5 sel6] decoder_gates_out
.model decoder_gates_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.ends decoder_gates
