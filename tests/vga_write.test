# VGA bench writer tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set scratch [makeDirectory vga_write_scratch]
source [file join [file dirname [file normalize [info script]]] cases vga_bench.tcl]
set benches {gain bw loop thd noise supply offset psrr}
set good_params [file join $scratch params good.tcl]
write_text $good_params $params_text(sky130)

# write the decks with one option or parameters file changed, and return
# the status, whether the folder was written and the output
proc attempt {name kit args} {
    set folder [file join $::scratch $name]
    set options [dict merge [list -params $::good_params -netlist $::standin -gates $::gates -cosim $::cosim \
        -models none] $args]
    lassign [write_decks $kit $folder {*}$options] status output
    return [list $status [file exists $folder] $output]
}

# write a parameters file and try it
proc attempt_params {name text} {
    set path [file join $::scratch params $name.tcl]
    write_text $path $text
    return [attempt $name sky130 -params $path]
}

test vga_write-1.1 {every deck is written with the kit's values, the title first} -body {
    lassign [attempt sky130 sky130] status written
    set folder [file join $scratch sky130]
    set checks {}
    foreach bench $benches {
        set lines [split [read_text [file join $folder $bench.sp]] \n]
        set source [split [read_text [file join $root benches vga $bench.sp]] \n]
        set text [join $lines \n]
        lappend checks [expr {[lindex $lines 0] eq [lindex $source 0]
            && [string match "* written by benches/vga/write.tcl for sky130*" [lindex $lines 1]]
            && [string match "*.param vdd=1.8 vcm=0.70 ibias=1e-05*" $text]
            && ![regexp {@\w+@} $text]}]
    }
    list $status $written $checks
} -result {0 1 {1 1 1 1 1 1 1 1}}

test vga_write-1.2 {every include is relative to the deck's folder and reaches its file} -body {
    set folder [file join $scratch sky130]
    set reached {}
    foreach bench $benches {
        foreach {- path} [regexp -all -inline -line {^\.include (\S+)$} [read_text [file join $folder $bench.sp]]] {
            lappend reached [expr {[file pathtype $path] eq "relative" && [file exists [file join $folder $path]]}]
        }
    }
    list [llength $reached] [lsort -unique $reached]
} -result {16 1}

test vga_write-1.3 {the distortion and offset decks take the units and tap 6} -body {
    set folder [file join $scratch sky130]
    list [string match "*.param units=97 tap6=11*" [read_text [file join $folder thd.sp]]] \
        [string match "*let amplitude = 0.2*11/(97 - 11)*" [read_text [file join $folder thd.sp]]] \
        [string match "*(v(vout) - v(vcm))*11/97*1e3*" [read_text [file join $folder offset.sp]]]
} -result {1 1 1}

test vga_write-1.4 {SKY130 decks load the combined models for runs by hand} -body {
    lassign [attempt sky130_models sky130 -models kit] status
    set text [read_text [file join $scratch sky130_models gain.sp]]
    list $status [string match "*\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n*" $text]
} -result {0 1}

test vga_write-1.5 {SG13G2 decks take 1.2 V, the kit's vcm, its models and its start-up file} -body {
    set params [file join $scratch params sg13g2.tcl]
    write_text $params $params_text(sg13g2)
    lassign [attempt sg13g2 sg13g2 -params $params -models kit] status
    set folder [file join $scratch sg13g2]
    set text [read_text [file join $folder noise.sp]]
    list $status [string match "*.param vdd=1.2 vcm=0.40 ibias=1e-05*" $text] \
        [string match "*cornerMOSlv.lib mos_tt*" $text] [file exists [file join $folder .spiceinit]]
} -result {0 1 1 1}

test vga_write-1.6 {SG13G2 decks but noise solve with KLU, and SKY130 decks keep the default solver} -body {
    set params [file join $scratch params sg13g2.tcl]
    write_text $params $params_text(sg13g2)
    attempt solver_sg13g2 sg13g2 -params $params
    attempt solver_sky130 sky130
    set result {}
    foreach kit {sg13g2 sky130} {
        lappend result [lmap bench $benches {
            regexp -line {^\.options klu$} [read_text [file join $scratch solver_$kit $bench.sp]]
        }]
    }
    set result
} -result {{1 1 1 1 0 1 1 1} {0 0 0 0 0 0 0 0}}

test vga_write-2.1 {an unknown kit fails, naming the known kits} -body {
    lassign [attempt nokit nokit] status written output
    list $status $written [string match "*unknown kit \"nokit\", known kits: sky130, sg13g2*" $output]
} -result {1 0 1}

test vga_write-2.2 {an unknown option fails} -body {
    lassign [attempt option sky130 -cell vga] status written output
    list $status $written [string match "*unknown option \"-cell\"*" $output]
} -result {1 0 1}

test vga_write-2.3 {models other than kit or none fail} -body {
    lassign [attempt models sky130 -models typical] status written output
    list $status $written [string match "*-models takes kit or none*" $output]
} -result {1 0 1}

test vga_write-3.1 {a missing parameters file fails} -body {
    lassign [attempt no_params sky130 -params [file join $scratch params none.tcl]] status written output
    list $status $written [string match "*cannot read parameters*" $output]
} -result {1 0 1}

