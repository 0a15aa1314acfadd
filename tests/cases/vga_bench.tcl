# VGA bench test helpers

# The tests of benches/vga source this file after setting ::scratch. Decks are
# written by benches/vga/write.tcl around a stand-in cell from tests/cases and
# run by ngspice in their own folder.
set cases [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $cases]]
set writer [file join $root benches vga write.tcl]
set standin [file join $cases vga_ideal.sp]
set gates [file join $cases vga_decoder_gates.sp]
set cosim [file join $cases vga_decoder_cosim.sp]

# parameters of each kit in the form that the sizing script writes
set params_text(sky130) "return \[dict create vcm 0.70 ibias 1e-05 units 97 taps {49 41 33 26 20 15 11}\]\n"
set params_text(sg13g2) "return \[dict create vcm 0.40 ibias 1e-05 units 97 taps {49 41 33 26 20 15 11}\]\n"

# report progress, read and write files as the array benches do
set tool "vga tests"
source [file join $root benches array_common.tcl]

# give a copy of the stand-in with some of its parameters changed
proc standin {name changes {source ""}} {
    if {$source eq ""} {
        set source $::standin
    }
    set text [read_text $source]
    foreach {key value} $changes {
        if {![regsub "(\\s)$key=\\S+" $text "\\1$key=$value" text]} {
            return -code error "the stand-in has no parameter $key"
        }
    }
    set path [file join $::scratch cells $name.sp]
    write_text $path $text
    return $path
}

# run the writer and return its status and output
proc write_decks {kit folder args} {
    set status [catch {exec [info nameofexecutable] $::writer $kit -out $folder {*}$args 2>@1} output]
    return [list $status $output]
}

# write every deck around a netlist into a folder of its own, or fail
proc decks {name netlist args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set params [file join $::scratch params sky130.tcl]
    write_text $params $::params_text(sky130)
    set options [dict merge [list -params $params -netlist $netlist -gates $::gates -cosim $::cosim -models none] $args]
    lassign [write_decks sky130 $folder {*}$options] status output
    if {$status} {
        return -code error "write.tcl failed: $output"
    }
    return $folder
}

# run one deck with ngspice in its folder, returning its exit status, log and figures
proc simulate {folder bench} {
    report "running $bench in [file tail $folder]"
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b $bench.sp 2>@1} output options]
    cd $start
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        set status [expr {[string is entier -strict $code] ? $code : 1}]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status log $output figures $figures]
}

# give the figures of a run, failing with its log where a name is missing
proc figures {result args} {
    set values {}
    foreach name $args {
        if {![dict exists $result figures $name]} {
            return -code error "no figure $name, exit [dict get $result status]:\n[dict get $result log]"
        }
        lappend values [dict get $result figures $name]
    }
    return $values
}

# tell whether a run failed: an error line or a non-zero exit, either of
# which voids a run in signoff
proc voided {result} {
    set error_line [regexp -line {^Error: } [dict get $result log]]
    return [expr {$error_line || [dict get $result status] != 0}]
}

# tell whether a run stopped at a select check, with its error line and exit 1
proc stopped {result} {
    set check_line [regexp -line {^Error: code \d must } [dict get $result log]]
    return [expr {$check_line && [dict get $result status] == 1}]
}

# compare two lists of numbers within an absolute tolerance
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > $tolerance} {
            return 0
        }
    }
    return 1
}

# take complex numbers held as {real imaginary} from the sizing model
source [file join $root design vga model.tcl]
foreach {name target} {cmul mul cdiv div cadd add cabs magnitude carg phase} {
    interp alias {} $name {} vga::$target
}
