* decoder gates in AC and noise, at one code
.param vdd=1.8 code=0
.include $ROOT/benches/vga/decoder_gates.sp

* drive the code bits
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*floor(code/4)}

* decode
xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_gates

* scale a unit AC input by each select
* The small-signal gain of each product is the select's level in the operating point that AC uses.
vin in 0 dc 0 ac 1
bgain0 gain0 0 v=v(sel0)*v(in)
bgain1 gain1 0 v=v(sel1)*v(in)
bgain2 gain2 0 v=v(sel2)*v(in)
bgain3 gain3 0 v=v(sel3)*v(in)
bgain4 gain4 0 v=v(sel4)*v(in)
bgain5 gain5 0 v=v(sel5)*v(in)
bgain6 gain6 0 v=v(sel6)*v(in)

* weight a 1 kOhm resistor's noise by the select index
* The output noise is (k + 1) vdd times the resistor's noise when sel_k alone is high.
rnoise hiss 0 1k
bweight weighted 0 v=(v(sel0)+2*v(sel1)+3*v(sel2)+4*v(sel3)+5*v(sel4)+6*v(sel5)+7*v(sel6))*v(hiss)

.control
set num_threads=1
ac lin 1 1k 1k
let ac_sel0 = mag(v(gain0))
let ac_sel1 = mag(v(gain1))
let ac_sel2 = mag(v(gain2))
let ac_sel3 = mag(v(gain3))
let ac_sel4 = mag(v(gain4))
let ac_sel5 = mag(v(gain5))
let ac_sel6 = mag(v(gain6))
print ac_sel0 ac_sel1 ac_sel2 ac_sel3 ac_sel4 ac_sel5 ac_sel6
noise v(weighted) vin lin 1 1k 1k
print onoise_spectrum
.endc

.end
