# Kit table tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set library [file join [file dirname $here] lib]
lappend auto_path $library
package require lah

# run a script in a fresh tclsh that has never selected a kit
proc fresh {script} {
    set prelude [list lappend auto_path $::library]
    append prelude "\npackage require lah\n"
    append prelude "puts \[list \[catch {$script} message\] \$message\]"
    return [exec [info nameofexecutable] << $prelude]
}

# look up a call name's model and class on the selected kit
proc device {name} {
    set device [lah::device_of test $name]
    return [list [dict get $device model] [dict get $device class]]
}

# load both kits
test kit-1.1 {sky130 loads and becomes the selected kit} -body {
    list [lah::kit sky130] $lah::kit [dict get $lah::table name]
} -result {sky130 sky130 sky130}

test kit-1.2 {sg13g2 loads and becomes the selected kit} -body {
    list [lah::kit sg13g2] $lah::kit [dict get $lah::table name]
} -result {sg13g2 sg13g2 sg13g2}

test kit-1.3 {loading a kit forgets the calls of the last one} -body {
    lah::kit sg13g2
    lah::pair p -dev pfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 0
    lah::kit sky130
    list $lah::prims $lah::order
} -result {{} {}}

# map call names on sky130
test kit-2.1 {sky130 maps each NMOS call name to its model} -setup {
    lah::kit sky130
} -body {
    lmap name {sg13_lv_nmos nfet_01v8 nfet_01v8_lvt} {device $name}
} -result {{sky130_fd_pr__nfet_01v8 nmos} {sky130_fd_pr__nfet_01v8 nmos} {sky130_fd_pr__nfet_01v8_lvt nmos}}

test kit-2.2 {sky130 maps each PMOS call name to its model} -setup {
    lah::kit sky130
} -body {
    lmap name {sg13_lv_pmos pfet_01v8 pfet_01v8_lvt} {device $name}
} -result {{sky130_fd_pr__pfet_01v8 pmos} {sky130_fd_pr__pfet_01v8 pmos} {sky130_fd_pr__pfet_01v8_lvt pmos}}

# map call names on sg13g2
test kit-2.3 {sg13g2 maps each NMOS call name to sg13_lv_nmos} -setup {
    lah::kit sg13g2
} -body {
    lmap name {sg13_lv_nmos nfet_01v8 nfet_01v8_lvt} {device $name}
} -result {{sg13_lv_nmos nmos} {sg13_lv_nmos nmos} {sg13_lv_nmos nmos}}

test kit-2.4 {sg13g2 maps each PMOS call name to sg13_lv_pmos} -setup {
    lah::kit sg13g2
} -body {
    lmap name {sg13_lv_pmos pfet_01v8 pfet_01v8_lvt} {device $name}
} -result {{sg13_lv_pmos pmos} {sg13_lv_pmos pmos} {sg13_lv_pmos pmos}}

test kit-2.5 {a pair records the model its call name maps to} -setup {
    lah::kit sky130
} -body {
    lah::pair p -dev pfet_01v8_lvt -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 0
    dict get $lah::prims p device model
} -result sky130_fd_pr__pfet_01v8_lvt

# refuse an unknown kit
test kit-3.1 {nokit fails and names both known kits} -body {
    lah::kit nokit
} -returnCodes error -match glob -result {*unknown kit 'nokit'*sky130, sg13g2*}

test kit-3.2 {a refused kit keeps the kit selected before} -setup {
    lah::kit sg13g2
} -body {
    catch {lah::kit nokit}
    list $lah::kit [dict get $lah::table name]
} -result {sg13g2 sg13g2}

# refuse a call before any kit
test kit-4.1 {a pair in a fresh interpreter asks for a kit} -body {
    fresh {lah::pair p -dev pfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 0}
} -match glob -result {1 {*lah::pair*no kit selected*lah::kit*}}

test kit-4.2 {a guard in a fresh interpreter asks for a kit} -body {
    fresh {lah::guard p -ring ntap}
} -match glob -result {1 {*lah::guard*no kit selected*lah::kit*}}

test kit-4.3 {a build in a fresh interpreter asks for a kit} -body {
    fresh {lah::build calls.tcl out}
} -match glob -result {1 {*lah::build*no kit selected*lah::kit*}}

# read the kits' size rules
test kit-5.1 {sky130 draws no finger under 0.42 um} -setup {
    lah::kit sky130
} -body {
    lmap name {nfet_01v8 pfet_01v8 nfet_01v8_lvt} {
        dict get [lah::device_of test $name] wmin
    }
} -result {420 420 420}

test kit-5.2 {sky130 lengths start at 0.15 um, the LVT PMOS at 0.35 um} -setup {
    lah::kit sky130
} -body {
    lmap name {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
        dict get [lah::device_of test $name] lmin
    }
} -result {150 150 350}

test kit-5.3 {sg13g2 starts at 0.15 um fingers and 0.13 um lengths} -setup {
    lah::kit sg13g2
} -body {
    lmap name {sg13_lv_nmos sg13_lv_pmos} {
        set device [lah::device_of test $name]
        list [dict get $device wmin] [dict get $device lmin]
    }
} -result {{150 130} {150 130}}

test kit-5.4 {sg13g2 holds fingers under 0.3 um to a 10 nm step} -setup {
    lah::kit sg13g2
} -body {
    list [dict get $lah::rules finger_fine_below] [dict get $lah::rules finger_fine_step]
} -result {300 10}

test kit-5.5 {sky130 has no fine-finger rule} -setup {
    lah::kit sky130
} -body {
    dict exists $lah::rules finger_fine_below
} -result 0

test kit-5.6 {both kits draw on a 5 nm grid} -body {
    lmap kit {sky130 sg13g2} {
        lah::kit $kit
        dict get $lah::rules grid
    }
} -result {5 5}

cleanupTests
