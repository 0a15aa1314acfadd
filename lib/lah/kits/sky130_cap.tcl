# SKY130 capacitor array table

# Lengths are in nanometres. The MIM unit sits between metal 3, its bottom
# plate, and metal 4, its top plate. Bits run on metal 3 stubs to metal 2
# tracks, and the common top plate on metal 5 above the units. Each net ends
# on a metal 2 pin at the top edge. The stacks stand one metal 3 and metal 4
# space (pin_space) above the top row, and the pins reach half the metal 5
# space (pin_reach) past them, so that a neighbour's metal 5 stays clear.
# Each pad is a square that encloses its vias and holds its metal's least
# area.

# The value line gives the unit's capacitance at tt from the kit's model of
# sky130_fd_pr__cap_mim_m3_1: fF/um2 of area, the nm that each side grows
# by, and fF/um of perimeter.
dict create \
    side_min 2400 side_max 30000 side_default 4000 \
    value {2.0 150 0} \
    layers {
        cap {89 44} bottom {70 20} top {71 20}
    } \
    metals {
        track metal2 stub metal3 plate metal4 up metal5 pin metal2
    } \
    vias {
        track {via2 280} short {via3 320} up {via4 1180}
    } \
    stacks {
        stub {pads {} vias {track}}
        up {pads {{plate 1180} {stub 1180}} vias {up short track}}
    } \
    rules {
        cap_space 1200
        track_width 370 track_space 140
        stub_width 370 stub_space 1200 stub_land 370
        short_width 370 short_gap 200 plate_space 300
        up_width 1600 up_space 1600
        pin_width 370 pin_space 300 pin_reach 800
    } \
    check {
        layers {
            cap 89/44 track 69/20 track_via 69/44 stub 70/20 short_via 70/44
            plate 71/20 up_via 71/44 up 72/20
        }
        labels {track 69/5 stub 70/5 up 72/5}
        stack {track:track_via track_via:stub stub:short_via short_via:plate plate:up_via up_via:up}
        cut short_via
    }
