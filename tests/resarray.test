# lah::resarray tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory resarray_scratch]
set built [file join $scratch built]
set checker [file join $root lib lah check_cells.tcl]
set calls [file join $here cases resarray_cells.tcl]

set example {1 1.41 2 2.82 4 5.62 8}
set three_db {1 1.41254 1.99526 2.81838 3.98107 5.62341 7.94328}

# call a string on a kit, keep what the call recorded, and forget it
proc string_of {kit args} {
    lah::kit $kit
    set status [catch {lah::resarray s {*}$args} message]
    if {$status} {
        lah::reset
        return -code error $message
    }
    set prim [dict get $lah::prims s]
    lah::reset
    return $prim
}

# the taps of a string as one list of unit counts
proc counts {prim} {
    return [dict values [dict get $prim taps]]
}

# run a script with puts silenced, because a call prints its taps
proc quiet {script} {
    rename ::puts ::lah_puts
    proc ::puts {args} {}
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::puts {}
        rename ::lah_puts ::puts
    }
}

# gains to unit counts, against cases worked by hand
#
# The first tap of N = 97 takes round(97 / 2) = 49 units, a realised gain
# of 48/49 = 0.9796. Tap t1 wants 0.9796 x 1.41 = 1.3812 and takes
# round(97 / 2.3812) = round(40.74) = 41 units, a gain of 56/41 = 1.3659, so
# step 1 is 20 log10(1.3659 / 0.9796) = 2.887 dB against 20 log10(1.41) =
# 2.984 dB, an error of -0.097 dB, the worst of the six steps. Against exact
# 3 dB steps the same taps are off by -0.113 dB at step 1.
test resarray-1.1 "the example gains give N = 97 and the plan's taps" -body {
    set prim [quiet {string_of sky130 -dev rppd -unit 2k -taps $example}]
    list [dict get $prim units] [counts $prim] [format %.4f [dict get $prim error_db]]
} -result {97 {49 41 33 26 20 15 11} 0.0972}

test resarray-1.2 "exact 3 dB gains give N = 97 with a worst step error of 0.11 dB" -body {
    set prim [quiet {string_of sg13g2 -dev rppd -unit 2k -taps $three_db}]
    list [dict get $prim units] [counts $prim] [format %.3f [dict get $prim error_db]]
} -result {97 {49 41 33 26 20 15 11} 0.113}

test resarray-1.3 "a bound just above the achievable error keeps N = 97" -body {
    set prim [quiet {string_of sky130 -dev rppd -unit 2k -taps $example -bound 0.0973}]
    dict get $prim units
} -result 97

test resarray-1.4 "a bound just below it moves to N = 126" -body {
    set prim [quiet {string_of sky130 -dev rppd -unit 2k -taps $example -bound 0.0972}]
    list [dict get $prim units] [counts $prim] [expr {[dict get $prim error_db] <= 0.0972}]
} -result {126 {63 52 42 33 25 19 14} 1}

test resarray-1.5 "exact gains of 1, 2 and 4 give the smallest exact string" -body {
    set prim [quiet {string_of sg13g2 -dev rppd -unit 2k -taps {1 2 4}}]
    list [dict get $prim units] [counts $prim] [dict get $prim error_db]
} -result {30 {15 10 6} 0.0}

test resarray-1.6 "an unreachable bound is refused with the best string" -body {
    quiet {string_of sky130 -dev rppd -unit 2k -taps $example -bound 0.001}
} -returnCodes error -result {lah::resarray s: no string of up to 256 units holds every step within 0.001 dB, the best is 0.041 dB at N = 223}

test resarray-1.7 "the call prints each tap's count and rounding error" -body {
    lah::kit sky130
    set printed {}
    rename ::puts ::lah_puts
    proc ::puts {args} {lappend ::printed [lindex $args end]}
    try {
        lah::resarray s -dev rppd -unit 2k -taps $example
    } finally {
        rename ::puts {}
        rename ::lah_puts ::puts
        lah::reset
    }
    set lines $printed
    list [llength $lines] [lindex $lines 2] [lindex $lines end]
} -result {9 {lah::resarray s: tap t1 at 41 units, gain 1.3659 for 1.41, -0.276 dB, step error -0.097 dB} {lah::resarray s: worst step error 0.097 dB}}

