# Resistor table against the kit models

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory resistor_table_scratch]
set pdk $env(PDK_ROOT)

# the models that sign-off loads at tt for each kit
set combined $pdk/sky130A/libs.tech/combined
set models(sky130) [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
    ".param process_mc_factor=1" ".param mismatch_factor=1"]
foreach file {
    continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
    continuous/models_resistors.spice continuous/models_capacitors.spice corners/tt.spice
    corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice
} {
    lappend models(sky130) ".include $combined/$file"
}
set models(sg13g2) [list ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ"]

# simulate one unit of a string's model at its drawn size and return its resistance
proc simulate {kit prim} {
    set model [dict get $prim device model]
    set size [expr {$kit eq "sky130" ? "l=[lah::um [dict get $prim l]]" \
        : "w=[lah::um [dict get $prim w]]u l=[lah::um [dict get $prim l]]u"}]
    set folder [file join $::scratch $kit]
    file mkdir $folder
    set deck [join [concat [list "* one unit of $model"] $::models($kit) [list ".temp 27" \
        "v1 a 0 0.01" "x1 a 0 0 $model $size" ".control" "set num_threads=1" "op" \
        "let r = 0.01/(-i(v1))" "print r" ".endc" ".end"]] \n]
    set handle [open [file join $folder unit.sp] w]
    puts $handle $deck
    close $handle
    if {$kit eq "sg13g2"} {
        file copy -force [file join $::pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set ::env(PDK) ihp-sg13g2
    }
    set output [exec ngspice -b [file join $folder unit.sp] 2>@1]
    if {![regexp -line {^r = ([-+0-9.eE]+)} $output -> ohms]} {
        error "ngspice printed no resistance: $output"
    }
    return $ohms
}

# size a string quietly and keep its primitive
proc string_of {kit args} {
    lah::kit $kit
    rename ::puts ::lah_puts
    proc ::puts {args} {}
    try {
        lah::resarray s {*}$args
    } finally {
        rename ::puts {}
        rename ::lah_puts ::puts
    }
    set prim [dict get $lah::prims s]
    lah::reset
    return $prim
}

# hold the value a call reports to the model at the length it draws, within
# 0.1 %, at units between two lengths of the table
foreach {case kit options} {
    1 sky130 {-dev rppd -unit 2k}
    2 sky130 {-dev res_high_po -unit 104 -w 5.73}
    3 sky130 {-dev res_xhigh_po -unit 10k -w 2.85}
    4 sg13g2 {-dev rppd -unit 2k}
    5 sg13g2 {-dev res_high_po -unit 104 -w 4}
    6 sg13g2 {-dev rppd -unit 777 -w 0.5}
    7 sky130 {-dev res_high_po -unit 1000 -w 1.41}
    8 sky130 {-dev res_high_po -unit 2222 -w 0.69}
} {
    test resistor_table-1.$case "$kit $options: the reported unit matches its model" -body {
        set prim [string_of $kit {*}$options -taps {1 2}]
        set ohms [simulate $kit $prim]
        set error [expr {abs($ohms / [dict get $prim ohms] - 1) * 100}]
        puts "  $kit [dict get $prim device model] L [lah::um [dict get $prim l]] um: table [format %.3f [dict get $prim ohms]] ohm, model [format %.3f $ohms] ohm, [format %.4f $error] %"
        expr {$error < 0.1}
    } -result 1
}

cleanupTests
