* decoder gates at the operating point, without an .end line
.param vdd=1.8 code=0
.include $ROOT/benches/vga/decoder_gates.sp

* drive the code bits
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*floor(code/4)}

* decode
xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_gates

.control
set num_threads=1
op
print sel0 sel1 sel2 sel3 sel4 sel5 sel6
.endc

