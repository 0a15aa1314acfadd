# VGA loop probe tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set scratch [makeDirectory vga_loop_scratch]
source [file join [file dirname [file normalize [info script]]] cases vga_bench.tcl]

# The loop deck breaks the loop between vout and vfb with Tian's probe at
# code 0, where 49 of the 97 units lie between vin and the inverting input.
# With the stand-in's macromodel the loop gain is worked out here by hand:
#   T = beta A(f) N(f) P / (rout + P),  beta = 49/97,
#   A = a0 / ((1 + j f/f1)(1 + j f/f2)(1 + j f/f3)),
#   N = 1 - notch_k Z / (1k + Z), Z = j w L / (1 - w^2 L C), the stand-in's notch,
#   P = 97 ru in parallel with the 2 pF load.
set defaults {a0 1e6 f1 1e15 f2 1e15 f3 1e15 notch_f 1e9 notch_q 1 notch_k 0 rout 1e-3 ru 104}

# give the loop gain at f of a stand-in with the given parameters
proc loop_gain {f changes} {
    set p [dict merge $::defaults $changes]
    set w [expr {2*acos(-1)*$f}]
    set gain [list [expr {[dict get $p a0]*49/97.0}] 0]
    foreach pole {f1 f2 f3} {
        set gain [cdiv $gain [list 1 [expr {$f/[dict get $p $pole]}]]]
    }
    set inductance [expr {1e3/([dict get $p notch_q]*2*acos(-1)*[dict get $p notch_f])}]
    set capacitance [expr {[dict get $p notch_q]/(1e3*2*acos(-1)*[dict get $p notch_f])}]
    set tank [cdiv [list 0 [expr {$w*$inductance}]] [list [expr {1 - $w*$w*$inductance*$capacitance}] 0]]
    set band [cdiv $tank [cadd [list 1e3 0] $tank]]
    set notch [cadd {1 0} [cmul [list [expr {-[dict get $p notch_k]}] 0] $band]]
    set gain [cmul $gain $notch]
    set string [expr {97*[dict get $p ru]}]
    set load [cdiv [list $string 0] [list 1 [expr {$w*2e-12*$string}]]]
    set divider [cdiv $load [cadd [list [dict get $p rout] 0] $load]]
    return [cmul $gain $divider]
}