# units sized from the kit's resistor tables
test resarray-2.1 "a 2 kOhm unit on SKY130 is 1.32 um of res_xhigh_po at 1.41 um" -body {
    set prim [quiet {string_of sky130 -dev rppd -unit 2k -taps $example}]
    list [dict get $prim device model] [dict get $prim w] [dict get $prim l] [format %.1f [dict get $prim ohms]]
} -result {sky130_fd_pr__res_xhigh_po_1p41 1410 1320 1998.4}

test resarray-2.2 "a 2 kOhm unit on SG13G2 is 7.51 um of rppd at 1 um" -body {
    set prim [quiet {string_of sg13g2 -dev rppd -unit 2k -taps $example}]
    list [dict get $prim device model] [dict get $prim w] [dict get $prim l] [format %.1f [dict get $prim ohms]]
} -result {rppd 1000 7510 1999.4}

# The SG13G2 table holds 98.507 ohm at L 1.25 um and 114.708 ohm at 1.5 um for
# W 4 um, so 104 ohm lies at 1.25 + (104 - 98.507) / (114.708 - 98.507) x 0.25
# = 1.3348 um, 1.335 um on the grid.
test resarray-2.3 "res_high_po maps to its own model on SKY130 and to rppd on SG13G2" -body {
    set sky [quiet {string_of sky130 -dev res_high_po -unit 104 -w 5.73 -taps $example}]
    set ihp [quiet {string_of sg13g2 -dev res_high_po -unit 104 -w 4 -taps $example}]
    list [dict get $sky device model] [dict get $sky l] [dict get $ihp device model] [dict get $ihp l]
} -result {sky130_fd_pr__res_high_po_5p73 550 rppd 1335}

test resarray-2.4 "the smallest drawable unit, 0.51 um long on SKY130, is accepted" -body {
    set prim [quiet {string_of sky130 -dev rppd -unit 801.92 -taps {1 2}}]
    dict get $prim l
} -result 510

test resarray-2.5 "a unit just below the smallest drawable value is refused with the reason" -body {
    quiet {string_of sky130 -dev rppd -unit 801.91 -taps {1 2}}
} -returnCodes error -result {lah::resarray s: a unit of 801.91 ohm is below the smallest drawable unit of sky130_fd_pr__res_xhigh_po at W 1.41 um, 801.92 ohm at L 0.51 um with its contact heads; the smallest at any width is 211.98 ohm at W 5.73 um}

test resarray-2.6 "the VGA's 104 ohm unit is refused at the default width on SG13G2" -body {
    quiet {string_of sg13g2 -dev res_high_po -unit 104 -taps $example}
} -returnCodes error -result {lah::resarray s: a unit of 104 ohm is below the smallest drawable unit of rppd at W 1 um, 198.46 ohm at L 0.5 um with its contact heads; the smallest at any width is 24.98 ohm at W 8 um}

test resarray-2.7 "a unit above the table is refused" -body {
    quiet {string_of sg13g2 -dev rppd -unit 30k -taps {1 2}}
} -returnCodes error -match glob -result {lah::resarray s: a unit of 30000 ohm is above the largest that the kit table holds for rppd at W 1 um, 12915.85 ohm at L 50 um}

test resarray-2.8 "a width the table does not hold is refused with the widths it holds" -body {
    quiet {string_of sky130 -dev rppd -unit 2k -w 1 -taps {1 2}}
} -returnCodes error -result {lah::resarray s: -w 1 um is not a width of sky130_fd_pr__res_xhigh_po that the kit table holds; widths: 0.35, 0.69, 1.41, 2.85, 5.73 um}

# refuse what no string can give
foreach {case taps message} {
    1 {} {option -taps is required}
    2 {2} {-taps needs two gains or more, got '2'; a string of one tap has no step to hold}
    3 {1 2 1.5} {-taps must rise, but 1.5 follows 2}
    4 {1 1} {-taps must rise, but 1 follows 1}
    5 {0.9 2} {gain 0.9 of -taps is below 1, which a tap of an inverting string cannot give}
    6 {1 two} {-taps holds 'two', which is no number}
} {
    test resarray-3.$case "taps '$taps' are refused" -body {
        quiet {string_of sky130 -dev rppd -unit 2k -taps $taps}
    } -returnCodes error -result "lah::resarray s: $message"
}

