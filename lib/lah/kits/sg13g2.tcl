# SG13G2 kit table

# Lengths are in nanometres on the kit's 5 nm grid. A route land is X by Y
# around its cut, with X along a metal 3 trunk and across a metal 2 branch.
# The metal 3 and metal 4 lands hold the kit's least metal area alone, while
# the metal 2 land always ends a branch. tie_reach is the latch-up rules'
# greatest distance from any part of a transistor's diffusion, its channel
# included, to a tap of its well (LU.a and LU.b).
set pmos {class pmos well nwell wmin 150 lmin 130 model sg13_lv_pmos pcell pmos params {ng=1}}
set nmos {class nmos well pwell wmin 150 lmin 130 model sg13_lv_nmos pcell nmos params {ng=1}}
set rppd {class res model rppd pcell rppd}
set cmim {class cap model cap_cmim pcell cmim}

dict create \
    name sg13g2 \
    signoff_kit ihp-sg13g2 \
    spice_unit u \
    devices [dict create \
        nfet_01v8      $nmos \
        sg13_lv_nmos   $nmos \
        nfet_01v8_lvt  $nmos \
        pfet_01v8      $pmos \
        sg13_lv_pmos   $pmos \
        pfet_01v8_lvt  $pmos \
        rppd           $rppd \
        res_xhigh_po   $rppd \
        res_high_po    $rppd \
        cap_cmim       $cmim \
        cap_mim_m3_1   $cmim \
    ] \
    layers {
        diff {1 0} poly {5 0} m1 {8 0} m2 {10 0} via2 {29 0} m3 {30 0} via3 {49 0} m4 {50 0}
        nwell {31 0} resbody {128 0}
    } \
    pins {m2 {10 2} m3 {30 2} m4 {50 2}} \
    texts {m2 {10 25} m3 {30 25} m4 {50 25}} \
    check {
        layers {
            diff 1/0 poly 5/0 cont 6/0 m1 8/0 via1 19/0 m2 10/0 via2 29/0 m3 30/0
            nwell 31/0 pimplant 14/0 resbody 128/0
        }
        labels {m1 8/2 m2 10/2 m3 30/2}
        stack {sd:cont poly:cont tap:cont cont:m1 m1:via1 via1:m2 m2:via2 via2:m3}
        devices {rppd {14/0 28/0 111/0}}
    } \
    rules {
        grid 5
        finger_fine_below 300 finger_fine_step 10
        pitch_space {diff 210 poly 180 m1 180}
        m1_width 160 m1_space 180
        m2_width 200 m2_space 210
        m2_pitch 480
        m3_width 200 m3_space 210
        via1_land 290 via2_land 290
        ring_width 400 ring_metal 300 ring_space 400
        tie_reach 20000
        well_enclose_tap 240 well_space_ptap 310
        res_width 1000 res_space 300 res_row_space 310
        route {
            branch 200 trunk 290 track 500 margin 240 gap 1920 tracks 48 trunk_length 500
            via2 190 via2_m2 {200 290} via2_m3 {500 290}
            via3 190 via3_m3 {500 290} via3_m4 {380 380}
            strap 600 m4_space 240
        }
    }
