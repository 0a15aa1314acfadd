# Pair capacitance bench tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches pair_cap.tcl]
set cases [file join $here cases]
set scratch [makeDirectory pair_cap_scratch]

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

# run the bench on its arguments and collect status, output and errors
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
    return $result
}

# run the bench on one case file
proc run_case {name} {
    return [run [file join $::cases pair_cap_$name.sp]]
}

# read the name = number lines of a run into a dictionary
proc figures {result} {
    set values [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# pick some figures of a successful run, or its status and errors
proc measure {name args} {
    set result [run_case $name]
    if {[dict get $result status] != 0} {
        return "exit [dict get $result status]: [dict get $result errors]"
    }
    set values [figures $result]
    return [lmap figure $args {
        if {[dict exists $values $figure]} {
            dict get $values $figure
        } else {
            string cat missing
        }
    }]
}

# tell whether a run failed without printing the worst mismatch
proc refused {result} {
    return [expr {[dict get $result status] != 0
        && ![string match *cap_mismatch_pct* [dict get $result output]]}]
}

test pair_cap-1.1 {drains of 100 fF and 103 fF match the hand calculation} -body {
    measure hand cap_da_ff cap_db_ff drain_mismatch_pct gate_mismatch_pct cap_mismatch_pct
} -match within -result [list 100 103 [expr {3 / 101.5 * 100}] 0 [expr {3 / 101.5 * 100}]]

test pair_cap-1.2 {swapping the drain values gives the same figure} -body {
    measure hand_swapped cap_da_ff cap_db_ff cap_mismatch_pct
} -match within -result [list 103 100 [expr {3 / 101.5 * 100}]]

test pair_cap-2.1 {the worst of the pairs is the drain pair} -body {
    lassign [measure worst_drain drain_mismatch_pct gate_mismatch_pct cap_mismatch_pct] \
        drain gate worst
    list [expr {$drain > $gate}] [expr {$worst == $drain}] $worst
} -match within -result [list 1 1 [expr {4 / 102.0 * 100}]]

test pair_cap-2.2 {the worst of the pairs is the gate pair} -body {
    lassign [measure worst_gate drain_mismatch_pct gate_mismatch_pct cap_mismatch_pct] \
        drain gate worst
    list [expr {$gate > $drain}] [expr {$worst == $gate}] $worst
} -match within -result [list 1 1 [expr {2 / 51.0 * 100}]]

test pair_cap-3.1 {a coupling capacitor loads both of its nets} -body {
    measure coupling cap_da_ff cap_db_ff drain_mismatch_pct cap_mismatch_pct
} -match within -result {15 15 0 0}

test pair_cap-4.1 {pieces da__1 and da__2 sum into da, da_bias and dab do not} -body {
    measure pieces cap_da_ff cap_db_ff cap_mismatch_pct
} -match within -result {100 100 0}

test pair_cap-5.1 {1e-13, 100f, 0.1p and 100fF all read as 100 fF} -body {
    measure suffixes cap_da_ff cap_db_ff cap_ga_ff cap_gb_ff cap_mismatch_pct
} -match within -result {100 100 100 100 0}

test pair_cap-5.2 {parameters, continuations, comments and lines past .end} -body {
    measure forms cap_da_ff cap_db_ff cap_ga_ff cap_gb_ff cap_mismatch_pct
} -match within -result {20.4 20.4 3.5 3.5 0}

test pair_cap-6.1 {100 fF against 103.1 fF lies just past 3 %} -body {
    measure limit cap_mismatch_pct
} -match within -result [list [expr {3.1 / 101.55 * 100}]]

test pair_cap-7.1 {a missing netlist fails} -body {
    refused [run [file join $scratch no_such_netlist.sp]]
} -result 1

test pair_cap-7.2 {a netlist path that is a directory fails} -body {
    refused [run $scratch]
} -result 1

test pair_cap-7.3 {a garbled capacitor value fails, quoting its line} -body {
    set result [run_case garbled]
    list [refused $result] \
        [string match "*line 9*C3 da 0 abc*" [dict get $result errors]]
} -result {1 1}

test pair_cap-7.4 {a capacitor line with too few fields fails, quoting its line} -body {
    set result [run_case few_fields]
    list [refused $result] \
        [string match "*line 9*C3 gb vss*" [dict get $result errors]]
} -result {1 1}

test pair_cap-7.5 {a net with no capacitor fails, naming the net} -body {
    set result [run_case no_gb]
    list [refused $result] [string match "*net gb*" [dict get $result errors]]
} -result {1 1}

test pair_cap-7.6 {a net whose total is zero fails} -body {
    set result [run_case zero_gb]
    list [refused $result] [string match "*net gb*" [dict get $result errors]]
} -result {1 1}

test pair_cap-7.7 {an empty file fails} -body {
    refused [run_case empty]
} -result 1

test pair_cap-7.8 {a netlist without capacitors fails} -body {
    refused [run_case no_capacitor]
} -result 1

test pair_cap-7.10 {a multiplier on a capacitor fails rather than being dropped} -body {
    set result [run_case multiplier]
    list [refused $result] [string match "*C1 da 0 100f m=2*" [dict get $result errors]]
} -result {1 1}

# keep any netlist the environment names, to restore it after a test
proc hide_environment {} {
    global env saved
    set saved [array get env SIGNOFF_NETLIST]
    unset -nocomplain env(SIGNOFF_NETLIST)
}
proc restore_environment {} {
    global env saved
    unset -nocomplain env(SIGNOFF_NETLIST)
    array set env $saved
}

test pair_cap-7.9 {no argument and no SIGNOFF_NETLIST fails} -setup {
    hide_environment
} -body {
    refused [run]
} -cleanup {
    restore_environment
} -result 1

test pair_cap-8.1 {without an argument the bench reads SIGNOFF_NETLIST} -setup {
    hide_environment
    set env(SIGNOFF_NETLIST) [file join $cases pair_cap_hand.sp]
} -body {
    dict get [figures [run]] cap_mismatch_pct
} -cleanup {
    restore_environment
} -match within -result [list [expr {3 / 101.5 * 100}]]

test pair_cap-8.2 {an argument takes precedence over SIGNOFF_NETLIST} -setup {
    hide_environment
    set env(SIGNOFF_NETLIST) [file join $cases pair_cap_hand.sp]
} -body {
    dict get [figures [run [file join $cases pair_cap_limit.sp]]] cap_mismatch_pct
} -cleanup {
    restore_environment
} -match within -result [list [expr {3.1 / 101.55 * 100}]]

removeDirectory pair_cap_scratch
cleanupTests
