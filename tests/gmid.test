# gm/Id table lookup tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root characterisation lookup.tcl]
set cases [file join $here cases]
set small [file join $cases gmid_small.tcl]
set scratch [makeDirectory gmid_scratch]
set pdk $env(PDK_ROOT)

# compare two dicts of numbers, each value within a relative tolerance
proc near {got expected {tolerance 1e-9}} {
    set misses {}
    dict for {name value} $expected {
        set have [dict get $got $name]
        if {abs($have - $value) > $tolerance * max(abs($value), 1e-300)} {
            lappend misses "$name $have, not $value"
        }
    }
    if {[llength $misses]} {
        return [join $misses "; "]
    }
    return ok
}

# give the message of a failing script
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error: $message"
    }
    return $message
}

# name the columns of a row
proc row {values} {
    return [gmid::row_dict $values]
}

# the committed tables: every corner, device and length, with full sweeps

test gmid-1.1 {the sky130 table holds every corner, device and length} -body {
    gmid::load sky130
    set found {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        foreach device {sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt} {
            foreach length [gmid::lengths sky130 $device] {
                lappend found [llength [gmid::rows sky130 $corner $device $length]]
            }
        }
    }
    list [gmid::lengths sky130 sky130_fd_pr__pfet_01v8_lvt] [gmid::lengths sky130 sky130_fd_pr__nfet_01v8] \
        [llength $found] [lsort -unique $found]
} -result {{350 500 1000 2000 4000} {150 350 500 1000 2000 4000} 92 69}

test gmid-1.2 {the sg13g2 table holds every corner, device and length} -body {
    gmid::load sg13g2
    set found {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        foreach device {sg13_lv_pmos sg13_lv_nmos} {
            foreach length [gmid::lengths sg13g2 $device] {
                lappend found [llength [gmid::rows sg13g2 $corner $device $length]]
            }
        }
    }
    list [gmid::lengths sg13g2 sg13_lv_pmos] [llength $found] [lsort -unique $found]
} -result {{130 500 1000 2000 4000} 40 45}

test gmid-1.3 {each corner's switch is the kit's low-Vt or lv NMOS} -body {
    gmid::load sky130
    gmid::load sg13g2
    set devices {}
    foreach kit {sky130 sg13g2} {
        foreach corner {tt ss_hot ss_cold ff_cold} {
            set switch [gmid::switch $kit $corner]
            if {[dict get $switch ron_w] <= 0 || [dict get $switch cj_w] <= 0} {
                error "$kit $corner: $switch"
            }
            lappend devices [dict get $switch device]
        }
    }
    lsort -unique $devices
} -result {sg13_lv_nmos sky130_fd_pr__nfet_01v8_lvt}

# interpolation in each key, at a row and between rows

test gmid-2.1 {vgs at a row gives that row} -body {
    gmid::load sky130 $small
    near [gmid::at sky130 tt devp 500 vgs 0.3] [row {0.3 2e-08 18 0.8 1.6e-15 5e-16 2e-26 4e-27}] 0
} -result ok

test gmid-2.2 {vgs between rows interpolates every column} -body {
    gmid::load sky130 $small
    near [gmid::at sky130 tt devp 500 vgs 0.375] [row {0.375 8e-08 13.5 0.65 1.9e-15 5e-16 8e-26 4.6e-26}]
} -result ok

test gmid-2.3 {id_w at a row gives that row} -body {
    gmid::load sky130 $small
    near [gmid::at sky130 tt devp 500 id_w 1e-07] [row {0.4 1e-07 12 0.6 2.0e-15 5e-16 1e-25 6e-26}] 0
} -result ok

test gmid-2.4 {id_w between rows interpolates linearly in id_w} -body {
    gmid::load sky130 $small
    near [gmid::at sky130 tt devp 500 id_w 1.5e-07] [row {0.425 1.5e-07 10.5 0.55 2.1e-15 5.25e-16 1.5e-25 9.5e-26}]
} -result ok

