# garbled parameters of the netlist tests
return [dict create pw 5 pl