# give every crossing of 0 dB as {pm f_mhz pm_deg} and of -180 degrees as
# {gm f_mhz gm_db}, from a fine scan from 10 Hz to 10 GHz, each refined by bisection
proc margins {changes} {
    set found {}
    set steps 18000
    set previous_f 10.0
    set previous [loop_gain $previous_f $changes]
    set previous_phase [carg $previous]
    for {set step 1} {$step <= $steps} {incr step} {
        set f [expr {10.0*10**(9.0*$step/$steps)}]
        set gain [loop_gain $f $changes]
        set phase [expr {$previous_phase + [carg [cdiv $gain $previous]]}]
        if {([cabs $previous] >= 1) != ([cabs $gain] >= 1)} {
            set low $previous_f
            set high $f
            for {set round 0} {$round < 60} {incr round} {
                set middle [expr {sqrt($low*$high)}]
                if {([cabs [loop_gain $middle $changes]] >= 1) == ([cabs $previous] >= 1)} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set crossing [loop_gain $low $changes]
            set margin [expr {180 + $previous_phase + [carg [cdiv $crossing $previous]]}]
            lappend found [list pm [expr {$low/1e6}] $margin]
        }
        if {$previous_phase > -180 && $phase <= -180} {
            set low $previous_f
            set high $f
            for {set round 0} {$round < 60} {incr round} {
                set middle [expr {sqrt($low*$high)}]
                set trial [expr {$previous_phase + [carg [cdiv [loop_gain $middle $changes] $previous]]}]
                if {$trial > -180} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend found [list gm [expr {$low/1e6}] [expr {-20*log10([cabs [loop_gain $low $changes]])}]]
        }
        set previous_f $f
        set previous $gain
        set previous_phase $phase
    }
    return $found
}

# run the loop deck on a stand-in
proc probe {name changes} {
    set netlist [standin $name $changes]
    return [simulate [decks $name $netlist] loop]
}

# Two poles at 1 kHz and f2 with a0 = 1e5: the phase margin is 45 degrees
# where the crossing reaches f2, near f2 = 35.7 MHz, and 70 degrees where the
# crossing lies at tan(20 degrees) f2, near f2 = 130.4 MHz.
test vga_loop-1.1 {two poles near 45 degrees give the hand phase margin and crossing} -body {
    set changes {a0 1e5 f1 1e3 f2 35.7e6}
    lassign [lindex [margins $changes] 0] kind ugf pm
    lassign [figures [probe pm45 $changes] pm_deg ugf_mhz] pm_deg ugf_mhz
    report "hand pm $pm deg at $ugf MHz, bench $pm_deg deg at $ugf_mhz MHz"
    list $kind [expr {abs($pm - 45) < 0.5}] [within 1 $pm $pm_deg] [within [expr {0.02*$ugf}] $ugf $ugf_mhz]
} -result {pm 1 1 1}

test vga_loop-1.2 {two poles near 70 degrees give the hand phase margin and crossing} -body {
    set changes {a0 1e5 f1 1e3 f2 130.4e6}
    lassign [lindex [margins $changes] 0] kind ugf pm
    lassign [figures [probe pm70 $changes] pm_deg ugf_mhz] pm_deg ugf_mhz
    report "hand pm $pm deg at $ugf MHz, bench $pm_deg deg at $ugf_mhz MHz"
    list $kind [expr {abs($pm - 70) < 0.5}] [within 1 $pm $pm_deg] [within [expr {0.02*$ugf}] $ugf $ugf_mhz]
} -result {pm 1 1 1}

# An output resistance of 2 kOhm against the 2 pF load and the 10 kOhm string
# adds a pole near 48 MHz, which a probe that loads either side would misread.
test vga_loop-1.3 {an output resistance loading the break gives the hand phase margin} -body {
    set changes {a0 1e5 f1 1e3 f2 130.4e6 rout 2e3}
    lassign [lindex [margins $changes] 0] kind ugf pm
    lassign [figures [probe loaded $changes] pm_deg ugf_mhz] pm_deg ugf_mhz
    report "hand pm $pm deg at $ugf MHz, bench $pm_deg deg at $ugf_mhz MHz"
    list $kind [expr {$pm < 60}] [within 1 $pm $pm_deg] [within [expr {0.02*$ugf}] $ugf $ugf_mhz]
} -result {pm 1 1 1}

# Three poles, two of them at 100 MHz: the phase reaches -180 degrees at 100 MHz.
test vga_loop-2.1 {three poles give the hand gain margin} -body {
    set changes {a0 1e5 f1 1e3 f2 100e6 f3 100e6}
    set hand [margins $changes]
    lassign [lsearch -inline -index 0 $hand pm] - ugf pm
    lassign [lsearch -inline -index 0 $hand gm] - - gm
    lassign [figures [probe three_poles $changes] pm_deg ugf_mhz gm_db] pm_deg ugf_mhz gm_db
    report "hand pm $pm deg, gm $gm dB, bench pm $pm_deg deg, gm $gm_db dB"
    list [within 1 $pm $pm_deg] [within [expr {0.02*$ugf}] $ugf $ugf_mhz] [within 0.2 $gm $gm_db]
} -result {1 1 1}

test vga_loop-2.2 {a loop whose phase never reaches -180 degrees prints no gain margin, and says so} -body {
    set result [probe pm70_no_gm {a0 1e5 f1 1e3 f2 130.4e6}]
    list [dict exists $result figures gm_db] [string match "*phase stays above -180 degrees*" [dict get $result log]]
} -result {0 1}

# A notch at 8 MHz takes the loop gain below 0 dB and back, so the loop
# crosses 0 dB three times. Near 45 degrees the last crossing is the worst,
# near 70 degrees the first one, at the notch.
test vga_loop-3.1 {of unequal crossings the least margin is taken when it is the last} -body {
    set changes {a0 1e5 f1 1e3 f2 35.7e6 notch_f 8e6 notch_q 1 notch_k 0.85}
    set hand [lsearch -all -inline -index 0 [margins $changes] pm]
    set least [lindex [lsort -real -index 2 $hand] 0 2]
    set last [lindex $hand end]
    lassign [figures [probe notch45 $changes] pm_deg ugf_mhz] pm_deg ugf_mhz
    report "hand crossings $hand, bench $pm_deg deg, last at $ugf_mhz MHz"
    list [llength $hand] [expr {$least == [lindex $last 2]}] [within 1 $least $pm_deg] \
        [within [expr {0.02*[lindex $last 1]}] [lindex $last 1] $ugf_mhz]
} -result {3 1 1 1}

test vga_loop-3.2 {of unequal crossings the least margin is taken when it is the first} -body {
    set changes {a0 1e5 f1 1e3 f2 130.4e6 notch_f 8e6 notch_q 1 notch_k 0.85}
    set hand [lsearch -all -inline -index 0 [margins $changes] pm]
    set least [lindex [lsort -real -index 2 $hand] 0 2]
    set last [lindex $hand end]
    lassign [figures [probe notch70 $changes] pm_deg ugf_mhz] pm_deg ugf_mhz
    report "hand crossings $hand, bench $pm_deg deg, last at $ugf_mhz MHz"
    list [llength $hand] [expr {$least == [lindex $hand 0 2]}] [within 1 $least $pm_deg] \
        [within [expr {0.02*[lindex $last 1]}] [lindex $last 1] $ugf_mhz]
} -result {3 1 1 1}

# A sharp peak above the first phase crossing lifts the phase above -180
# degrees and lets it fall through again. A peak of 9 at 300 MHz leaves the
# second crossing with more margin, one of 6 at 180 MHz with less.
test vga_loop-4.1 {of unequal phase crossings the least gain margin is taken when it is the first} -body {
    set changes {a0 1e5 f1 1e3 f2 100e6 f3 100e6 notch_f 300e6 notch_q 20 notch_k -8}
    set hand [lsearch -all -inline -index 0 [margins $changes] gm]
    set least [lindex [lsort -real -index 2 $hand] 0 2]
    lassign [figures [probe peak_high $changes] gm_db] gm_db
    report "hand phase crossings $hand, bench $gm_db dB"
    list [llength $hand] [expr {$least == [lindex $hand 0 2]}] [within 0.5 $least $gm_db]
} -result {2 1 1}

test vga_loop-4.2 {of unequal phase crossings the least gain margin is taken when it is the last} -body {
    set changes {a0 1e5 f1 1e3 f2 100e6 f3 100e6 notch_f 180e6 notch_q 30 notch_k -5}
    set hand [lsearch -all -inline -index 0 [margins $changes] gm]
    set least [lindex [lsort -real -index 2 $hand] 0 2]
    lassign [figures [probe peak_low $changes] gm_db] gm_db
    report "hand phase crossings $hand, bench $gm_db dB"
    list [llength $hand] [expr {$least == [lindex $hand end 2]}] [within 0.5 $least $gm_db]
} -result {2 1 1}

removeDirectory vga_loop_scratch
cleanupTests