foreach {case options message} {
    1 {-dev rppd -unit 2kk -taps {1 2}} {lah::resarray s: -unit must be a resistance in ohms, such as 104, 2k or 1.5meg, got '2kk'}
    2 {-dev rppd -unit -5 -taps {1 2}} {lah::resarray s: -unit must be a resistance in ohms, such as 104, 2k or 1.5meg, got '-5'}
    3 {-dev rppd -unit 0 -taps {1 2}} {lah::resarray s: -unit must be positive, got '0'}
    4 {-dev nfet_01v8 -unit 2k -taps {1 2}} {lah::resarray s: device nfet_01v8 is a nmos, a resarray needs a resistor}
    5 {-dev cap_cmim -unit 2k -taps {1 2}} {lah::resarray s: device cap_cmim is a cap, a resarray needs a resistor}
    6 {-dev rppd -unit 2k -taps {1 2} -bound none} {lah::resarray s: -bound must be a positive step error in dB, got 'none'}
    7 {-dev rppd -unit 2k -taps {1 2} -bound 0} {lah::resarray s: -bound must be a positive step error in dB, got '0'}
    8 {-dev rppd -unit 2k -taps {1 2} -dummies 17} {lah::resarray s: -dummies must be a whole number from 0 to 16, got '17'}
    9 {-dev rppd -unit 2k} {lah::resarray s: option -taps is required}
    10 {-dev nokit_res -unit 2k -taps {1 2}} {lah::resarray s: unknown device 'nokit_res' on kit sky130; known: cap_cmim, cap_mim_m3_1, nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po, res_xhigh_po, rppd, sg13_lv_nmos, sg13_lv_pmos}
} {
    test resarray-4.$case "the call '$options' is refused" -body {
        quiet {string_of sky130 {*}$options}
    } -returnCodes error -result $message
}

test resarray-4.11 "an ntap ring round a string is refused" -body {
    lah::kit sg13g2
    quiet {lah::resarray s -dev rppd -unit 2k -taps {1 2}}
    catch {lah::guard s -ring ntap} message
    lah::reset
    set message
} -result {lah::guard s: a res primitive sits in a well that only a ptap ring can tie, not ntap}

test resarray-4.12 "a ring on a tap net is refused" -body {
    lah::kit sg13g2
    quiet {lah::resarray s -dev rppd -unit 2k -taps {1 2}}
    catch {lah::guard s -ring ptap -net t1} message
    lah::reset
    set message
} -result {lah::guard s: -net t1 is a terminal of the resarray itself}

# the schematic and the call record
test resarray-5.1 "the schematic chains N units with the taps at their counts" -body {
    lah::kit sky130
    quiet {lah::resarray s -dev rppd -unit 2k -taps {1 2 4}}
    lah::guard s -ring ptap
    set lines [split [string trim [lah::schematic s]] \n]
    lah::reset
    list [llength $lines] [lindex $lines 1] [lindex $lines 2] [lindex $lines 7] [lindex $lines 16] [lindex $lines end-1]
} -result {33 {.subckt s vin vfb t0 t1 t2 vss} {Xs_1 vin n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32} {Xs_6 n5 t2 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32} {Xs_15 n14 t0 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32} {Xs_30 n29 vfb vss sky130_fd_pr__res_xhigh_po_1p41 l=1.32}}

test resarray-5.2 "the SG13G2 schematic gives rppd its width and length" -body {
    lah::kit sg13g2
    quiet {lah::resarray s -dev rppd -unit 2k -taps {1 2 4}}
    lah::guard s -ring ptap
    set line [lindex [split [lah::schematic s] \n] 2]
    lah::reset
    set line
} -result {Xs_1 vin n1 vss rppd w=1u l=7.51u}

