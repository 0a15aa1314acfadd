* the seven selects at code 6 through d_cosim, in a transient
.param vdd=1.8 code=6
.include $ROOT/build/rtl/decoder_cosim.sp

* step the code bits at 10 ns
vc0 c0 0 pwl 0 0 10n 0 10.1n {vdd*(code-2*floor(code/2))}
vc1 c1 0 pwl 0 0 10n 0 10.1n {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 pwl 0 0 10n 0 10.1n {vdd*floor(code/4)}

* decode
xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_cosim

* hand the supply and the intended select to the control block
.csparam vdd={vdd}
.csparam wanted=6

.control
set num_threads=1
tran 0.1n 40n

* stop unless the intended select alone is high from 20 ns on
let settled = time ge 20n
let high = vdd
let stray = 0
foreach index 0 1 2 3 4 5 6
  if $index eq wanted
    let high = vecmin(v(sel$index) + vdd * (1 - settled))
  else
    let stray = stray + vecmax(v(sel$index) * settled)
  end
end
if high lt 0.9 * vdd or stray gt 0.1 * vdd
  echo "Error: the decoder does not select sel$&wanted alone"
  quit 1
end

* print each select at 30 ns, last, since each measure takes its node's name
foreach index 0 1 2 3 4 5 6
  meas tran sel$index find v(sel$index) at=30n
end
.endc

.end