test gmid-2.5 {gm_id at a row gives that row} -body {
    gmid::load sky130 $small
    near [gmid::at sky130 tt devp 500 gm_id 12] [row {0.4 1e-07 12 0.6 2.0e-15 5e-16 1e-25 6e-26}] 0
} -result ok

test gmid-2.6 {gm_id between rows interpolates linearly in gm_id} -body {
    gmid::load sky130 $small
    near [gmid::at sky130 tt devp 500 gm_id 15] [row {0.35 6e-08 15 0.7 1.8e-15 5e-16 6e-26 3.2e-26}]
} -result ok

test gmid-2.7 {gm_id reads the falling part, not the rise below the peak} -body {
    gmid::load sky130 $small
    dict get [gmid::at sky130 tt devp 500 gm_id 21] vgs
} -result 0.25

test gmid-2.8 {gm_id of the first row's value lies on the falling part} -body {
    gmid::load sky130 $small
    format %.4f [dict get [gmid::at sky130 tt devp 500 gm_id 20] vgs]
} -result 0.2667

test gmid-2.9 {gm_id with the peak at the first row uses every row} -body {
    gmid::load sky130 $small
    list [dict get [gmid::at sky130 tt devp 1000 gm_id 25] vgs] [dict get [gmid::at sky130 tt devp 1000 gm_id 10] vgs]
} -result {0.100 0.400}

test gmid-2.10 {id_w on a floor reads only the rows above it} -body {
    gmid::load sky130 $small
    set vgs [dict get [gmid::at sky130 tt devn 500 id_w 6e-14] vgs]
    expr {$vgs > 0.3 && $vgs < 0.4}
} -result 1

test gmid-2.11 {id_w without a floor uses every row} -body {
    gmid::load sky130 $small
    dict get [gmid::at sky130 tt devp 500 id_w 1e-09] vgs
} -result 0.100

test gmid-2.12 {each corner has its own table} -body {
    gmid::load sky130 $small
    dict get [gmid::at sky130 ss_cold devp 500 vgs 0.15] gm_id
} -result 20.5

# values past the ends of a table

test gmid-3.1 {vgs just past the top row is refused with the range} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 vgs 0.5001}
} -result {gmid: vgs 0.5001 lies outside 0.100 to 0.500 for devp at 500 nm, tt, sky130}

test gmid-3.2 {vgs just below the first row is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 vgs 0.0999}
} -match glob -result {gmid: vgs 0.0999 lies outside 0.100 to 0.500 *}

test gmid-3.3 {id_w just past the top row is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 id_w 3.0001e-07}
} -match glob -result {gmid: id_w 3.0001e-07 lies outside 1e-09 to 3e-07 *}

test gmid-3.4 {id_w just below the first row is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 id_w 0.9999e-09}
} -match glob -result {gmid: id_w 0.9999e-09 lies outside 1e-09 to 3e-07 *}

test gmid-3.5 {id_w below a floor's last row is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devn 500 id_w 5.8e-14}
} -match glob -result {gmid: id_w 5.8e-14 lies outside 5.9e-14 to 1e-08 *}

test gmid-3.6 {gm_id just above the peak is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 gm_id 24.001}
} -match glob -result {gmid: gm_id 24.001 lies outside 6 to 24 *}

test gmid-3.7 {gm_id just below the last row is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 gm_id 5.999}
} -match glob -result {gmid: gm_id 5.999 lies outside 6 to 24 *}

# unknown names

test gmid-4.1 {an untabulated length is refused with the known lengths} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 700 vgs 0.3}
} -result {gmid: no length 700 nm of devp in sky130; known lengths: 500, 1000}

test gmid-4.2 {an unknown device is refused with the known devices} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devx 500 vgs 0.3}
} -result {gmid: no device devx in sky130; known devices: devp, devn}

test gmid-4.3 {an unknown corner is refused with the known corners} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 fs devp 500 vgs 0.3}
} -result {gmid: no corner fs in sky130; known corners: tt, ss_cold}

test gmid-4.4 {an unknown kit is refused with the known kits} -body {
    refusal {gmid::at nokit tt devp 500 vgs 0.3}
} -result {gmid: unknown kit nokit; known kits: sky130, sg13g2}

