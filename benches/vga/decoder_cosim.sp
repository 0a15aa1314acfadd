* Gain-code decoder through d_cosim

.subckt decoder_cosim c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6

* read the code levels at half the supply
acode [c2 c1 c0] [d2 d1 d0] decoder_cosim_in
.model decoder_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* run the Verilator model of rtl/gain_decoder.v
* d_cosim takes the first node of a bracket list as the MSB, so both lists run from the top bit down.
* signoff replaces $ROOT with the project's root, and make rtl writes a copy with it replaced for a plain ngspice run.
adecode [d2 d1 d0] [s6 s5 s4 s3 s2 s1 s0] null decoder_cosim_model
.model decoder_cosim_model d_cosim simulation="$ROOT/build/rtl/gain_decoder.so"

* drive the selects to vdd
asel [s0 s1 s2 s3 s4 s5 s6] [sel0 sel1 sel2 sel3 sel4 sel5 sel6] decoder_cosim_out
.model decoder_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.ends decoder_cosim
