# lah::device tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory device_scratch]

# take ngspice runs from the benches' helpers, failing a test and not the file
set tool device.test
source [file join $root benches array_common.tcl]
proc fail {message {status 1}} {
    error $message
}

# call one device on a kit, keep what it recorded, and forget it
proc device_of {kit args} {
    lah::kit $kit
    set status [catch {lah::device d {*}$args} message]
    if {$status} {
        lah::reset
        return -code error $message
    }
    set prim [dict get $lah::prims d]
    lah::reset
    return $prim
}

# call one device and return its refusal, or accepted
proc refusal {kit args} {
    if {[catch {device_of $kit {*}$args} message]} {
        return $message
    }
    return accepted
}

# give the schematic, the record and the ports of a device with its guard
proc views_of {kit calls} {
    lah::kit $kit
    namespace eval :: $calls
    set name [lindex $lah::order 0]
    set result [list [lah::schematic $name] [lah::record_device $name] [lah::ports $name]]
    lah::reset
    return $result
}

foreach kit {sky130 sg13g2} {
    # size each kind
    test device-1.$kit.1 "a transistor of three fingers on $kit" -body {
        set prim [device_of $kit -dev nfet_01v8 -w 2 -l 0.5 -nf 3]
        list [dict get $prim kind] [dict get $prim w] [dict get $prim l] [dict get $prim nf] \
            [dict get $prim dummies] [dict get $prim row]
    } -result {mos 2000 500 3 0 MMM}

    test device-1.$kit.2 "a transistor takes one finger and no dummies by default on $kit" -body {
        set prim [device_of $kit -dev pfet_01v8 -w 1 -l 0.5]
        list [dict get $prim nf] [dict get $prim dummies]
    } -result {1 0}

    test device-1.$kit.3 "a resistor from its value is one strip on $kit" -body {
        set prim [device_of $kit -dev res_high_po -unit 2k]
        list [dict get $prim kind] [dict get $prim units] [expr {abs([dict get $prim ohms] - 2000) < 10}]
    } -result {res 1 1}

    test device-1.$kit.4 "a value past the longest strip splits into equal strips on $kit" -body {
        set prim [device_of $kit -dev rppd -unit 1meg]
        set total [expr {[dict get $prim units] * [dict get $prim ohms]}]
        list [expr {[dict get $prim units] > 1}] [expr {abs($total - 1e6) < 1e6 * 0.002}] \
            [expr {[dict get $prim l] <= 50000}]
    } -result {1 1 1}

    # arrange capacitor units nearest a square, unequal counts in turn
    foreach {count rows columns} {1 1 1 5 1 5 10 2 5 12 3 4 7 1 7 16 4 4} {
        test device-1.$kit.cap$count "$count capacitor units stand in $rows by $columns on $kit" -body {
            set prim [device_of $kit -dev cap_cmim -w 4 -l 4 -count $count]
            set plan [dict get $prim plan]
            list [llength $plan] [llength [lindex $plan 0]] [llength [concat {*}$plan]]
        } -result [list $rows $columns $count]
    }

    # refuse the options of another kind
    test device-2.$kit.1 "-nf on a resistor is refused on $kit" -body {
        refusal $kit -dev res_high_po -unit 2k -nf 2
    } -result {lah::device d: -nf is no option of a resistor such as res_high_po; a resistor takes -unit -w -l -dummies}

    test device-2.$kit.2 "-count on a transistor is refused on $kit" -body {
        refusal $kit -dev nfet_01v8 -w 1 -l 0.5 -count 2
    } -result {lah::device d: -count is no option of a transistor such as nfet_01v8; a transistor takes -w -l -nf -dummies}

    test device-2.$kit.3 "-dummies on a capacitor is refused on $kit" -body {
        refusal $kit -dev cap_cmim -w 4 -l 4 -dummies 1
    } -result {lah::device d: -dummies is no option of a capacitor such as cap_cmim; a capacitor takes -w -l -count}

    test device-2.$kit.4 "-unit and -l together are refused on $kit" -body {
        refusal $kit -dev rppd -unit 2k -l 5
    } -result {lah::device d: a resistor takes -unit or -l, not both; -unit chooses the length}

    test device-2.$kit.5 "a resistor without a value or a length is refused on $kit" -body {
        refusal $kit -dev rppd -w 1.41
    } -result {lah::device d: a resistor needs -unit, or -w and -l}

    test device-2.$kit.6 "a transistor without -l is refused on $kit" -body {
        refusal $kit -dev nfet_01v8 -w 1
    } -result {lah::device d: option -l is required for a transistor}

    test device-2.$kit.7 "an unknown device is refused on $kit" -body {
        refusal $kit -dev nokit_fet -w 1 -l 1
    } -match glob -result {lah::device d: unknown device 'nokit_fet' on kit *}

    # hold the counts to their ends
    test device-2.$kit.8 "1 and 256 fingers pass, 0 and 257 fail on $kit" -body {
        list [refusal $kit -dev nfet_01v8 -w 1 -l 0.5 -nf 1] [refusal $kit -dev nfet_01v8 -w 1 -l 0.5 -nf 256] \
            [refusal $kit -dev nfet_01v8 -w 1 -l 0.5 -nf 0] [refusal $kit -dev nfet_01v8 -w 1 -l 0.5 -nf 257]
    } -match glob -result {accepted accepted {*-nf must be a whole number from 1 to 256*} {*-nf must be a whole number from 1 to 256*}}

    test device-2.$kit.9 "16 dummies pass and 17 fail on $kit" -body {
        list [refusal $kit -dev nfet_01v8 -w 1 -l 0.5 -dummies 16] [refusal $kit -dev rppd -unit 2k -dummies 17]
    } -match glob -result {accepted {*-dummies must be a whole number from 0 to 16*}}

    test device-2.$kit.10 "1 and 256 capacitor units pass, 0 and 257 fail on $kit" -body {
        list [refusal $kit -dev cap_cmim -w 4 -l 4 -count 256] [refusal $kit -dev cap_cmim -w 4 -l 4 -count 0] \
            [refusal $kit -dev cap_cmim -w 4 -l 4 -count 257]
    } -match glob -result {accepted {*-count must be a whole number from 1 to 256*} {*-count must be a whole number from 1 to 256*}}

    test device-2.$kit.11 "a capacitor side of 2.4 and 30 um passes, 2.39 and 30.01 um fail on $kit" -body {
        list [refusal $kit -dev cap_cmim -w 2.4 -l 30] [refusal $kit -dev cap_cmim -w 2.39 -l 4] \
            [refusal $kit -dev cap_cmim -w 4 -l 30.01]
    } -match glob -result {accepted {*-w 2.39 um is below 2.4 um*} {*-l 30.01 um is above 30 um*}}

    test device-2.$kit.12 "a strip width that the table lacks is refused on $kit" -body {
        refusal $kit -dev res_high_po -w 1.5 -l 5
    } -match glob -result {lah::device d: -w 1.5 um is not a width of * that the kit table holds*}

    test device-2.$kit.13 "a strip of 50 um passes and one of 50.01 um fails on $kit" -body {
        set width [dict get {sky130 1.41 sg13g2 1} $kit]
        list [refusal $kit -dev res_high_po -w $width -l 50] [refusal $kit -dev res_high_po -w $width -l 50.01]
    } -match glob -result {accepted {*-l 50.01 um lies outside * to 50 um*}}

    test device-2.$kit.14 "a value below the shortest strip is refused on $kit" -body {
        refusal $kit -dev res_high_po -unit 10
    } -match glob -result {*a unit of 10 ohm is below the smallest drawable unit*}

    test device-2.$kit.15 "a value of more than 256 strips is refused on $kit" -body {
        refusal $kit -dev res_high_po -unit 10meg
    } -match glob -result {*a resistor of 1e+07 ohm needs * strips of *, more than the library's 256}

    test device-2.$kit.16 "a guard on a capacitor is refused on $kit" -body {
        lah::kit $kit
        lah::device c -dev cap_cmim -w 4 -l 4
        set status [catch {lah::guard c -ring ptap} message]
        lah::reset
        list $status $message
    } -result {1 {lah::guard c: a capacitor sits in no well of its own, so no guard ring ties it}}

    test device-2.$kit.17 "a transistor without a guard ring is refused before building on $kit" -body {
        lah::kit $kit
        lah::device m -dev nfet_01v8 -w 1 -l 0.5
        set status [catch {lah::ready} message]
        lah::reset
        list $status $message
    } -result {1 {lah::build: device m has no guard ring, so nothing ties its well}}

    test device-2.$kit.18 "a ring on the drain is refused on $kit" -body {
        lah::kit $kit
        lah::device m -dev pfet_01v8 -w 1 -l 0.5
        set status [catch {lah::guard m -ring ntap -net d} message]
        lah::reset
        list $status $message
    } -result {1 {lah::guard m: -net d is a terminal of the device itself}}
}

# the shortest strip on SKY130, whose 0.5 um strips Magic's DRC flags
test device-3.1 {a SKY130 strip of 0.5 um is refused and one of 0.51 um passes} -body {
    list [refusal sky130 -dev res_xhigh_po -w 0.35 -l 0.5] [refusal sky130 -dev res_xhigh_po -w 0.35 -l 0.51]
} -match glob -result {{*-l 0.5 um lies outside 0.51 to 50 um*} accepted}

test device-3.2 {an SG13G2 strip of 0.5 um passes} -body {
    refusal sg13g2 -dev rppd -w 0.5 -l 0.5
} -result accepted

# write each kind's schematic, record and ports
test device-4.1 {a transistor's schematic, record and ports on sky130} -body {
    views_of sky130 {
        lah::device sw -dev nfet_01v8_lvt -w 13 -l 0.15 -nf 2 -dummies 1
        lah::guard sw -ring ptap
    }
} -result [list "* sw: lah device written by lah::schematic from its call
.subckt sw d g s vss
Xsw d g s vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 m=2
.ends sw
" {{primitive sw device} {kind mos} {device sky130_fd_pr__nfet_01v8_lvt nmos} {finger 13000 150} {dummies 1} {centroid 0} {row MM} {role M g d s 2} {ring ptap vss}} {d g s vss}]

test device-4.2 {a PMOS whose well is on its source has no port beside d, g and s} -body {
    lindex [views_of sg13g2 {
        lah::device src -dev pfet_01v8 -w 9.5 -l 0.5 -nf 3
        lah::guard src -ring ntap -net s -shield vss
    }] 2
} -result {d g s vss}

test device-4.3 {a resistor of two strips on sg13g2} -body {
    views_of sg13g2 {
        lah::device r -dev rppd -unit 20k -dummies 1
        lah::guard r -ring ptap
    }
} -match glob -result [list "* r: lah device written by lah::schematic from its call
.subckt r p n vss
Xr_1 p n1 vss rppd w=1u l=*u
Xr_2 n1 n vss rppd w=1u l=*u
.ends r
" {{primitive r device} {kind res} {device rppd res} {unit 1000 * *} {dummies 1} {string 2} {ends p n} {ring ptap vss}} {p n vss}]

test device-4.4 {a capacitor of five units on sky130} -body {
    views_of sky130 {
        lah::device cc -dev cap_mim_m3_1 -w 10 -l 10 -count 5
    }
} -result [list "* cc: lah device written by lah::schematic from its call
.subckt cc top bottom
Xcc top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5
.ends cc
" {{primitive cc device} {kind cap} {device sky130_fd_pr__cap_mim_m3_1 cap} {unit 10000 10000} {dummyring 0} {centroid 0} {top top} {bit bottom 5} {plan bottom bottom bottom bottom bottom}} {top bottom}]

# compare the documented values with an ngspice run of each schematic at tt
proc documented {} {
    set values {}
    foreach line [split [lah::read_file [file join $::root README.md]] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim [string map {` ""} $cell]}]
        if {[llength $cells] == 4 && [lindex $cells 1] in {rz cc} && [lindex $cells 0] in {SKY130 SG13G2}} {
            dict set values [string tolower [lindex $cells 0]] [lindex $cells 1] [lrange $cells 2 3]
        }
    }
    if {[dict size $values] != 2} {
        error "the README's table of printed device values is missing or garbled"
    }
    return $values
}

proc datasheet {} {
    set text [lah::read_file [file join $::root doc vga.rst]]
    set result {}
    foreach device {Rz Cc} pattern {{([0-9.]+) Ohm} {([0-9.]+) pF}} {
        if {![regexp "\\* - $device\\n\\s+- \[^\\n\]*?$pattern\\n\\s+- \[^\\n\]*?$pattern" $text -> sky sg]} {
            error "the datasheet has no row $device with a value for each kit"
        }
        dict set result sky130 [string tolower $device] $sky
        dict set result sg13g2 [string tolower $device] $sg
    }
    return $result
}

# build each documented size and simulate its schematic, value in ohm or F
proc simulated {kit device size} {
    set numbers [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $size]
    lah::kit $kit
    if {$device eq "rz"} {
        lassign $numbers w l
        lah::device rz -dev res_high_po -w $w -l $l
        lah::guard rz -ring ptap
        set probe "V1 a 0 1\nX1 a 0 0 rz"
        set measure {op "let value = 1/(-i(v1))"}
        set own [expr {[dict get $lah::prims rz units] * [dict get $lah::prims rz ohms]}]
    } else {
        lassign $numbers count w l
        lah::device cc -dev cap_mim_m3_1 -w $w -l $l -count $count
        set probe "V1 a 0 dc 0 ac 1\nX1 a 0 cc"
        set measure {"ac lin 1 1meg 1meg" "let value = mag(i(v1))/(2*pi*1e6)"}
        set own [dict get $lah::prims cc farads]
    }
    set schematic [lah::schematic $device]
    lah::reset

    set models [dict get {
        sky130 {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt}
        sg13g2 {.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ}
    } $kit]
    set folder [file join $::scratch $kit.$device]
    file mkdir $folder
    write_text [file join $folder value.sp] [join [list "* $device on $kit at tt" \
        [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $models] $schematic $probe \
        .control {*}$measure "print value" .endc .end] \n]
    set printed [printed [run_ngspice $folder value.sp $kit]]
    if {![dict exists $printed value]} {
        error "ngspice printed no value for $device on $kit"
    }
    return [list [dict get $printed value] $own]
}

proc near {a b} {
    expr {abs($a / $b - 1) < 0.01}
}

foreach kit {sky130 sg13g2} {
    foreach device {rz cc} scale {1 1e-12} {
        test device-5.$kit.$device "the documented $device on $kit agrees with ngspice within 1 %" -body {
            lassign [dict get [documented] $kit $device] size readme
            lassign [simulated $kit $device $size] value own
            set sheet [expr {[dict get [datasheet] $kit $device] * $scale}]
            set readme [expr {[lindex $readme 0] * $scale}]
            list [near $readme $value] [near $sheet $value] [near $own $value]
        } -result {1 1 1}
    }
}

# catch a factor of two and a missing table
test device-5.3 {a value half the simulated one is no match} -body {
    list [near 930 1860.1] [near 1860 1860.1] [near 1841 1860.1]
} -result {0 1 0}

test device-5.4 {a README without the value table fails} -body {
    set ::root [makeDirectory device_empty]
    makeFile "# nothing\n" [file join $::root README.md]
    documented
} -cleanup {
    set ::root [file dirname $here]
} -returnCodes error -result {the README's table of printed device values is missing or garbled}

test device-5.5 {a datasheet without a value for each kit fails} -body {
    set ::root [makeDirectory device_sheet]
    file mkdir [file join $::root doc]
    makeFile "   * - Rz\n     - 1.41/6.87 um, 1860 Ohm\n" [file join $::root doc vga.rst]
    datasheet
} -cleanup {
    set ::root [file dirname $here]
} -returnCodes error -result {the datasheet has no row Rz with a value for each kit}

cleanupTests
