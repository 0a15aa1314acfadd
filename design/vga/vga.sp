* VGA, kit-neutral schematic
*
* lah::netlist writes each kit's SPICE from this file and the sizing
* parameters. Devices carry call names that the kit table maps, {NAME} is a
* sizing parameter and w and l are in um. A resistor with units=N is a string
* of N equal devices NAME_1 to NAME_N from its first node to its second. Its
* taps, at the unit counts of taps= from the first node, take the next nodes
* in order, and its last node is the body.

.subckt vga vin vout vfb vcm ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss

* input pair, n-well on its common source
Xin_a da vinn tail tail pfet_01v8_lvt w={in_w} l={in_l} m={in_nf}
Xin_b x1 vcm tail tail pfet_01v8_lvt w={in_w} l={in_l} m={in_nf}

* tail source, mirrored from the bias branch
Xtail_ref pb pb vdd vdd pfet_01v8 w={tail_w} l={tail_l} m={tail_ref}
Xtail_out tail pb vdd vdd pfet_01v8 w={tail_w} l={tail_l} m={tail_out}

* first-stage load
Xload_ref da da vss vss {load_dev} w={load_w} l={load_l} m={load_units}
Xload_out x1 da vss vss {load_dev} w={load_w} l={load_l} m={load_units}

* bias mirror, from the reference current into ibias
Xbias_ref ibias ibias vss vss nfet_01v8 w={bias_w} l={bias_l} m={bias_ref}
Xbias_out pb ibias vss vss nfet_01v8 w={bias_w} l={bias_l} m={bias_out}

* second stage and its current source
Xdrive vout x1 vss vss {load_dev} w={drive_w} l={drive_l} m={drive_nf}
Xsource vout pb vdd vdd pfet_01v8 w={tail_w} l={tail_l} m={source_units}

* Miller compensation with its nulling resistor
Xrz x1 cz vss res_high_po w={rz_w} l={rz_l}
Xcc cz vout cap_mim_m3_1 w={cc_w} l={cc_l} m={cc_units}

* feedback string from vin to vfb with its seven taps
Xfb vin vfb t0 t1 t2 t3 t4 t5 t6 vss res_high_po w={fb_w} l={fb_l} units={fb_units} taps={fb_taps}

* gain switches between the taps and the inverting input
Xsw0 t0 sel0 vinn vss nfet_01v8_lvt w={sw_w} l={sw_l} m={sw_nf}
Xsw1 t1 sel1 vinn vss nfet_01v8_lvt w={sw_w} l={sw_l} m={sw_nf}
Xsw2 t2 sel2 vinn vss nfet_01v8_lvt w={sw_w} l={sw_l} m={sw_nf}
Xsw3 t3 sel3 vinn vss nfet_01v8_lvt w={sw_w} l={sw_l} m={sw_nf}
Xsw4 t4 sel4 vinn vss nfet_01v8_lvt w={sw_w} l={sw_l} m={sw_nf}
Xsw5 t5 sel5 vinn vss nfet_01v8_lvt w={sw_w} l={sw_l} m={sw_nf}
Xsw6 t6 sel6 vinn vss nfet_01v8_lvt w={sw_w} l={sw_l} m={sw_nf}

.ends vga