test gmid-4.5 {an unknown key is refused with the known keys} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 gds_id 0.7}
} -result {gmid: unknown key gds_id; known keys: gm_id, id_w, vgs}

test gmid-4.6 {a value that is no number is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 vgs high}
} -result {gmid: vgs value is not a number: high}

test gmid-4.7 {a value of NaN is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::at sky130 tt devp 500 gm_id NaN}
} -result {gmid: gm_id value is not a number: NaN}

test gmid-4.8 {the switch gives its device, ron_w and cj_w at vcm} -body {
    gmid::load sky130 $small
    gmid::switch sky130 ss_cold
} -result {device devn ron_w 3000 cj_w 1.2e-15}

test gmid-4.9 {the switch of an unknown corner is refused} -body {
    gmid::load sky130 $small
    refusal {gmid::switch sky130 ff_cold}
} -result {gmid: no corner ff_cold in sky130; known corners: tt, ss_cold}

test gmid-4.10 {the switch of an unknown kit is refused} -body {
    refusal {gmid::switch nokit tt}
} -result {gmid: unknown kit nokit; known kits: sky130, sg13g2}

test gmid-4.11 {lengths of a device come sorted} -body {
    gmid::load sky130 $small
    gmid::lengths sky130 devp
} -result {500 1000}

test gmid-4.12 {lengths of an unknown device are refused} -body {
    gmid::load sky130 $small
    refusal {gmid::lengths sky130 devx}
} -result {gmid: no device devx in sky130; known devices: devp, devn}

# missing and garbled table files

test gmid-5.1 {a missing table file fails} -body {
    refusal {gmid::load sky130 [file join $cases gmid_missing.tcl]}
} -match glob -result {gmid: no table file */gmid_missing.tcl for sky130; run "make characterise"}

test gmid-5.2 {loading an unknown kit fails} -body {
    refusal {gmid::load nokit $small}
} -result {gmid: unknown kit nokit; known kits: sky130, sg13g2}

test gmid-5.3 {a table of another kit fails} -body {
    refusal {gmid::load sg13g2 $small}
} -match glob -result {gmid: */gmid_small.tcl is garbled: it holds kit sky130, not sg13g2}

foreach {case name expected} {
    4 row     {*is garbled: a row of tt devp 500 holds 7 values, not 8:*}
    5 number  {*is garbled: gm_id of tt devp 500 is not a number: 2x4}
    6 cut     {*is garbled: missing close-brace*}
    7 command {*is garbled: invalid command name "set"}
    8 order   {*is garbled: vgs of tt devp 500 does not rise at 0.100}
    9 switch  {*is garbled: corner tt has no switch line}
} {
    test gmid-5.$case "a garbled table file ($name) fails" -body {
        refusal {gmid::load sky130 [file join $cases gmid_garbled_$name.tcl]}
    } -match glob -result $expected
}

# the table against independent ngspice runs at another width and bias

# run a deck in its own folder and give its output
proc simulate {kit name lines} {
    set folder [file join $::scratch $kit]
    file mkdir $folder
    set handle [open [file join $folder $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
    if {$kit eq "sg13g2"} {
        file copy -force [file join $::pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set ::env(PDK) ihp-sg13g2
    }
    puts "gmid.test: running ngspice on $name ($kit)"
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b $name.sp 2>@1]
    } finally {
        cd $here
    }
    return $output
}

# read "name = value" lines, complex values as two numbers
proc printed {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name [split $value ,]
        } elseif {[regexp {^@spectrum (.*)$} [string trim $line] -> spectrum]} {
            dict set values spectrum $spectrum
        }
    }
    return $values
}

# hold measured figures to the table's, each within 10 %
proc agree {label table measured} {
    set misses {}
    dict for {name value} $table {
        set have [dict get $measured $name]
        puts [format "gmid.test: %s %s table %.4g, run %.4g" $label $name $value $have]
        if {abs($have - $value) > 0.1 * abs($value)} {
            lappend misses $name
        }
    }
    if {[llength $misses]} {
        return "off by more than 10 %: $misses"
    }
    return ok
}

