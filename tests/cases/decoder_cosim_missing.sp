* decoder through d_cosim with a model file that does not exist
.param vdd=1.8 code=1

* decode through a missing model
.subckt decoder_missing c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6
acode [c2 c1 c0] [d2 d1 d0] decoder_missing_in
.model decoder_missing_in adc_bridge in_low={vdd/2} in_high={vdd/2}
adecode [d2 d1 d0] [s6 s5 s4 s3 s2 s1 s0] null decoder_missing_model
.model decoder_missing_model d_cosim simulation="$ROOT/build/rtl/no_such_decoder.so"
asel [s0 s1 s2 s3 s4 s5 s6] [sel0 sel1 sel2 sel3 sel4 sel5 sel6] decoder_missing_out
.model decoder_missing_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.ends decoder_missing

* step the code bits at 10 ns
vc0 c0 0 pwl 0 0 10n 0 10.1n {vdd*(code-2*floor(code/2))}
vc1 c1 0 pwl 0 0 10n 0 10.1n {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 pwl 0 0 10n 0 10.1n {vdd*floor(code/4)}

* decode
xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_missing

* print each select at 30 ns
.control
set num_threads=1
tran 0.1n 40n
foreach index 0 1 2 3 4 5 6
  meas tran sel$index find v(sel$index) at=30n
end
.endc

.end