test resarray-5.3 "the record states the unit, the string and its taps" -body {
    lah::kit sg13g2
    quiet {lah::resarray s -dev rppd -unit 2k -taps {1 2 4} -dummies 2}
    lah::guard s -ring ptap
    set lines [lah::record_resarray s]
    lah::reset
    set lines
} -result {{primitive s resarray} {device rppd res} {unit 1000 7510 1999.447} {dummies 2} {string 30} {rows 1} {tap t0 15} {tap t1 10} {tap t2 6} {ends vin vfb} {ring ptap vss}}

test resarray-5.4 "a string without a guard ring is not built" -body {
    lah::kit sg13g2
    set list [file join $scratch unguarded.tcl]
    set handle [open $list w]
    puts $handle {lah::resarray s -dev rppd -unit 2k -taps {1 2}}
    close $handle
    set status [catch {quiet {lah::build $list [file join $scratch unguarded]}} message]
    list $status $message
} -result {1 {lah::build: resarray s has no guard ring, so nothing ties its well}}

# build a short string on each kit and hold damaged copies to its record
puts "building [file tail $calls] on sky130 in magic"
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set env(LAH_ARGS) [list sky130 $calls $built]
exec magic -dnull -noconsole -rcfile $magicrc [file join $root lib lah build.tcl] </dev/null >/dev/null 2>@1
unset env(LAH_ARGS)
puts "building [file tail $calls] on sg13g2"
exec [info nameofexecutable] [file join $root lib lah build.tcl] sg13g2 $calls $built >/dev/null 2>@1

set body {sky130 66/13 sg13g2 128/0}
set poly {sky130 66/20 sg13g2 5/0}
set metal {sky130 68/20 sg13g2 8/0}

proc case {kit name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder $kit gds]
    file copy [file join $::built $kit gds str.gds] [file join $folder $kit gds]
    file copy [file join $::built $kit str.lah] [file join $folder $kit]
    return $folder
}

proc damage {folder kit args} {
    exec $::env(PYTHON_EXE) [file join $::here damage.py] [file join $folder $kit gds str.gds] str {*}$args
}

proc check {folder kit} {
    set status [catch {exec [info nameofexecutable] $::checker $kit $folder str 2>@1} output]
    set lines [lmap line [split $output \n] {
        if {![string match "*FAIL*" $line]} continue
        set line
    }]
    return "$status [join $lines \n]"
}

