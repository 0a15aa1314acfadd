VGA gain steps at 1 MHz
@models@
.param vdd=@vdd@ vcm=@vcm@ ibias=@ibias@
.param code=0
.include @netlist@
.include @decoder_gates@

* take the kit's linear solver
@solver@

* feed the cell
Vsupply vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vsig vin vcm dc 0 ac 1
Cload vout 0 2p

* set the gain code, c0 first
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*floor(code/4)}
Xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_gates

Xvga vin vout vout vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd 0 vga

.control
set num_threads=1

* keep the gains in the constant plot, which every analysis leaves alone
setplot const
let gains = vector(7)
let code = 0
while code lt 7
  alterparam code = $&code
  reset
  op

  * stop unless exactly the select of this code is high
  let top = 0.9*v(vdd)
  let bottom = 0.1*v(vdd)
  let high = (v(sel0) gt top) + (v(sel1) gt top) + (v(sel2) gt top) + (v(sel3) gt top) + (v(sel4) gt top) + (v(sel5) gt top) + (v(sel6) gt top)
  let low = (v(sel0) lt bottom) + (v(sel1) lt bottom) + (v(sel2) lt bottom) + (v(sel3) lt bottom) + (v(sel4) lt bottom) + (v(sel5) lt bottom) + (v(sel6) lt bottom)
  let chosen = (v(sel1) gt top) + 2*(v(sel2) gt top) + 3*(v(sel3) gt top) + 4*(v(sel4) gt top) + 5*(v(sel5) gt top) + 6*(v(sel6) gt top)
  let s0 = v(sel0)
  let s1 = v(sel1)
  let s2 = v(sel2)
  let s3 = v(sel3)
  let s4 = v(sel4)
  let s5 = v(sel5)
  let s6 = v(sel6)
  echo "selects at code $&code: $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 V"
  if (high ne 1) or (low ne 6) or (chosen ne code)
    echo "Error: code $&code must raise sel$&code alone"
    quit 1
  end

  ac lin 1 1meg 1meg
  let const.gains[code] = db(v(vout)/v(vin))
  let code = code + 1
end

* print each gain and step
let g0_db = const.gains[0]
let g1_db = const.gains[1]
let g2_db = const.gains[2]
let g3_db = const.gains[3]
let g4_db = const.gains[4]
let g5_db = const.gains[5]
let g6_db = const.gains[6]
let step1_db = g1_db - g0_db
let step2_db = g2_db - g1_db
let step3_db = g3_db - g2_db
let step4_db = g4_db - g3_db
let step5_db = g5_db - g4_db
let step6_db = g6_db - g5_db
print g0_db g1_db g2_db g3_db g4_db g5_db g6_db
print step1_db step2_db step3_db step4_db step5_db step6_db
.endc
.end
