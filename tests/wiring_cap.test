# Wiring capacitance check tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches wiring_cap.tcl]
set cases [file join $here cases]
set scratch [makeDirectory wiring_cap_scratch]

# compare lists of numbers to within 1e-3
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > 1e-3} {
            return 0
        }
    }
    return 1
}
customMatch within within

# lay out the block tiny with its record, schematic and primitive record, by
# the given layout script or with no layout
proc prepare {{record wiring_cap_tiny.lah} {layout wiring_layout.py}} {
    set block [file join $::scratch block]
    file delete -force $block
    file mkdir [file join $block tiny]
    file copy [file join $::cases $record] [file join $block tiny.lah]
    file copy [file join $::cases wiring_cap_tiny.spice] [file join $block tiny.spice]
    file copy [file join $::cases wiring_cap_in.lah] [file join $block tiny in.lah]
    if {$layout ne ""} {
        file mkdir [file join $block gds]
        exec $::env(PYTHON_EXE) [file join $::here $layout] [file join $block gds tiny.gds]
    }
    return [file join $block tiny.lah]
}
set record [prepare]

# run the check and collect status, output and errors
proc run {args} {
    set outputFile [file join $::scratch output.txt]
    set errorFile [file join $::scratch errors.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args >$outputFile 2>$errorFile}]} {
        set status -1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $::errorCode 2]
        }
    }
    set result [dict create status $status]
    foreach {key path} [list output $outputFile errors $errorFile] {
        set channel [open $path r]
        dict set result $key [read $channel]
        close $channel
        file delete $path
    }
    puts "wiring_cap.test: [lmap word $args {file tail $word}] exited [dict get $result status]"
    return $result
}

# run the check on a case netlist and the prepared block, for the default nets or those given
proc run_case {name args} {
    return [run [file join $::cases wiring_cap_$name.sp] $::record {*}$args]
}

# run the check on the hand netlist with a case capacitance table
proc run_tech {tech} {
    return [run -tech [file join $::cases $tech] [file join $::cases wiring_cap_hand.sp] $::record]
}

# lay out the block on SG13G2
proc prepare_sg13g2 {} {
    return [prepare wiring_cap_sg13g2.lah [file join cases wiring_sg13g2_layout.py]]
}

# run the check on an SG13G2 case netlist, with the kit's tech file or a case one
proc run_sg13g2 {name {tech ""}} {
    set options [expr {$tech eq "" ? {} : [list -tech [file join $::cases $tech]]}]
    return [run {*}$options [file join $::cases wiring_sg13g2_$name.sp] $::record]
}