foreach kit {sky130 sg13g2} {
    test resarray-6.$kit.1 "a clean string passes on $kit" -body {
        check [case $kit clean] $kit
    } -result {0 }

    test resarray-6.$kit.2 "the string's walk and taps are reported on $kit" -body {
        catch {exec [info nameofexecutable] $checker $kit [case $kit report] str 2>@1} output
        lsearch -inline -glob [split $output \n] "*a string of*"
    } -result {lah::check: str: a string of 30 units from vin to vfb, dummies 4, taps at t0 15, t1 10, t2 6}

    test resarray-6.$kit.3 "a string short of its left dummy fails on $kit" -body {
        set folder [case $kit drop_left]
        damage $folder $kit unit 0 [dict get $body $kit] [dict get $poly $kit]
        check $folder $kit
    } -match glob -result {1 *FAIL finger: str: the cell holds 33 unit resistors; the call asked for 30 and 2 dummies at each end*FAIL dummy: str: the left end * has 1 of the 2 dummy units tied to vss*}

    test resarray-6.$kit.4 "a string short of its right dummy fails on $kit" -body {
        set folder [case $kit drop_right]
        damage $folder $kit unit -1 [dict get $body $kit] [dict get $poly $kit]
        check $folder $kit
    } -match glob -result {1 *FAIL dummy: str: the right end * has 1 of the 2 dummy units tied to vss*}

    # t2 keeps its name where the via of its pin stays on unit 6's side of the
    # cut, as on SG13G2, and is unnamed where the cut takes the via's metal 1
    set after_cut [dict get {sky130 \? sg13g2 t2} $kit]
    test resarray-6.$kit.5 "a link cut between units 6 and 7 breaks the string on $kit" -body {
        set folder [case $kit cut]
        damage $folder $kit between 7 [dict get $body $kit] [dict get $metal $kit]
        check $folder $kit
    } -match glob -result "1 *FAIL string: str: the string breaks after unit 6, where its net $after_cut leads on to 0 units, not one*"

    test resarray-6.$kit.6 "a tap without its label fails on $kit" -body {
        set folder [case $kit unlabelled]
        damage $folder $kit unlabel t1
        check $folder $kit
    } -match glob -result {1 lah::check: FAIL string: str: the net after unit 10 of the string is ?, not t1
lah::check: FAIL pin: str: the pin of t1 at (*) um carries no label t1 on its metal 2}

    test resarray-6.$kit.7 "a unit 5 nm short fails on $kit" -body {
        set folder [case $kit short]
        damage $folder $kit trim 12 [dict get $body $kit] 5
        check $folder $kit
    } -match glob -result {1 *FAIL finger: str: the unit at * is drawn W *, L *; the call asked for W *}

    test resarray-6.$kit.8 "a ring cut across its top fails on $kit" -body {
        set folder [case $kit ring]
        set layers [dict get {sky130 {65/44 66/44 67/20 67/44 68/20} sg13g2 {1/0 6/0 8/0}} $kit]
        damage $folder $kit gap inner {*}$layers
        check $folder $kit
    } -match glob -result {1 *FAIL ring: str: the guard ring (ptap on vss) is no closed loop of tap diffusion*}

    # hold each body to the layers that make its device
    set marker [dict get {sky130 79/20 sg13g2 28/0} $kit]
    test resarray-6.$kit.12 "a unit without its resistor marker fails on $kit" -body {
        set folder [case $kit marker]
        damage $folder $kit slit 12 [dict get $body $kit] 9000 $marker
        check $folder $kit
    } -match glob -result "1 *FAIL finger: str: the unit at * is not covered all over by layer $marker, which makes a *"

    test resarray-6.$kit.9 "a record of another string length fails on $kit" -body {
        set folder [case $kit record]
        set path [file join $folder $kit str.lah]
        set text [string map {"string 30" "string 31"} [lah::read_file $path]]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        check $folder $kit
    } -match glob -result {1 *FAIL finger: str: the cell holds 34 unit resistors; the call asked for 31*}

    test resarray-6.$kit.10 "a record with a garbled tap line cannot be read on $kit" -body {
        set folder [case $kit garbled]
        set path [file join $folder $kit str.lah]
        set text [string map {"tap t1 10" "tap t1 ten"} [lah::read_file $path]]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        check $folder $kit
    } -match glob -result {1 *FAIL: * tap units 'ten' is no whole number*}

    test resarray-6.$kit.11 "a record without its taps cannot be read on $kit" -body {
        set folder [case $kit tapless]
        set path [file join $folder $kit str.lah]
        set lines [lsearch -all -inline -not -glob [split [lah::read_file $path] \n] "tap *"]
        set handle [open $path w]
        puts $handle [join $lines \n]
        close $handle
        check $folder $kit
    } -match glob -result {1 *FAIL: * primitive str has no 'taps' line*}
}

# hold the SKY130 poly under the whole body, which the body marker alone hides
test resarray-7.1 "a unit cut open under its body marker fails on sky130" -body {
    set folder [case sky130 open]
    damage $folder sky130 slit 12 66/13 200 66/20
    check $folder sky130
} -match glob -result {1 *FAIL finger: str: the unit at * is not covered all over by layer 66/20, which makes a sky130_fd_pr__res_xhigh_po_1p41*}

test resarray-7.2 "a unit's poly 100 nm narrower than its marker fails on sky130" -body {
    set folder [case sky130 narrow]
    damage $folder sky130 pare 12 66/13 100 66/20
    check $folder sky130
} -match glob -result {1 *FAIL finger: str: the unit at * is not covered all over by layer 66/20*}

test resarray-7.3 "a record of a device the kit names no layers for cannot be held" -body {
    set folder [case sg13g2 model]
    set path [file join $folder sg13g2 str.lah]
    set text [string map {"device rppd res" "device nokit_res res"} [lah::read_file $path]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    check $folder sg13g2
} -match glob -result {1 *FAIL finger: str: the kit names no layers that make a nokit_res, so no unit can be held to its device*}

cleanupTests
