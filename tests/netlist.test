# lah::netlist tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set cases [file join $here cases]
set scratch [makeDirectory netlist_scratch]
set source [file join $cases netlist_small.sp]
set params [file join $cases netlist_small.params.tcl]

# write a kit-neutral schematic into the scratch folder
proc schematic {name text} {
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# write a parameters file into the scratch folder
proc parameters {name text} {
    set path [file join $::scratch $name.params.tcl]
    set channel [open $path w]
    puts $channel "return \[dict create $text\]"
    close $channel
    return $path
}

# netlist on a kit and forget the kit
proc netlist_on {kit path values} {
    lah::kit $kit
    set status [catch {lah::netlist $path -params $values} text]
    lah::reset
    return -code $status $text
}

# pick the lines that start with a word
proc lines_of {text prefix} {
    return [lsearch -all -inline -regexp [split $text \n] "^$prefix"]
}

puts "netlist: the small schematic on both kits"

test sky130_pair {device names, sizes in um, and m= with mult= on a kit transistor} -body {
    lines_of [netlist_on sky130 $source $params] Xp_
} -result {{Xp_a a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=4 mult=4}}

test sg13g2_pair {sizes with the unit suffix and the kit's own parameters} -body {
    lines_of [netlist_on sg13g2 $source $params] Xp_
} -result {{Xp_a a b vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4}}

test sky130_string {a string of units with its taps at their counts} -body {
    lines_of [netlist_on sky130 $source $params] Xs_
} -result [list \
    {Xs_1 a s_n1 vss sky130_fd_pr__res_high_po_5p73 l=0.55} \
    {Xs_2 s_n1 t0 vss sky130_fd_pr__res_high_po_5p73 l=0.55} \
    {Xs_3 t0 s_n3 vss sky130_fd_pr__res_high_po_5p73 l=0.55} \
    {Xs_4 s_n3 t1 vss sky130_fd_pr__res_high_po_5p73 l=0.55} \
    {Xs_5 t1 s_n5 vss sky130_fd_pr__res_high_po_5p73 l=0.55} \
    {Xs_6 s_n5 c vss sky130_fd_pr__res_high_po_5p73 l=0.55}]

test sg13g2_string {the string's units carry width and length} -body {
    lindex [lines_of [netlist_on sg13g2 $source $params] Xs_] 0
} -result {Xs_1 a s_n1 vss rppd w=5.73u l=0.55u}

test capacitor {a capacitor keeps its multiplier} -body {
    list [lines_of [netlist_on sky130 $source $params] Xc] [lines_of [netlist_on sg13g2 $source $params] Xc]
} -result {{{Xc b c sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3}} {{Xc b c cap_cmim w=10u l=10u m=3}}}

test heading {the source's heading is left out, the subcircuit kept} -body {
    set text [netlist_on sky130 $source $params]
    list [llength [lines_of $text {\* small kit-neutral}]] [llength [lines_of $text {\.subckt small a b c t0 t1 vdd vss}]] \
        [llength [lines_of $text {\.ends small}]]
} -result {0 1 1}

test written {-out writes the file} -body {
    set out [file join $scratch out small.spice]
    lah::kit sky130
    lah::netlist $source -params $params -out $out
    lah::reset
    llength [lines_of [read [open $out]] Xs_]
} -result 6

puts "netlist: refusals"

test no_kit {no kit selected, in a fresh interpreter} -body {
    set child [interp create]
    $child eval [list lappend auto_path [file join $root lib]]
    $child eval {package require lah}
    set status [catch {$child eval [list lah::netlist $source -params $params]} message]
    interp delete $child
    list $status $message
} -match glob -result {1 *no kit*}

test missing_parameter {a parameter that the file lacks} -body {
    netlist_on sky130 $source [parameters lacks "pw 5 pl 0.5 pn 4 sw 5.73 sl 0.55 su 6 st {2 4}"]
} -returnCodes error -match glob -result {*netlist_small.sp:8 names parameter 'cw', which the parameters file lacks}

test missing_file {a parameters file that does not exist} -body {
    netlist_on sky130 $source [file join $scratch none.params.tcl]
} -returnCodes error -match glob -result {*cannot read the parameters file*}

test garbled_file {a parameters file that does not parse} -body {
    netlist_on sky130 $source [file join $cases netlist_garbled.params.tcl]
} -returnCodes error -match glob -result {*does not return a dict*}

test odd_file {a parameters file that returns an odd list} -body {
    netlist_on sky130 $source [file join $cases netlist_odd.params.tcl]
} -returnCodes error -match glob -result {*does not return a dict*}

test unknown_device {a device that the kit table lacks} -body {
    netlist_on sky130 [schematic unknown "X1 a b c d nfet_99"] $params
} -returnCodes error -match glob -result {*X1 names no device of kit sky130*}

test unknown_key {a key the writer does not know} -body {
    netlist_on sky130 [schematic key "X1 a b c d nfet_01v8 w=1 l=0.15 nf=2"] $params
} -returnCodes error -match glob -result {*unknown key nf=}

test no_width {a device with no w=} -body {
    netlist_on sky130 [schematic width "X1 a b c d nfet_01v8 l=0.15"] $params
} -returnCodes error -match glob -result {*X1 has no w=}

test off_grid {a length off the kit's grid} -body {
    netlist_on sky130 [schematic grid "X1 a b c d nfet_01v8 w=1 l=0.152"] $params
} -returnCodes error -match glob -result {*off the kit's 5 nm grid}

test odd_step {a sky130 length of an odd number of grid steps} -body {
    netlist_on sky130 [schematic step "X1 a b c d nfet_01v8 w=1 l=0.155"] $params
} -returnCodes error -match glob -result {*no multiple of 10 nm*}

test short_channel {a length below the device's least} -body {
    netlist_on sky130 [schematic short "X1 a b c d pfet_01v8_lvt w=1 l=0.15"] $params
} -returnCodes error -match glob -result {*below 0.35 um*}

test stray_brace {a brace that is no parameter} -body {
    netlist_on sky130 [schematic brace "X1 a b c d nfet_01v8 w=\{pw l=0.15"] $params
} -returnCodes error -match glob -result {*brace that is no parameter*}

test string_nodes {a string with too few nodes for its taps} -body {
    netlist_on sky130 [schematic nodes "Xs a c t0 vss res_high_po w=5.73 l=0.55 units=6 taps=2,4"] $params
} -returnCodes error -match glob -result {*needs 5 nodes*got 4}

test string_multiplier {a string with m=} -body {
    netlist_on sky130 [schematic multiplier "Xs a c t0 vss res_high_po w=5.73 l=0.55 units=6 taps=2 m=2"] $params
} -returnCodes error -match glob -result {*a string takes no m=}

test string_tap_range {a tap at the string's end} -body {
    netlist_on sky130 [schematic range "Xs a c t0 vss res_high_po w=5.73 l=0.55 units=6 taps=6"] $params
} -returnCodes error -match glob -result {*taps must be a whole number from 1 to 5*}

test string_double_tap {two taps at one unit} -body {
    netlist_on sky130 [schematic double "Xs a c t0 t1 vss res_high_po w=5.73 l=0.55 units=6 taps=3,3"] $params
} -returnCodes error -match glob -result {*two taps at unit 3}

test units_on_transistor {units= on a transistor} -body {
    netlist_on sky130 [schematic units "X1 a b c d nfet_01v8 w=1 l=0.15 units=4"] $params
} -returnCodes error -match glob -result {*units= serves a resistor string only}

test word_after_device {a bare word after the device name} -body {
    netlist_on sky130 [schematic stray "X1 a b c d nfet_01v8 w=1 l=0.15 extra"] $params
} -returnCodes error -match glob -result {*'extra' after the device name is no key=value}

cleanupTests
