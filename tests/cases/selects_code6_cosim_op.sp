* the selects at code 6 through d_cosim at the operating point, where d_cosim holds them at 0
.param vdd=1.8 code=6
.include $ROOT/build/rtl/decoder_cosim.sp

* drive the code bits
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*floor(code/4)}

* decode
xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_cosim

* hand the supply and the intended select to the control block
.csparam vdd={vdd}
.csparam wanted=6

.control
set num_threads=1
op
print sel0 sel1 sel2 sel3 sel4 sel5 sel6

* stop unless the intended select alone is high
let high = 0
let stray = 0
foreach index 0 1 2 3 4 5 6
  if $index eq wanted
    let high = v(sel$index)
  else
    let stray = stray + v(sel$index)
  end
end
if high lt 0.9 * vdd or stray gt 0.1 * vdd
  echo "Error: the decoder does not select sel$&wanted alone"
  quit 1
end
.endc

.end