# read the name = value lines of a run
proc figures {result} {
    set values [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# pick figures of a run with its status first
proc pick {result args} {
    set values [figures $result]
    return [concat [dict get $result status] [lmap figure $args {
        expr {[dict exists $values $figure] ? [dict get $values $figure] : "missing"}
    }]]
}

# pick figures of a run on a case netlist
proc measure {name args} {
    return [pick [run_case $name] {*}$args]
}

# Hand estimates from Magic's sky130A.tech, in aF/um2 and aF/um:
# vout, 100 by 0.37 um of metal 3 alone: 37 * 12.37 + 200.74 * 40.99 = 8686.0226 aF
# vfb, the same between neighbours 0.32 um away on both sides: 457.69 area,
# 2 * 100 * 74 / (0.32 + 0.40) = 20555.5556 sidewall, 0.74 * 40.99 = 30.3326
# fringe at the ends, 21043.578 aF in all
# vinn, 0.14 by 50.37 um of metal 2: 7.0518 * 17.5 + 101.02 * 37.76 = 3937.9217 aF
set vout 8.6860226
set vfb 21.043578
set vinn 3.9379217

test wiring_cap-1.1 {the estimates match the hand figures, and the ratios pass} -body {
    measure hand vout_estimate_ff vfb_estimate_ff vinn_estimate_ff vout_extracted_ff vfb_extracted_ff vinn_extracted_ff
} -match within -result [list 0 $vout $vfb $vinn [expr {1.2 * $vout}] [expr {0.8 * $vfb}] $vinn]

test wiring_cap-1.2 {a wire alone and one between neighbours cost what Magic gave in the design review} -body {
    list [expr {abs($vout / 100 / 0.087 - 1) < 0.03}] [expr {abs($vfb / 100 / 0.214 - 1) < 0.03}]
} -result {1 1}

test wiring_cap-1.3 {the output says what the sum includes, and finds vinn at a pin} -body {
    set result [run_case hand]
    list [string match "*every capacitor of the netlist with a node on the net*" [dict get $result output]] \
        [string match "*junctions (ad, as, pd, ps)*model parameters*" [dict get $result output]] \
        [string match "*finding vinn at pin ga of in*" [dict get $result errors]]
} -result {1 1 1}

test wiring_cap-2.1 {pieces vout, vout__* and VOUT__* sum into vout, voutx and vout_b do not} -body {
    set result [run_case pieces]
    list [dict get $result status] [dict get [figures $result] vout_extracted_ff] \
        [regexp {\nvout\s+3\s} [dict get $result output]]
} -match within -result {0 10 1}

test wiring_cap-2.2 {a net with no capacitor fails} -body {
    set result [run_case missing]
    list [dict get $result status] [string match "*no capacitor on net vinn*" [dict get $result errors]]
} -result {2 1}

test wiring_cap-2.3 {a garbled capacitor value fails with its line} -body {
    set result [run_case garbled]
    list [dict get $result status] [string match "*netlist line 4*21.04.3578f*" [dict get $result errors]]
} -result {2 1}

test wiring_cap-2.4 {a capacitor with a multiplier fails} -body {
    dict get [run_case multiplier] status
} -result 2

test wiring_cap-3.1 {a ratio of 1.499 passes} -body {
    measure high_in worst_ratio
} -match within -result {0 1.499}

test wiring_cap-3.2 {a ratio of 1.501 fails} -body {
    set result [run_case high_out]
    list [dict get $result status] [string match "*FAIL*vout*" [dict get $result errors]]
} -result {1 1}

test wiring_cap-3.3 {a ratio of 0.671 passes} -body {
    measure low_in worst_ratio
} -match within -result {0 0.671}

test wiring_cap-3.4 {a ratio of 0.669 fails} -body {
    set result [run_case low_out]
    list [dict get $result status] [string match "*FAIL*vout*" [dict get $result errors]]
} -result {1 1}

test wiring_cap-4.1 {the worst ratio is vout's 1.3 against vfb's 0.8} -body {
    set result [run_case worst_first]
    list [dict get $result status] [dict get [figures $result] worst_ratio] [dict get [figures $result] worst_net]
} -match glob -result {0 1.3000 vout}

test wiring_cap-4.2 {the worst ratio is vfb's 1.3 against vout's 0.8} -body {
    set result [run_case worst_last]
    list [dict get $result status] [dict get [figures $result] worst_ratio] [dict get [figures $result] worst_net]
} -match glob -result {0 1.3000 vfb}

test wiring_cap-5.1 {a missing netlist fails} -body {
    dict get [run [file join $cases wiring_cap_absent.sp] $record] status
} -result 2

test wiring_cap-5.2 {a port with no label in the layout fails} -body {
    set result [run_case hand vss]
    list [dict get $result status] [string match "*no label vss*" [dict get $result errors]]
} -result {2 1}

test wiring_cap-5.3 {a net at a pin that the primitive's record lacks fails} -body {
    set result [run_case hand vout vcm]
    list [dict get $result status] [string match "*has no pin gb for the B gate on vcm*" [dict get $result errors]]
} -result {2 1}

test wiring_cap-5.4 {a net that is no port and on no transistor fails} -body {
    set result [run_case hand vout vdd]
    list [dict get $result status] [string match "*net vdd is no port and no terminal*" [dict get $result errors]]
} -result {2 1}

test wiring_cap-5.5 {a garbled capacitance table fails} -body {
    set result [run_tech wiring_cap_garbled.tech]
    list [dict get $result status] [string match "*line 5 is garbled*" [dict get $result errors]]
} -result {2 1}

test wiring_cap-5.6 {a capacitance table that lacks a layer fails} -body {
    set result [run_tech wiring_cap_short.tech]
    list [dict get $result status] [string match "*gives no area of poly*" [dict get $result errors]]
} -result {2 1}

test wiring_cap-5.7 {a record of kit nokit fails} -body {
    set block [file dirname $record]
    makeFile [string map {"kit sky130" "kit nokit"} [viewFile tiny.lah $block]] tiny.lah $block
    set result [run_case hand]
    list [dict get $result status] [string match "*no known kit*nokit*" [dict get $result errors]]
} -cleanup {
    set record [prepare]
} -result {2 1}

test wiring_cap-5.8 {a missing layout fails} -body {
    set record [prepare wiring_cap_tiny.lah ""]
    set result [run_case hand]
    list [dict get $result status] [string match "*cannot read*tiny.gds*" [dict get $result errors]]
} -cleanup {
    set record [prepare]
} -result {2 1}

# Hand estimates on SG13G2 from the nominal values of Magic's
# ihp-sg13g2-extract.tech, on the same shapes:
# vout, metal 3 alone: 37 * 11.994 + 200.74 * 31.352 = 6737.37848 aF
# vfb: 443.778 area, 2 * 100 * 37.679 / (0.32 - 0.045) = 27402.9091 sidewall,
# 0.74 * 31.352 = 23.2005 fringe at the ends, 27869.8876 aF in all
# vinn, metal 2: 7.0518 * 18.180 + 101.02 * 34.798 = 3643.4957 aF
set sg13g2_vout 6.73737848
set sg13g2_vfb 27.8698876
set sg13g2_vinn 3.6434957

test wiring_cap-6.1 {the SG13G2 estimates match the hand figures, and the ratios pass} -setup {
    set record [prepare_sg13g2]
} -body {
    pick [run_sg13g2 hand] vout_estimate_ff vfb_estimate_ff vinn_estimate_ff \
        vout_extracted_ff vfb_extracted_ff vinn_extracted_ff
} -cleanup {
    set record [prepare]
} -match within -result [list 0 $sg13g2_vout $sg13g2_vfb $sg13g2_vinn \
    [expr {1.2 * $sg13g2_vout}] [expr {0.8 * $sg13g2_vfb}] $sg13g2_vinn]

test wiring_cap-6.2 {SG13G2 takes the kit's tech file, and the output says its netlist holds the gates} -setup {
    set record [prepare_sg13g2]
} -body {
    set result [run_sg13g2 hand]
    list [string match "*capacitances of sg13g2 in */ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech*" [dict get $result errors]] \
        [string match "*netlist leaves out the junctions but holds each gate's area*" [dict get $result output]]
} -cleanup {
    set record [prepare]
} -result {1 1}

test wiring_cap-6.3 {a ratio of 1.501 fails on SG13G2} -setup {
    set record [prepare_sg13g2]
} -body {
    set result [run_sg13g2 high_out]
    list [dict get $result status] [dict get [figures $result] worst_ratio] \
        [string match "*FAIL*vout*" [dict get $result errors]]
} -cleanup {
    set record [prepare]
} -match glob -result {1 1.5010 1}

test wiring_cap-6.4 {a ratio of 0.669 fails on SG13G2} -setup {
    set record [prepare_sg13g2]
} -body {
    set result [run_sg13g2 low_out]
    list [dict get $result status] [dict get [figures $result] worst_ratio] \
        [string match "*FAIL*vout*" [dict get $result errors]]
} -cleanup {
    set record [prepare]
} -match glob -result {1 0.6690 1}

test wiring_cap-6.5 {a missing SG13G2 tech file fails} -setup {
    set record [prepare_sg13g2]
    set root $env(PDK_ROOT)
    set env(PDK_ROOT) $scratch
} -body {
    set result [run_sg13g2 hand]
    list [dict get $result status] [string match "*cannot read */ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech*" [dict get $result errors]]
} -cleanup {
    set env(PDK_ROOT) $root
    set record [prepare]
} -result {2 1}

test wiring_cap-6.6 {a tech file whose included file is missing fails} -setup {
    set record [prepare_sg13g2]
} -body {
    set result [run_sg13g2 hand wiring_sg13g2_lost.tech]
    list [dict get $result status] [string match "*cannot read */wiring_sg13g2_absent.tech*" [dict get $result errors]]
} -cleanup {
    set record [prepare]
} -result {2 1}

test wiring_cap-6.7 {a garbled line of an included extract section fails with its file and line} -setup {
    set record [prepare_sg13g2]
} -body {
    set result [run_sg13g2 hand wiring_sg13g2_garbled.tech]
    list [dict get $result status] \
        [string match "*wiring_sg13g2_garbled_extract.tech line 5 is garbled*-11.994*" [dict get $result errors]]
} -cleanup {
    set record [prepare]
} -result {2 1}

test wiring_cap-6.8 {a tech file that includes itself fails} -setup {
    set record [prepare_sg13g2]
} -body {
    set result [run_sg13g2 hand wiring_sg13g2_loop.tech]
    list [dict get $result status] [string match "*wiring_sg13g2_loop.tech includes itself*" [dict get $result errors]]
} -cleanup {
    set record [prepare]
} -result {2 1}

cleanupTests
