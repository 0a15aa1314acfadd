* decoder through d_cosim in a transient, at one code
.param vdd=1.8 code=0
.include $ROOT/build/rtl/decoder_cosim.sp

* step the code bits at 10 ns
vc0 c0 0 pwl 0 0 10n 0 10.1n {vdd*(code-2*floor(code/2))}
vc1 c1 0 pwl 0 0 10n 0 10.1n {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 pwl 0 0 10n 0 10.1n {vdd*floor(code/4)}

* decode
xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_cosim

* print each select at 30 ns, last, since each measure takes its node's name
.control
set num_threads=1
tran 0.1n 40n
foreach index 0 1 2 3 4 5 6
  meas tran sel$index find v(sel$index) at=30n
end
.endc

.end
