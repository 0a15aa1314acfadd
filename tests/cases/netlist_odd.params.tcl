# parameters of the netlist tests that return no dict
return {pw 5 pl}
