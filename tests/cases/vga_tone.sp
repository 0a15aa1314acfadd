* VGA stand-in of known harmonics

* A test input with the ports of the VGA cell whose output is a 1 MHz tone of
* amplitude a1 about vcm, with a second harmonic a2 and a third a3, whatever
* its input.
.subckt vga vin vout vfb vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss
+ params: a1=0.2 a2=0 a3=0

* drive the tone
Btone vout vcm V = a1*sin(2*pi*1e6*time) + a2*sin(4*pi*1e6*time) + a3*sin(6*pi*1e6*time)

* draw the bias current
Rbias ibias vss 50k
.ends
