# SG13G2 capacitor array table

# Lengths are in nanometres. The cmim unit sits between Metal5, its bottom
# plate, and TopMetal1, its top plate. Bits run on Metal5 stubs to Metal4
# tracks, and the common top plate on TopMetal2 above the units. Each net
# ends on a Metal2 pin at the top edge. The stacks stand one TopMetal1 space
# (pin_space) above the top row, and the pins reach half the TopMetal2 space
# (pin_reach) past them, so that a neighbour's TopMetal2 stays clear. Each
# pad is a square that encloses its vias and holds its metal's least area.

# The value line gives the unit's capacitance at tt from the kit's model of
# cap_cmim: fF/um2 of area, the nm that each side grows by, and fF/um of
# perimeter.
dict create \
    side_min 2400 side_max 30000 side_default 4000 \
    value {1.5 0 0.04} \
    layers {
        cap {36 0} bottom {67 0} top {126 0}
    } \
    metals {
        track {50 0} stub {67 0} plate {126 0} up {134 0} pin {10 0} m3 {30 0}
    } \
    vias {
        track {{66 0} 190} short {{125 0} 420} up {{133 0} 900} via2 {{29 0} 190} via3 {{49 0} 190}
    } \
    pins {
        pin {10 2}
    } \
    stacks {
        stub {pads {{track 400} {m3 400}} vias {track via3 via2}}
        up {pads {{plate 2000} {stub 620} {track 400} {m3 400}} vias {up short track via3 via2}}
    } \
    rules {
        cap_space 600
        track_width 290 track_space 240
        stub_width 290 stub_space 600 stub_land 620
        short_width 1640 short_gap 0 plate_space 1640
        up_width 2000 up_space 2000
        pin_width 290 pin_space 1640 pin_reach 1000
    } \
    check {
        layers {
            cap 36/0 m2 10/0 via2 29/0 m3 30/0 via3 49/0 track 50/0 track_via 66/0
            stub 67/0 short_via 125/0 plate 126/0 up_via 133/0 up 134/0 top_via 129/0
        }
        labels {m2 10/2 stub 67/2 up 134/2}
        stack {
            m2:via2 via2:m3 m3:via3 via3:track track:track_via track_via:stub
            stub:short_via short_via:plate plate:up_via up_via:up
        }
        cut {}
    }
