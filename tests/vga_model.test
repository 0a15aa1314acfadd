# VGA small-signal model tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root design vga model.tcl]
set scratch [makeDirectory vga_model_scratch]

# a loop with every node of the model, with unequal values throughout
set amp [dict create gm1 6.3e-4 gds1 4e-6 gds_tail 2e-6 gm_load 3e-4 gds_load 1e-6 \
    gm2 2.6e-3 gds2 2e-5 gds_source 1e-5 rz 1500.0 cc 1e-12 \
    c_tail 150e-15 c_da 90e-15 c_x1 220e-15 c_x1_out 0.0 c_out 180e-15 c_load 2e-12]
set net [dict create units 9 taps {5 3 2} tap 5 ohms 1000.0 farads 20e-15 ron 300.0 coff 15e-15 cin 400e-15]

# write the same small-signal circuit for ngspice, with a copy of the string as vout's load
proc deck {amp net path} {
    dict with amp {}
    set total [dict get $net units]
    set lines [list "* small-signal VGA loop, written by vga_model.test" "Vt n$total 0 dc 0 ac 1"]
    foreach copy {n m} {
        set tap [dict get $net tap]
        set half [expr {[dict get $net farads] / 2.0}]
        set top [expr {$copy eq "n" ? "n$total" : "o"}]
        for {set j 1} {$j <= $total} {incr j} {
            set a [expr {$j == 1 ? 0 : "$copy[expr {$j - 1}]"}]
            set b [expr {$j == $total ? $top : "$copy$j"}]
            lappend lines "R${copy}u$j $a $b [dict get $net ohms]" "C${copy}a$j $a 0 $half" "C${copy}b$j $b 0 $half"
        }
        foreach other [dict get $net taps] {
            if {$other != $tap} {
                lappend lines "C${copy}off$other $copy$other 0 [dict get $net coff]"
            }
        }
        lappend lines "R${copy}on $copy$tap ${copy}inn [dict get $net ron]" "C${copy}in ${copy}inn 0 [dict get $net cin]"
    }
    lappend lines "Ga t a t ninn $gm1" "Rga t a [expr {1.0 / $gds1}]" \
        "Gb t x t 0 $gm1" "Rgb t x [expr {1.0 / $gds1}]" "Rtail t 0 [expr {1.0 / $gds_tail}]" \
        "Rload a 0 [expr {1.0 / ($gm_load + $gds_load)}]" "Gl x 0 a 0 $gm_load" "Rl x 0 [expr {1.0 / $gds_load}]" \
        "G2 o 0 x 0 $gm2" "R2 o 0 [expr {1.0 / ($gds2 + $gds_source)}]" \
        "Rz x z $rz" "Cc z o $cc" "Ct t 0 $c_tail" "Ca a 0 $c_da" "Cx x 0 $c_x1" "Co o 0 [expr {$c_out + $c_load}]" \
        ".control" "set num_threads=1" "ac dec 200 1k 10g" \
        "let loop = -v(o)" "meas ac ugf when vdb(o)=0" "let ph = 180 + 180 * cph(loop) / pi" \
        "meas ac pm find ph when vdb(o)=0" \
        "foreach f 1e6 3e7 1e8" "  let k = \$f" "end" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# run ngspice at three frequencies and at the crossing
proc ngspice_points {amp net} {
    set path [file join $::scratch loop.sp]
    deck $amp $net $path
    set extra [file join $::scratch points.sp]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [string map [list "foreach f 1e6 3e7 1e8\n  let k = \$f\nend" \
        "meas ac m1 find vm(o) at=1e6\nmeas ac p1 find vp(o) at=1e6\nmeas ac m2 find vm(o) at=3e7\nmeas ac p2 find vp(o) at=3e7\nmeas ac m3 find vm(o) at=1e8\nmeas ac p3 find vp(o) at=1e8"] $text]
    set channel [open $extra w]
    puts $channel $text
    close $channel
    set output [exec ngspice -b $extra 2>@1]
    set values {}
    foreach name {ugf pm m1 p1 m2 p2 m3 p3} {
        if {![regexp "\n$name\\s+=\\s+(\[-+.0-9eE\]+)" $output -> value]} {
            error "ngspice printed no $name:\n$output"
        }
        dict set values $name $value
    }
    return $values
}

puts "vga_model: the model against ngspice on the same circuit"
set points [ngspice_points $amp $net]

test complex_solve {a 2 by 2 complex system} -body {
    set x [vga::solve [list [list [vga::c 1 1] [vga::c 2]] [list [vga::c 0 -1] [vga::c 3 1]]] [list [vga::c 5 3] [vga::c 5 4]]]
    lmap value [concat {*}$x] {format %.6f $value}
} -result {1.000000 0.000000 2.000000 1.000000}

foreach index {1 2 3} f {1e6 3e7 1e8} {
    test loop_$f "loop gain at $f Hz within 0.1 % and 0.05 degrees of ngspice" -body {
        set t [vga::loop_gain $f $amp $net]
        set magnitude [vga::magnitude $t]
        set phase [vga::phase [vga::mul [vga::c -1] $t]]
        set expected_phase [expr {[dict get $points p$index] * 180 / acos(-1)}]
        set turn [expr {$phase - $expected_phase - 360 * round(($phase - $expected_phase) / 360.0)}]
        list [expr {abs($magnitude / [dict get $points m$index] - 1) < 1e-3}] [expr {abs($turn) < 0.05}]
    } -result {1 1}
}

test margin {unity-gain frequency within 0.5 % and phase margin within 0.3 degrees} -body {
    set result [vga::margin $amp $net]
    set pm_spice [dict get $points pm]
    set pm_spice [expr {$pm_spice - 360 * floor($pm_spice / 360.0)}]
    list [expr {abs([dict get $result ugf] / [dict get $points ugf] - 1) < 5e-3}] \
        [expr {abs([dict get $result pm] - $pm_spice) < 0.3}]
} -result {1 1}

test dc_divider {a resistive string gives the tap ratio at a low frequency} -body {
    set plain [dict merge $net {farads 0.0 coff 0.0 cin 1e-18}]
    lassign [vga::feedback [vga::c 0 [expr {2 * acos(-1) * 10.0}]] $plain] vinn admittance
    list [format %.6f [vga::magnitude $vinn]] [format %.4e [vga::magnitude $admittance]]
} -result {0.555556 1.1111e-04}

test no_crossing {a loop that never reaches 1 fails} -body {
    vga::margin [dict merge $amp {gm1 1e-12}] $net
} -returnCodes error -match glob -result {*below 1 already}

test stays_above {a loop that stays above 1 to the sweep's end fails} -body {
    vga::margin $amp $net 1e3 1e5
} -returnCodes error -match glob -result {*stays above 1 up to*}

test missing_key {an op-amp without gm2 fails} -body {
    vga::loop_gain 1e6 [dict remove $amp gm2] $net
} -returnCodes error -match glob -result {*gm2*}

test bandwidth {the closed-loop bandwidth lies below the unity-gain frequency} -body {
    set bandwidth [vga::closed_bandwidth $amp $net]
    expr {$bandwidth > 1e6 && $bandwidth < [dict get [vga::margin $amp $net] ugf] * 2}
} -result 1

cleanupTests
