# Capacitor array cross-check tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set check [file join $here crosscheck_cdac.tcl]
set script [file join $here .. benches cdac_weights.tcl]
set cell cdac
set scratch [makeDirectory crosscheck_cdac_scratch]
source [file join $here array_bench.tcl]

# run the check on a case netlist and a case record, copied under the cell's name
proc check {netlist record args} {
    set copy [lindex [prepare [expr {[file exists [file join $::cases $record]] ? $record : ""}]] 2]
    return [run_check $::check [file join $::cases $netlist] $copy {*}$args]
}

# The case netlists hold bits b0 to b3 of 1, 2, 4 and 8 MIM units of 10 by
# 10 um and a terminating unit bt, 16 units in all, with wiring capacitors.
# Only those between a bit and the top plate count.
set record cdac_weights_record.lah

# On SKY130 a unit is 2 fF/um2 * (10 + 0.15 um)^2 = 206.045 fF, and b0 has
# 0.35 fF more, of 16 * 206.045 + 0.35 = 3297.07 fF in all.
# b0: 206.395 / 3297.07 - 1 / 16 = +0.009952 %, the worst, on the first bit
set sky130_worst [expr {(206.395 / 3297.07 - 1 / 16.0) * 100}]

# On SG13G2 a unit is 1.5 fF/um2 * 100 um2 + 2 * 0.04 fF/um * 20 um = 151.6 fF,
# and bt has 0.5 fF more, of 16 * 151.6 + 0.5 = 2426.1 fF in all.
# bt: 152.1 / 2426.1 - 1 / 16 = +0.019321 %, the worst, on the last bit
set sg13g2_worst [expr {(152.1 / 2426.1 - 1 / 16.0) * 100}]

test crosscheck_cdac-1.1 {the SKY130 hand figure agrees, and the check prints each bit} -body {
    set result [check crosscheck_cdac_sky130.sp $record $sky130_worst b0_err_pct_fs=$sky130_worst]
    list [dict get $result status] \
        [string match "*b0: 1 units, 206.395000 fF to top*" [dict get $result output]]
} -result {0 1}

test crosscheck_cdac-1.2 {the SG13G2 hand figure agrees, the worst on the last bit} -body {
    dict get [check crosscheck_cdac_sg13g2.sp cdac_weights_sg13g2.lah $sg13g2_worst \
        bt_err_pct_fs=$sg13g2_worst] status
} -result 0

test crosscheck_cdac-2.1 {twice the figure disagrees} -body {
    dict get [check crosscheck_cdac_sky130.sp $record [expr {2 * $sky130_worst}]] status
} -result 1

test crosscheck_cdac-2.2 {half the figure disagrees} -body {
    dict get [check crosscheck_cdac_sky130.sp $record [expr {$sky130_worst / 2}]] status
} -result 1

test crosscheck_cdac-2.3 {a bit figure of the wrong sign disagrees} -body {
    set result [check crosscheck_cdac_sky130.sp $record $sky130_worst b0_err_pct_fs=-$sky130_worst]
    list [dict get $result status] [string match "*b0_err_pct_fs*DISAGREES*" [dict get $result output]]
} -result {1 1}

test crosscheck_cdac-2.4 {the worst bit of the other kit's case does not stand for this one} -body {
    dict get [check crosscheck_cdac_sky130.sp $record $sg13g2_worst] status
} -result 1

# The check allows 2 % of the larger figure plus 0.0005 points. Above the
# computed 0.009952 %, that ends where b - 0.009952 = 0.02 b + 0.0005, at
# b = 0.010452 / 0.98 = 0.010665 %.
set edge [expr {($sky130_worst + 0.0005) / 0.98}]

test crosscheck_cdac-2.5 {a figure just inside the tolerance agrees} -body {
    dict get [check crosscheck_cdac_sky130.sp $record [expr {$edge - 0.00002}]] status
} -result 0

test crosscheck_cdac-2.6 {a figure just past the tolerance disagrees} -body {
    dict get [check crosscheck_cdac_sky130.sp $record [expr {$edge + 0.00002}]] status
} -result 1

