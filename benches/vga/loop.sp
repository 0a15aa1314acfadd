VGA loop gain by Tian's probe at code 0
@models@
.param vdd=@vdd@ vcm=@vcm@ ibias=@ibias@
.include @netlist@
.include @decoder_gates@

* take the kit's linear solver
@solver@

* feed the cell
Vsupply vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vsig vin vcm dc 0 ac 0
Cload vout 0 2p

* break the loop between vout and vfb with the probe
Vprobe vout vfb dc 0 ac 1
Iprobe 0 vout dc 0 ac 0

* set code 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_gates

Xvga vin vout vfb vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd 0 vga

.control
set num_threads=1
op

* stop unless exactly sel0 is high
let top = 0.9*v(vdd)
let bottom = 0.1*v(vdd)
let s0 = v(sel0)
let s1 = v(sel1)
let s2 = v(sel2)
let s3 = v(sel3)
let s4 = v(sel4)
let s5 = v(sel5)
let s6 = v(sel6)
echo "selects at code 0: $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 V"
if (s0 lt top) or (s1 gt bottom) or (s2 gt bottom) or (s3 gt bottom) or (s4 gt bottom) or (s5 gt bottom) or (s6 gt bottom)
  echo "Error: code 0 must raise sel0 alone"
  quit 1
end

* inject a voltage, then a current
ac dec 200 10 10g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 200 10 10g
let voltage_v = {$voltage_run}.v(vout)
let voltage_i = {$voltage_run}.vprobe#branch
let current_v = v(vout)
let current_i = vprobe#branch

* Tian's formula gives the loop gain from both runs, whatever the impedance
* on either side of the break.
let product = voltage_i*current_v - voltage_v*current_i
let loop = -1/(1 - 1/(2*product + voltage_v + current_i))
let gain = db(loop)
let phase = cph(loop)*180/pi
let hertz = real(frequency)
let points = length(gain)

* take the least margin over every crossing of 0 dB, and the last crossing
let pm_deg = 1e9
let crossings = 0
let index = 1
while index lt points
  if (gain[index-1] ge 0) ne (gain[index] ge 0)
    let ratio = gain[index-1]/(gain[index-1] - gain[index])
    let margin = 180 + phase[index-1] + ratio*(phase[index] - phase[index-1])
    let crossing = hertz[index-1]*(hertz[index]/hertz[index-1])^ratio
    if margin lt pm_deg
      let pm_deg = margin
    end
    let ugf_mhz = crossing/1e6
    let crossings = crossings + 1
  end
  let index = index + 1
end
if crossings eq 0
  echo "Error: the loop gain crosses 0 dB nowhere from 10 Hz to 10 GHz"
  quit 1
end

* take the least gain margin over every crossing of -180 degrees
let gm_db = 1e9
let index = 1
while index lt points
  if (phase[index-1] gt -180) and (phase[index] le -180)
    let ratio = (phase[index-1] + 180)/(phase[index-1] - phase[index])
    let margin = -(gain[index-1] + ratio*(gain[index] - gain[index-1]))
    if margin lt gm_db
      let gm_db = margin
    end
  end
  let index = index + 1
end
print pm_deg ugf_mhz
if gm_db lt 1e9
  print gm_db
else
  echo "no gain margin: the phase stays above -180 degrees up to 10 GHz"
end
.endc
.end
