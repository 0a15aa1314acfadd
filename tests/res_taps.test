# Resistor string tap bench tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set script [file join [file dirname [file normalize [info script]]] .. benches res_taps.tcl]
set cell fb
set scratch [makeDirectory res_taps_scratch]
source [file join [file dirname [file normalize [info script]]] array_bench.tcl]

# The case netlists hold a string of ten 1 kOhm units from vin to vfb, with
# taps t0, t1 and t2 at 5, 3 and 2 units from vin. The error of a tap n units
# from vin is (R(tap..vfb) / R(vin..tap)) / ((10 - n) / n) - 1, in per cent.
set record res_taps_record.lah
set taps {t0_err_pct t1_err_pct t2_err_pct tap_err_pct}

test res_taps-1.1 {an exact string gives 0 at every tap, with its ports in an order of their own} -body {
    measure $record res_taps_exact.sp {*}$taps
} -match within -result {0 0 0 0}

# The fourth unit from vin, between t1 and t0, is 1010 Ohm.
# t0, n = 5: 5000 / 5010 - 1 = -0.199601 %
# t1, n = 3: 7010 / 7000 - 1 = +0.142857 %
# t2, n = 2: 8010 / 8000 - 1 = +0.125000 %
test res_taps-1.2 {one unit 1 % high gives the hand figures} -body {
    measure $record res_taps_hand.sp {*}$taps
} -match within -result [list [expr {(5000 / 5010.0 - 1) * 100}] [expr {(7010 / 7000.0 - 1) * 100}] \
    [expr {(8010 / 8000.0 - 1) * 100}] [expr {(1 - 5000 / 5010.0) * 100}]]

# The unit at vfb is 1010 Ohm, so every tap reads high, t0 the most.
# t0: 5010 / 5000 - 1 = +0.2 %, t1: 7010 / 7000 - 1 = +0.142857 %, t2: 8010 / 8000 - 1 = +0.125 %
test res_taps-2.1 {the worst of unequal taps is the first, t0} -body {
    lassign [measure $record res_taps_worst_first.sp {*}$taps] first second last worst
    list [expr {$first > abs($second) && $first > abs($last)}] $worst
} -match within -result {1 0.2}

# The unit at vin is 1010 Ohm, so every tap reads low, t2 the most.
# t0: 5000 / 5010 - 1 = -0.199601 %, t1: 3000 / 3010 - 1 = -0.332226 %, t2: 2000 / 2010 - 1 = -0.497512 %
test res_taps-2.2 {the worst of unequal taps is the last, t2, and its sign is kept} -body {
    lassign [measure $record res_taps_worst_last.sp {*}$taps] first second last worst
    list [expr {abs($last) > abs($first) && abs($last) > abs($second)}] $last $worst
} -match within -result [list 1 [expr {(2000 / 2010.0 - 1) * 100}] [expr {(1 - 2000 / 2010.0) * 100}]]

# The unit at vin is 1010.25 Ohm: t2 reads 2000 / 2010.25 - 1 = -0.509887 %.
test res_taps-3.1 {a unit 1.025 % high puts the worst tap just past 0.5 %} -body {
    measure $record res_taps_limit.sp tap_err_pct
} -match within -result [list [expr {(1 - 2000 / 2010.25) * 100}]]

test res_taps-4.1 {an SG13G2 record runs with the kit's start-up file} -body {
    measure res_taps_sg13g2.lah res_taps_hand.sp tap_err_pct
} -match within -result [list [expr {(1 - 5000 / 5010.0) * 100}]]

test res_taps-5.1 {a missing record fails} -body {
    refused [run "" res_taps_exact.sp] tap_err_pct
} -result 1

test res_taps-5.2 {a tap count in words fails, quoting its line} -body {
    set result [run res_taps_garbled.lah res_taps_exact.sp]
    list [refused $result tap_err_pct] [string match "*tap t1 three*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.3 {a record without its string line fails} -body {
    set result [run res_taps_no_string.lah res_taps_exact.sp]
    list [refused $result tap_err_pct] [string match "*string line*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.4 {a record without taps fails} -body {
    set result [run res_taps_no_taps.lah res_taps_exact.sp]
    list [refused $result tap_err_pct] [string match "*no tap line*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.5 {a record on an unknown kit fails, naming the known kits} -body {
    set result [run res_taps_nokit.lah res_taps_exact.sp]
    list [refused $result tap_err_pct] [string match "*sky130, sg13g2*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.6 {a missing netlist fails} -body {
    refused [run $record no_such_netlist.sp] tap_err_pct
} -result 1

test res_taps-5.7 {a netlist without the fb subcircuit fails} -body {
    set result [run $record res_taps_no_cell.sp]
    list [refused $result tap_err_pct] [string match "*no subcircuit fb*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.8 {a subcircuit without tap port t1 fails, naming it} -body {
    set result [run $record res_taps_no_port.sp]
    list [refused $result tap_err_pct] [string match "*no port t1*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.9 {a port that the record does not name fails} -body {
    set result [run $record res_taps_extra_port.sp]
    list [refused $result tap_err_pct] [string match "*port vbias*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.10 {a deck that ngspice refuses fails} -body {
    set result [run $record res_taps_broken.sp]
    list [refused $result tap_err_pct] [string match "*ngspice failed*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.11 {an ngspice that prints one tap of three fails on the missing tap} -body {
    set path [fake_ngspice {{v(tap_t0) = 5.0e-03}}]
    set result [run $record res_taps_exact.sp PATH $path]
    list [refused $result tap_err_pct] [string match "*no voltage of tap t1*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.12 {an ngspice that reports an error and exits 0 fails} -body {
    set path [fake_ngspice {{Error: singular matrix} {v(tap_t0) = 5.0e-03} {v(tap_t1) = 7.0e-03}
        {v(tap_t2) = 8.0e-03}}]
    set result [run $record res_taps_exact.sp PATH $path]
    list [refused $result tap_err_pct] [string match "*singular matrix*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.13 {no SIGNOFF_NETLIST fails} -body {
    refused [run $record res_taps_exact.sp SIGNOFF_NETLIST ""] tap_err_pct
} -result 1

test res_taps-5.14 {no SIGNOFF_HEADER fails} -body {
    refused [run $record res_taps_exact.sp SIGNOFF_HEADER ""] tap_err_pct
} -result 1

test res_taps-5.15 {a kit device with a multiplier fails, since ngspice drops it on this model} -body {
    set result [run $record crosscheck_res_multiplier.sp]
    list [refused $result tap_err_pct] [string match "*multiplier*X5a*" [dict get $result errors]]
} -result {1 1}

test res_taps-5.16 {a tap voltage outside the string fails} -body {
    set path [fake_ngspice {{v(tap_t0) = 5.0e-03} {v(tap_t1) = 7.0e-03} {v(tap_t2) = 1.2e-02}}]
    set result [run $record res_taps_exact.sp PATH $path]
    list [refused $result tap_err_pct] [string match "*tap t2 sits at*" [dict get $result errors]]
} -result {1 1}

removeDirectory res_taps_scratch
cleanupTests