test crosscheck_cdac-3.1 {the bench on the SKY130 models and the check agree} -body {
    set values [kit_figures $record crosscheck_cdac_sky130.sp sky130]
    set bits [lmap net {b0 b1 b2 b3 bt} {string cat ${net}_err_pct_fs= [dict get $values ${net}_err_pct_fs]}]
    dict get [check crosscheck_cdac_sky130.sp $record [dict get $values weight_err_pct_fs] {*}$bits] status
} -result 0

test crosscheck_cdac-3.2 {the bench on the SG13G2 models and the check agree} -body {
    set values [kit_figures cdac_weights_sg13g2.lah crosscheck_cdac_sg13g2.sp sg13g2]
    set bits [lmap net {b0 b1 b2 b3 bt} {string cat ${net}_err_pct_fs= [dict get $values ${net}_err_pct_fs]}]
    dict get [check crosscheck_cdac_sg13g2.sp cdac_weights_sg13g2.lah \
        [dict get $values weight_err_pct_fs] {*}$bits] status
} -result 0

test crosscheck_cdac-4.1 {a missing netlist is unreadable} -body {
    dict get [check no_such_netlist.sp $record 0.1] status
} -result 2

test crosscheck_cdac-4.2 {a missing record is unreadable} -body {
    dict get [check crosscheck_cdac_sky130.sp no_such_record.lah 0.1] status
} -result 2

test crosscheck_cdac-4.3 {a garbled record is unreadable} -body {
    dict get [check crosscheck_cdac_sky130.sp cdac_weights_garbled.lah 0.1] status
} -result 2

test crosscheck_cdac-4.4 {a figure that is no number is unreadable} -body {
    dict get [check crosscheck_cdac_sky130.sp $record 0.1x] status
} -result 2

test crosscheck_cdac-4.5 {a bit figure of a bit the record lacks is unreadable} -body {
    dict get [check crosscheck_cdac_sky130.sp $record 0.1 b9_err_pct_fs=0.1] status
} -result 2

test crosscheck_cdac-4.6 {a device of another model is unreadable, quoting its line} -body {
    set result [check crosscheck_cdac_other_model.sp $record 0.1]
    list [dict get $result status] [string match "*sky130_fd_pr__cap_mim_m3_2*" [dict get $result errors]]
} -result {2 1}

test crosscheck_cdac-4.7 {a MIM device without its length is unreadable} -body {
    set result [check crosscheck_cdac_no_size.sp $record 0.1]
    list [dict get $result status] [string match "*needs w and l*" [dict get $result errors]]
} -result {2 1}

test crosscheck_cdac-4.8 {a wiring capacitor whose value is a word is unreadable} -body {
    set result [check crosscheck_cdac_garbled.sp $record 0.1]
    list [dict get $result status] [string match "*C1 top b0 abc*" [dict get $result errors]]
} -result {2 1}

test crosscheck_cdac-4.9 {a device with a multiplier is unreadable} -body {
    set result [check crosscheck_cdac_multiplier.sp $record 0.1]
    list [dict get $result status] [string match "*multiplier*m=8*" [dict get $result errors]]
} -result {2 1}

test crosscheck_cdac-4.10 {a bit with nothing to the top plate is unreadable} -body {
    set result [check crosscheck_cdac_open_bit.sp $record 0.1]
    list [dict get $result status] [string match "*bit b1*" [dict get $result errors]]
} -result {2 1}

test crosscheck_cdac-4.11 {a netlist without the cdac subcircuit is unreadable} -body {
    dict get [check cdac_weights_no_cell.sp $record 0.1] status
} -result 2

test crosscheck_cdac-4.12 {a kit folder without the MIM model is unreadable} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch no_kit]
} -body {
    set result [check crosscheck_cdac_sky130.sp $record $sky130_worst]
    list [dict get $result status] [string match "*cannot read the kit's model file*" [dict get $result errors]]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {2 1}

test crosscheck_cdac-4.13 {no PDK_ROOT is unreadable} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    dict get [check crosscheck_cdac_sky130.sp $record $sky130_worst] status
} -cleanup {
    set env(PDK_ROOT) $saved
} -result 2

test crosscheck_cdac-4.14 {the bench refuses a multiplier too} -body {
    set result [run $record crosscheck_cdac_multiplier.sp]
    list [refused $result weight_err_pct_fs] [string match "*multiplier*m=8*" [dict get $result errors]]
} -result {1 1}

removeDirectory crosscheck_cdac_scratch
cleanupTests
