# Capacitor array weight bench tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set script [file join [file dirname [file normalize [info script]]] .. benches cdac_weights.tcl]
set cell cdac
set scratch [makeDirectory cdac_weights_scratch]
source [file join [file dirname [file normalize [info script]]] array_bench.tcl]

# The case netlists hold bits b0 to b3 of 1, 2, 4 and 8 units of 100 fF and a
# terminating unit bt, 16 units in all, each as one capacitor to the top
# plate, with bottom-plate capacitors to vss that the top current does not
# see. The error of a bit is C / (sum of all C) - units / 16, in per cent.
set record cdac_weights_record.lah
set bits {b0_err_pct_fs b1_err_pct_fs b2_err_pct_fs b3_err_pct_fs bt_err_pct_fs weight_err_pct_fs}

# give a bit's error from its capacitance, the total and its units
proc error_fs {farads total units} {
    return [expr {(double($farads) / $total - $units / 16.0) * 100}]
}

test cdac_weights-1.1 {an exact binary array gives 0 on every bit, with its ports in an order of their own} -body {
    measure $record cdac_weights_exact.sp C_b0_ff C_b3_ff C_bt_ff {*}$bits
} -match within -result {100 800 100 0 0 0 0 0 0}

# Bit b2 is 408 fF, so the total is 1608 fF.
# b2: 408 / 1608 - 4 / 16 = 0.253731 - 0.25 = +0.373134 %
# b3: 800 / 1608 - 8 / 16 = -0.248756 %, b1: 200 / 1608 - 2 / 16 = -0.062189 %
# b0 and bt: 100 / 1608 - 1 / 16 = -0.031095 %
test cdac_weights-1.2 {one bit 2 % heavy gives the hand figures} -body {
    measure $record cdac_weights_hand.sp C_b2_ff {*}$bits
} -match within -result [list 408 [error_fs 100 1608 1] [error_fs 200 1608 2] [error_fs 408 1608 4] \
    [error_fs 800 1608 8] [error_fs 100 1608 1] [error_fs 408 1608 4]]

# Bit b0 is 102 fF of 1602 fF: b0 reads 102 / 1602 - 1 / 16 = +0.117041 %, and
# the next largest, b3, 800 / 1602 - 8 / 16 = -0.062422 %.
test cdac_weights-2.1 {the worst of unequal bits is the first, b0} -body {
    set values [measure $record cdac_weights_worst_first.sp {*}$bits]
    set first [lindex $values 0]
    set others [lmap value [lrange $values 1 end-1] {expr {abs($value) < $first}}]
    concat $others [lindex $values end]
} -match within -result [list 1 1 1 1 [error_fs 102 1602 1]]

# The terminating unit is 97 fF of 1597 fF: bt reads 97 / 1597 - 1 / 16 = -0.176112 %,
# and the next largest, b3, 800 / 1597 - 8 / 16 = +0.093926 %.
test cdac_weights-2.2 {the worst of unequal bits is the last, bt, and its sign is kept} -body {
    set values [measure $record cdac_weights_worst_last.sp {*}$bits]
    set last [lindex $values end-1]
    set others [lmap value [lrange $values 0 end-2] {expr {abs($value) < abs($last)}}]
    concat $others $last [lindex $values end]
} -match within -result [list 1 1 1 1 [error_fs 97 1597 1] [expr {-[error_fs 97 1597 1]}]]

# Bit b0 is 101.75 fF of 1601.75 fF: 101.75 / 1601.75 - 1 / 16 = +0.102427 %.
test cdac_weights-3.1 {a bit 1.75 % heavy puts the worst bit just past 0.1 % of full scale} -body {
    measure $record cdac_weights_limit.sp weight_err_pct_fs
} -match within -result [list [error_fs 101.75 1601.75 1]]

test cdac_weights-4.1 {an SG13G2 record runs with the kit's start-up file} -body {
    measure cdac_weights_sg13g2.lah cdac_weights_hand.sp weight_err_pct_fs
} -match within -result [list [error_fs 408 1608 4]]

