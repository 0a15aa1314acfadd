VGA supply rejection at 1 MHz at code 6
@models@
.param vdd=@vdd@ vcm=@vcm@ ibias=@ibias@
.include @netlist@
.include @decoder_gates@

* take the kit's linear solver
@solver@

* feed the cell
Vsupply vdd 0 dc {vdd} ac 0
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vsig vin vcm dc 0 ac 1
Cload vout 0 2p

* set code 6
Vc0 c0 0 0
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Xdecoder c0 c1 c2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 decoder_gates

Xvga vin vout vout vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd 0 vga

.control
set num_threads=1
op

* stop unless exactly sel6 is high
let top = 0.9*v(vdd)
let bottom = 0.1*v(vdd)
let s0 = v(sel0)
let s1 = v(sel1)
let s2 = v(sel2)
let s3 = v(sel3)
let s4 = v(sel4)
let s5 = v(sel5)
let s6 = v(sel6)
echo "selects at code 6: $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 V"
if (s6 lt top) or (s0 gt bottom) or (s1 gt bottom) or (s2 gt bottom) or (s3 gt bottom) or (s4 gt bottom) or (s5 gt bottom)
  echo "Error: code 6 must raise sel6 alone"
  quit 1
end

* drive vin, then vdd
ac lin 1 1meg 1meg
set signal_run = $curplot
alter @vsig[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1meg 1meg
let psrr_db = db({$signal_run}.v(vout)) - db(v(vout))
print psrr_db
.endc
.end
