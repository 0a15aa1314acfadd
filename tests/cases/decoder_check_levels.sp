* the select check on select levels set by hand
.param vdd=1.8 high=1 stray0=0 stray5=0

* set sel6 to a fraction high of vdd, sel0 and sel5 to fractions stray0 and stray5
vsel0 sel0 0 {stray0*vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 {stray5*vdd}
vsel6 sel6 0 {high*vdd}

* hand the supply and the intended select to the control block
.csparam vdd={vdd}
.csparam wanted=6

.control
set num_threads=1
op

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
echo "check passed"
.endc

.end