test vga_write-3.2 {a garbled parameters file fails} -body {
    lassign [attempt_params garbled "return \[dict create vcm 0.70 ibias\n"] status written output
    list $status $written [string match "*do not run*" $output]
} -result {1 0 1}

test vga_write-3.3 {a parameters file that runs a command outside the safe set fails} -body {
    lassign [attempt_params unsafe "exec touch [file join $scratch touched]\n$params_text(sky130)"] status written output
    list $status $written [file exists [file join $scratch touched]] [string match "*do not run*" $output]
} -result {1 0 0 1}

test vga_write-3.4 {parameters that are no dict fail} -body {
    lassign [attempt_params odd "return {vcm 0.70 ibias}\n"] status written output
    list $status $written [string match "*return no dict*" $output]
} -result {1 0 1}

test vga_write-3.5 {parameters without taps fail} -body {
    lassign [attempt_params no_taps "return \[dict create vcm 0.70 ibias 1e-05 units 97\]\n"] status written output
    list $status $written [string match "*hold no taps*" $output]
} -result {1 0 1}

test vga_write-3.6 {a vcm in words or at the supply fails} -body {
    lassign [attempt_params words "return \[dict create vcm seven ibias 1e-05 units 97 taps {49 41 33 26 20 15 11}\]\n"] status_words
    lassign [attempt_params at_vdd "return \[dict create vcm 1.8 ibias 1e-05 units 97 taps {49 41 33 26 20 15 11}\]\n"] status_vdd - output
    list $status_words $status_vdd [string match "*vcm \"1.8\" is no voltage between 0 and 1.8 V*" $output]
} -result {1 1 1}

test vga_write-3.7 {a bias current of 0 fails} -body {
    lassign [attempt_params no_bias "return \[dict create vcm 0.70 ibias 0 units 97 taps {49 41 33 26 20 15 11}\]\n"] status written output
    list $status $written [string match "*ibias \"0\" is no current*" $output]
} -result {1 0 1}

test vga_write-3.8 {six taps, a rising tap and a tap at the string's end each fail} -body {
    lassign [attempt_params six "return \[dict create vcm 0.70 ibias 1e-05 units 97 taps {49 41 33 26 20 15}\]\n"] six
    lassign [attempt_params rising "return \[dict create vcm 0.70 ibias 1e-05 units 97 taps {49 41 33 26 20 11 15}\]\n"] rising
    lassign [attempt_params end "return \[dict create vcm 0.70 ibias 1e-05 units 97 taps {97 41 33 26 20 15 11}\]\n"] end
    list $six $rising $end
} -result {1 1 1}

test vga_write-3.9 {a unit count in words fails} -body {
    lassign [attempt_params units "return \[dict create vcm 0.70 ibias 1e-05 units many taps {49 41 33 26 20 15 11}\]\n"] status written output
    list $status $written [string match "*units \"many\" is no whole number*" $output]
} -result {1 0 1}

test vga_write-4.1 {a missing netlist or decoder file fails, naming it} -body {
    set missing [file join $scratch none.sp]
    lassign [attempt no_netlist sky130 -netlist $missing] without_netlist - netlist_output
    lassign [attempt no_gates sky130 -gates $missing] without_gates
    lassign [attempt no_cosim sky130 -cosim $missing] without_cosim
    list $without_netlist $without_gates $without_cosim [string match "*cannot read netlist file*none.sp*" $netlist_output]
} -result {1 1 1 1}

# Lay out a project tree with the project's VGA configuration and its locked
# limits, a stand-in cell as the schematic, and decks written into
# build/sky130/benches, then run signoff on one bench from the tree's root.
proc signoff_tree {name gates} {
    set tree [file join $::scratch $name]
    file mkdir [file join $tree signoff] [file join $tree build sky130]
    foreach file {vga_sky130.toml vga_sky130.limits.toml} {
        file copy -force [file join $::root signoff $file] [file join $tree signoff $file]
    }
    file copy -force [standin working {a0 1e5 f1 1e3 f2 150e6 kps 1m}] [file join $tree build sky130 vga.spice]
    lassign [write_decks sky130 [file join $tree build sky130 benches] -params $::good_params \
        -netlist [file join $tree build sky130 vga.spice] -gates $gates -cosim $::cosim -models none] status output
    if {$status} {
        error "write.tcl failed: $output"
    }
    set start [pwd]
    cd $tree
    report "running signoff sim on bw in $name"
    set status [catch {exec signoff sim signoff/vga_sky130.toml bw --schematic --corner tt 2>@1} output]
    cd $start
    return [list $status $output]
}

test vga_write-5.1 {signoff takes the figure of a deck written for it} -body {
    lassign [signoff_tree signoff_good $gates] status output
    list $status [regexp {bw tt: f3db_mhz=[0-9.]+} $output]
} -result {0 1}

test vga_write-5.2 {signoff voids the run of a deck whose select check fails, with its error line} -body {
    lassign [signoff_tree signoff_reversed [file join $cases vga_decoder_reversed.sp]] status output
    list [regexp {bw tt: ngspice: Error: code 6 must raise sel6 alone} $output] \
        [regexp {row bandwidth, not measured} $output]
} -result {1 1}

removeDirectory vga_write_scratch
cleanupTests
