# SKY130 kit table

# Lengths are in nanometres on the kit's 5 nm grid. Magic's full DRC flags
# every 0.5 um strip that the kit's resistor generator draws as narrower than
# 0.35 um (P+ poly.1a), and 0.51 um passes, so res_lmin holds strips to 0.51 um.
set pfet {class pmos well nwell wmin 420 lmin 150 params {}}
set nfet {class nmos well pwell wmin 420 lmin 150 params {}}
set xhigh {class res model sky130_fd_pr__res_xhigh_po}
set high {class res model sky130_fd_pr__res_high_po}
set mim {class cap model sky130_fd_pr__cap_mim_m3_1}

dict create \
    name sky130 \
    signoff_kit sky130 \
    spice_unit "" \
    devices [dict create \
        nfet_01v8      [dict merge $nfet {model sky130_fd_pr__nfet_01v8}] \
        sg13_lv_nmos   [dict merge $nfet {model sky130_fd_pr__nfet_01v8}] \
        pfet_01v8      [dict merge $pfet {model sky130_fd_pr__pfet_01v8}] \
        sg13_lv_pmos   [dict merge $pfet {model sky130_fd_pr__pfet_01v8}] \
        pfet_01v8_lvt  [dict merge $pfet {model sky130_fd_pr__pfet_01v8_lvt lmin 350}] \
        nfet_01v8_lvt  [dict merge $nfet {model sky130_fd_pr__nfet_01v8_lvt}] \
        rppd           $xhigh \
        res_xhigh_po   $xhigh \
        res_high_po    $high \
        cap_cmim       $mim \
        cap_mim_m3_1   $mim \
    ] \
    layers {
        diff {65 20} poly {66 20} li {67 20} m1 {68 20} m2 {69 20} m3 {70 20}
        nwell {64 20} resbody {66 13}
    } \
    check {
        layers {
            diff 65/20 tap 65/44 poly 66/20 licon 66/44 li 67/20 mcon 67/44
            m1 68/20 via 68/44 m2 69/20 via2 69/44 m3 70/20 nwell 64/20
            nimplant 93/44 pimplant 94/20 resbody 66/13
        }
        labels {li 67/5 m1 68/5 m2 69/5 m3 70/5}
        stack {
            sd:licon poly:licon tap:licon licon:li li:mcon mcon:m1
            m1:via via:m2 m2:via2 via2:m3
        }
        # each resistor's poly, implant and marker, the marker last
        devices {
            sky130_fd_pr__res_xhigh_po {66/20 94/20 79/20}
            sky130_fd_pr__res_high_po {66/20 94/20 86/20}
        }
    } \
    rules {
        grid 5
        device_step 10
        pitch_space {diff 270 poly 210 li 170 m1 140}
        m1_width 140 m1_space 140
        m2_width 140 m2_space 140
        m2_pitch 460
        m3_width 300 m3_space 300
        via1_land 320 via2_land 370
        ring_width 410 ring_metal 290 ring_space 300
        well_enclose_tap 180 well_space_ptap 300
        res_width 1410 res_space 480 res_row_space 480 res_model_per_width 1 res_lmin 510
        mos_mult 1
        route {
            branch 140 trunk 370 track 690 margin 600 gap 2300 tracks 48 trunk_length 700
            via2 280 via2_m2 {280 370} via2_m3 {370 370}
            via3 320 via3_m3 {380 370} via3_m4 {330 330}
            strap 600 m4_space 300
        }
    }
