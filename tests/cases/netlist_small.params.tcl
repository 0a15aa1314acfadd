# parameters of the netlist tests' small schematic
return [dict create pw 5 pl 0.5 pn 4 sw 5.73 sl 0.55 su 6 st {2 4} cw 10]