# measure id, gm, Cgg and drain noise, the white part at 100 MHz
proc measured {values} {
    set omega [expr {2 * acos(-1) * 1e6}]
    lassign [dict get $values spectrum] total white
    return [dict create \
        id [expr {abs([lindex [dict get $values op_id] 0])}] \
        gm [expr {abs([lindex [dict get $values ac_id] 0])}] \
        cgg [expr {abs([lindex [dict get $values ac_ig] 1]) / $omega}] \
        sid_th [expr {$white ** 2}] \
        sid_fl [expr {$total ** 2 - $white ** 2}]]
}

# scale the table's figures per um to a width
proc scaled {row width} {
    return [dict create \
        id [expr {[dict get $row id_w] * $width}] \
        gm [expr {[dict get $row gm_id] * [dict get $row id_w] * $width}] \
        cgg [expr {[dict get $row cgg_w] * $width}] \
        sid_th [expr {[dict get $row sid_th_w] * $width}] \
        sid_fl [expr {[dict get $row sid_fl_w] * $width}]]
}

# print the figures each deck below measures
set control {
    ".control" "set num_threads=1" "set numdgt=7"
    "op" "let op_id = i(Vd)" "print op_id" "destroy all"
    "ac lin 1 1e6 1e6" "let ac_id = i(Vd)" "let ac_ig = i(Vg)" "print ac_id ac_ig" "destroy all"
    "noise v(out) Vg lin 2 1e6 1e8" "setplot noise1" "echo @spectrum $&onoise_spectrum"
}

test gmid-6.1 {sky130 pfet_01v8_lvt 8/0.5 um at 0.61 V agrees with the table} -body {
    gmid::load sky130
    set output [simulate sky130 pfet_lvt [list "* pfet_01v8_lvt 8/0.5 um, source at 1.8 V" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        "Vs s 0 1.8" "Vg g 0 dc 1.19 ac 1" "Vd d 0 dc 1.2" \
        "X1 d g s s sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58" \
        "H1 out 0 Vd 1" {*}$control ".endc" ".end"]]
    agree "sky130 pfet_01v8_lvt 8/0.5 at 0.61 V" \
        [scaled [gmid::at sky130 tt sky130_fd_pr__pfet_01v8_lvt 500 vgs 0.61] 8] [measured [printed $output]]
} -result ok

test gmid-6.2 {sg13g2 sg13_lv_nmos 4/1 um at 0.56 V agrees with the table} -body {
    gmid::load sg13g2
    set output [simulate sg13g2 nmos [list "* sg13_lv_nmos 4/1 um" \
        ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" ".temp 27" \
        "Vg g 0 dc 0.56 ac 1" "Vd d 0 dc 0.4" \
        "X1 d g 0 0 sg13_lv_nmos w=4u l=1u ng=1" \
        "H1 out 0 Vd 1" {*}$control ".endc" ".end"]]
    agree "sg13g2 sg13_lv_nmos 4/1 at 0.56 V" \
        [scaled [gmid::at sg13g2 tt sg13_lv_nmos 1000 vgs 0.56] 4] [measured [printed $output]]
} -result ok

test gmid-6.3 {the sky130 switch at 5/0.15 um agrees with the table's ron_w} -body {
    gmid::load sky130
    set output [simulate sky130 switch [list "* nfet_01v8_lvt switch 5/0.15 um with its channel at 0.7 V" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        "Vg g 0 1.8" "Vs s 0 0.6995" "Vd d 0 0.7005" \
        "X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58" \
        ".control" "set num_threads=1" "op" "let ron_w = 5 * 0.001 / i(Vs)" "print ron_w" ".endc" ".end"]]
    agree "sky130 switch 5/0.15 at 0.7 V" [dict create ron_w [dict get [gmid::switch sky130 tt] ron_w]] \
        [dict create ron_w [lindex [dict get [printed $output] ron_w] 0]]
} -result ok

cleanupTests