test cdac_weights-4.2 {a record's dummy net takes the place of vss} -body {
    measure cdac_weights_dummy_net.lah cdac_weights_dummy_net.sp weight_err_pct_fs
} -match within -result [list [error_fs 408 1608 4]]

test cdac_weights-4.3 {a dummy net that the subcircuit lacks leaves vss unexplained} -body {
    set result [run cdac_weights_dummy_net.lah cdac_weights_hand.sp]
    list [refused $result weight_err_pct_fs] [string match "*port vss*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.1 {a missing record fails} -body {
    refused [run "" cdac_weights_exact.sp] weight_err_pct_fs
} -result 1

test cdac_weights-5.2 {a unit count in words fails, quoting its line} -body {
    set result [run cdac_weights_garbled.lah cdac_weights_exact.sp]
    list [refused $result weight_err_pct_fs] [string match "*bit b2 four*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.3 {a record without its top line fails} -body {
    set result [run cdac_weights_no_top.lah cdac_weights_exact.sp]
    list [refused $result weight_err_pct_fs] [string match "*top line*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.4 {a record with one bit fails} -body {
    set result [run cdac_weights_one_bit.lah cdac_weights_exact.sp]
    list [refused $result weight_err_pct_fs] [string match "*fewer than two*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.5 {a record on an unknown kit fails, naming the known kits} -body {
    set result [run cdac_weights_nokit.lah cdac_weights_exact.sp]
    list [refused $result weight_err_pct_fs] [string match "*sky130, sg13g2*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.6 {a missing netlist fails} -body {
    refused [run $record no_such_netlist.sp] weight_err_pct_fs
} -result 1

test cdac_weights-5.7 {a netlist without the cdac subcircuit fails} -body {
    set result [run $record cdac_weights_no_cell.sp]
    list [refused $result weight_err_pct_fs] [string match "*no subcircuit cdac*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.8 {a subcircuit without bit port b2 fails, naming it} -body {
    set result [run $record cdac_weights_no_port.sp]
    list [refused $result weight_err_pct_fs] [string match "*no port b2*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.9 {a port that the record does not name fails} -body {
    set result [run $record cdac_weights_extra_port.sp]
    list [refused $result weight_err_pct_fs] [string match "*port vbias*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.10 {a deck that ngspice refuses fails} -body {
    set result [run $record cdac_weights_broken.sp]
    list [refused $result weight_err_pct_fs] [string match "*ngspice failed*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.11 {an ngspice that prints four bits of five fails on the missing bit} -body {
    set path [fake_ngspice {{cap_b0 = 1e-13} {cap_b1 = 2e-13} {cap_b2 = 4e-13} {cap_b3 = 8e-13}}]
    set result [run $record cdac_weights_exact.sp PATH $path]
    list [refused $result weight_err_pct_fs] \
        [string match "*no capacitance of bit bt*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.12 {an ngspice that reports an error and exits 0 fails} -body {
    set path [fake_ngspice {{cap_b0 = 1e-13} {cap_b1 = 2e-13} {cap_b2 = 4e-13} {cap_b3 = 8e-13}
        {Error: no such vector vtop#branch} {cap_bt = 1e-13}}]
    set result [run $record cdac_weights_exact.sp PATH $path]
    list [refused $result weight_err_pct_fs] [string match "*no such vector*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.13 {a bit that reads a negative capacitance fails} -body {
    set path [fake_ngspice {{cap_b0 = 1e-13} {cap_b1 = 2e-13} {cap_b2 = -4e-13} {cap_b3 = 8e-13}
        {cap_bt = 1e-13}}]
    set result [run $record cdac_weights_exact.sp PATH $path]
    list [refused $result weight_err_pct_fs] [string match "*bit b2*not positive*" [dict get $result errors]]
} -result {1 1}

test cdac_weights-5.14 {no SIGNOFF_DIR fails} -body {
    refused [run $record cdac_weights_exact.sp SIGNOFF_DIR ""] weight_err_pct_fs
} -result 1

removeDirectory cdac_weights_scratch
cleanupTests
