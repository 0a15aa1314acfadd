VGA distortion of a 1 MHz tone at code 6
@models@
.param vdd=@vdd@ vcm=@vcm@ ibias=@ibias@
.param units=@units@ tap6=@tap6@
.include @netlist@
.include @decoder_cosim@

* take the kit's linear solver
@solver@

* feed the cell, first with 0.4 Vpp at the output by the resistor ratio
.param amplitude={0.2*tap6/(units-tap6)}
Vsupply vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vsig vin vcm dc 0 sin(0 {amplitude} 1meg)
Cload vout 0 2p

* step to code 6 at 10 ns, after the operating point
Vc0 c0 0 0
Vc1 c1 0 pwl(0 0 10n 0 11n {vdd})
Vc2 c2 0 pwl(0 0 10n 0 11n {vdd})
Xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_cosim

Xvga vin vout vout vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd 0 vga

.control
set num_threads=1

* The closed-loop gain at 1 MHz is below the resistor ratio, so a first run
* scales the input until the output swings 0.4 Vpp, and a second one measures.
let amplitude = 0.2*@tap6@/(@units@ - @tap6@)
let pass = 1
while pass le 2

  * settle for 2 us, then keep ten periods on a 2 ns grid
  tran 2n 12u 2u 2n

  * stop unless exactly sel6 stays high over the window
  let top = 0.9*vecmin(v(vdd))
  let bottom = 0.1*vecmax(v(vdd))
  let s0 = vecmax(v(sel0))
  let s1 = vecmax(v(sel1))
  let s2 = vecmax(v(sel2))
  let s3 = vecmax(v(sel3))
  let s4 = vecmax(v(sel4))
  let s5 = vecmax(v(sel5))
  let s6 = vecmin(v(sel6))
  echo "selects over the window at code 6, highest but sel6 lowest: $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 V"
  if (s6 lt top) or (s0 gt bottom) or (s1 gt bottom) or (s2 gt bottom) or (s3 gt bottom) or (s4 gt bottom) or (s5 gt bottom)
    echo "Error: code 6 must hold sel6 alone high over the window"
    quit 1
  end

  * sample the window, without its closing point, which repeats the first
  linearize v(vout)
  let samples = length(time) - 1
  let wave = v(vout)[0,samples-1]
  let moment = time[0,samples-1]

  * sum the power of harmonics 2 to 9 against the fundamental
  let harmonic = 1
  let harmonics = 0
  while harmonic le 9
    let real_part = mean(wave*cos(2*pi*1e6*harmonic*moment))
    let imaginary_part = mean(wave*sin(2*pi*1e6*harmonic*moment))
    let power = real_part^2 + imaginary_part^2
    if harmonic eq 1
      let fundamental = power
    else
      let harmonics = harmonics + power
    end
    let harmonic = harmonic + 1
  end
  let out_vpp = 4*sqrt(fundamental)

  * scale the input for the second run
  if pass eq 1
    let amplitude = amplitude*0.4/out_vpp
    alterparam amplitude = $&amplitude
    reset
  end
  let pass = pass + 1
end
let thd_dbc = 10*log10(harmonics/fundamental)
print thd_dbc out_vpp
.endc
.end
