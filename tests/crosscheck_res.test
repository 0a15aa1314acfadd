# Resistor string cross-check tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set check [file join $here crosscheck_res.tcl]
set script [file join $here .. benches res_taps.tcl]
set cell fb
set scratch [makeDirectory crosscheck_res_scratch]
source [file join $here array_bench.tcl]

# run the check on a case netlist and a case record, copied under the cell's name
proc check {netlist record args} {
    set copy [lindex [prepare [expr {[file exists [file join $::cases $record]] ? $record : ""}]] 2]
    return [run_check $::check [file join $::cases $netlist] $copy {*}$args]
}

# The case netlists hold ten kit units from vin to vfb, taps t0, t1 and t2 at
# 5, 3 and 2 units from vin, and the record gives each unit 1000 Ohm.
set record crosscheck_res_record.lah

# 2 Ohm at vin, in two pieces. The tap stub, the capacitors and the dummies add nothing.
# t0: 5000 / 5002 - 1 = -0.039984 %, t1: 3000 / 3002 - 1 = -0.066622 %,
# t2: 2000 / 2002 - 1 = -0.099900 %, the worst, on the last tap
set vin_worst [expr {(1 - 2000 / 2002.0) * 100}]
set vin_t2 [expr {-$vin_worst}]

# 2 Ohm at vfb: t0: 5002 / 5000 - 1 = +0.04 %, the worst, on the first tap,
# t1: 7002 / 7000 - 1 = +0.028571 %, t2: 8002 / 8000 - 1 = +0.025 %
set vfb_worst 0.04

test crosscheck_res-1.1 {the hand figure at vin agrees, and the check prints each tap} -body {
    set result [check crosscheck_res_vin_wire.sp $record $vin_worst t2_err_pct=$vin_t2]
    list [dict get $result status] [regexp {t2: 2 units from vin, \S+ of the drive, error -0.0999} \
        [dict get $result output]]
} -result {0 1}

test crosscheck_res-1.2 {the hand figure at vfb agrees, the worst on the first tap} -body {
    dict get [check crosscheck_res_vfb_wire.sp $record $vfb_worst t0_err_pct=$vfb_worst] status
} -result 0

test crosscheck_res-2.1 {twice the figure disagrees} -body {
    dict get [check crosscheck_res_vin_wire.sp $record [expr {2 * $vin_worst}]] status
} -result 1

test crosscheck_res-2.2 {half the figure disagrees} -body {
    dict get [check crosscheck_res_vin_wire.sp $record [expr {$vin_worst / 2}]] status
} -result 1

test crosscheck_res-2.3 {a tap figure of the wrong sign disagrees} -body {
    set result [check crosscheck_res_vin_wire.sp $record $vin_worst t2_err_pct=$vin_worst]
    list [dict get $result status] [string match "*t2_err_pct*DISAGREES*" [dict get $result output]]
} -result {1 1}

test crosscheck_res-2.4 {the worst tap of the other order does not stand for this one} -body {
    dict get [check crosscheck_res_vfb_wire.sp $record $vin_worst] status
} -result 1

# The check allows 10 % of the larger figure plus 0.0005 points. Above the
# computed 0.0999 %, that ends where b - 0.0999 = 0.1 b + 0.0005, at
# b = 0.1004 / 0.9 = 0.111556 %.
set edge [expr {($vin_worst + 0.0005) / 0.9}]

test crosscheck_res-2.5 {a figure just inside the tolerance agrees} -body {
    dict get [check crosscheck_res_vin_wire.sp $record [expr {$edge - 0.0002}]] status
} -result 0

test crosscheck_res-2.6 {a figure just past the tolerance disagrees} -body {
    dict get [check crosscheck_res_vin_wire.sp $record [expr {$edge + 0.0002}]] status
} -result 1

test crosscheck_res-3.1 {the bench on the kit's models and the check agree} -body {
    set values [kit_figures crosscheck_res_kit.lah crosscheck_res_vin_wire.sp sky130]
    set result [check crosscheck_res_vin_wire.sp crosscheck_res_kit.lah \
        [dict get $values tap_err_pct] t0_err_pct=[dict get $values t0_err_pct] \
        t1_err_pct=[dict get $values t1_err_pct] t2_err_pct=[dict get $values t2_err_pct]]
    dict get $result status
} -result 0

test crosscheck_res-4.1 {a missing netlist is unreadable} -body {
    dict get [check no_such_netlist.sp $record 0.1] status
} -result 2

test crosscheck_res-4.2 {a missing record is unreadable} -body {
    dict get [check crosscheck_res_vin_wire.sp no_such_record.lah 0.1] status
} -result 2

test crosscheck_res-4.3 {a record without its unit line is unreadable} -body {
    set result [check crosscheck_res_vin_wire.sp crosscheck_res_no_unit.lah 0.1]
    list [dict get $result status] [string match "*unit line*" [dict get $result errors]]
} -result {2 1}

test crosscheck_res-4.4 {a figure that is no number is unreadable} -body {
    dict get [check crosscheck_res_vin_wire.sp $record 0.1x] status
} -result 2

test crosscheck_res-4.5 {a tap figure of a tap the record lacks is unreadable} -body {
    dict get [check crosscheck_res_vin_wire.sp $record 0.1 t9_err_pct=0.1] status
} -result 2

test crosscheck_res-4.6 {a device of another model is unreadable, quoting its line} -body {
    set result [check crosscheck_res_other_model.sp $record 0.1]
    list [dict get $result status] [string match "*X5 n4 t0 vss sky130_fd_pr__res_high_po_1p41*" \
        [dict get $result errors]]
} -result {2 1}

test crosscheck_res-4.7 {a wiring resistor whose value is a word is unreadable} -body {
    set result [check crosscheck_res_garbled.sp $record 0.1]
    list [dict get $result status] [string match "*Rw1 vin vin__1 two*" [dict get $result errors]]
} -result {2 1}

test crosscheck_res-4.8 {a tap with no path to the string is unreadable} -body {
    set result [check crosscheck_res_open_tap.sp $record 0.1]
    list [dict get $result status] [string match "*tap t1*" [dict get $result errors]]
} -result {2 1}

test crosscheck_res-4.9 {a netlist without the fb subcircuit is unreadable} -body {
    dict get [check res_taps_no_cell.sp $record 0.1] status
} -result 2

test crosscheck_res-4.10 {a subcircuit without a tap port is unreadable} -body {
    dict get [check res_taps_no_port.sp $record 0.1] status
} -result 2

test crosscheck_res-4.11 {a string of plain resistors holds no device of the record's model} -body {
    set result [check res_taps_exact.sp $record 0.1]
    list [dict get $result status] [string match "*no device*" [dict get $result errors]]
} -result {2 1}

test crosscheck_res-4.12 {a device with a multiplier is unreadable, since ngspice can drop it} -body {
    set result [check crosscheck_res_multiplier.sp $record 0.1]
    list [dict get $result status] [string match "*multiplier*X5a*" [dict get $result errors]]
} -result {2 1}

removeDirectory crosscheck_res_scratch
cleanupTests
