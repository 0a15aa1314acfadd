* decoder through d_cosim with its bracket lists LSB first, a deliberate test bug
.param vdd=1.8 code=0

* decode with both bracket lists from bit 0 up, which d_cosim reads MSB first
.subckt decoder_reversed c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6
acode [c0 c1 c2] [d0 d1 d2] decoder_reversed_in
.model decoder_reversed_in adc_bridge in_low={vdd/2} in_high={vdd/2}
adecode [d0 d1 d2] [s0 s1 s2 s3 s4 s5 s6] null decoder_reversed_model
.model decoder_reversed_model d_cosim simulation="$ROOT/build/rtl/gain_decoder.so"
asel [s0 s1 s2 s3 s4 s5 s6] [sel0 sel1 sel2 sel3 sel4 sel5 sel6] decoder_reversed_out
.model decoder_reversed_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.ends decoder_reversed

* step the code bits at 10 ns
vc0 c0 0 pwl 0 0 10n 0 10.1n {vdd*(code-2*floor(code/2))}
vc1 c1 0 pwl 0 0 10n 0 10.1n {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 pwl 0 0 10n 0 10.1n {vdd*floor(code/4)}

* decode
xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_reversed

* print each select at 30 ns, last, since each measure takes its node's name
.control
set num_threads=1
tran 0.1n 40n
foreach index 0 1 2 3 4 5 6
  meas tran sel$index find v(sel$index) at=30n
end
.endc

.end
