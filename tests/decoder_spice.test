# Gain-code decoder ngspice tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [makeDirectory decoder_spice_scratch]
set simulator ngspice
set runs 0

# the lines of an ngspice log that make its figures worthless
set hazards {
    {^\s*(Error|ERROR|Fatal|FATAL)\M}
    {error:}
    {Cannot open shared library}
    {Message: .*(failed|cannot|mismatch)}
    {simulation\(s\) aborted}
    {Timestep too small}
    {[Uu]ndefined parameter}
    {no such vector}
    {is not a valid .* line}
}

# build the Verilator model and the d_cosim subcircuit once, and keep the reason of a failure
puts "  make rtl"
set modelError ""
if {[catch {exec make -C $root --no-print-directory rtl 2>@1} makeOutput]} {
    set modelError "make rtl failed: $makeOutput"
}

# fail unless make rtl built the model
proc model {} {
    if {$::modelError ne ""} {
        return -code error $::modelError
    }
}

# run a deck of the cases in its own folder, with $ROOT filled in and parameters appended as signoff does
proc spice {deck args} {
    set simulator [auto_execok $::simulator]
    if {$simulator eq ""} {
        return -code error "missing tool: $::simulator"
    }
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    set channel [open [file join $::cases $deck] r]
    set text [read $channel]
    close $channel

    # fill in $ROOT and append the parameters, whose last definition wins
    set root [string map {\\ \\\\ & \\&} $::root]
    set text [regsub -all {\$ROOT\M|\$\{ROOT\}} $text $root]
    set params [lmap {name value} $args {string cat $name = $value}]
    if {[llength $params] && ![regsub -line {^\.end\s*$} $text ".param [join $params]\n.end" text]} {
        return -code error "deck $deck has no .end line for its parameters"
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel

    # run ngspice in the run folder and keep its status
    puts "  ngspice $deck $args"
    set status 0
    set log [file join $folder run.log]
    set saved [pwd]
    cd $folder
    try {
        if {[catch {exec {*}$simulator -b run.sp </dev/null >& $log}]} {
            set status -1
            if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
                set status [lindex $::errorCode 2]
            }
        }
    } finally {
        cd $saved
    }

    # read the log
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return [dict create status $status output $output]
}

# list the log lines that void a run, and a non-zero status
proc faults {result} {
    set found {}
    foreach line [split [dict get $result output] \n] {
        foreach pattern $::hazards {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    if {[dict get $result status] != 0} {
        lappend found "exit status [dict get $result status]"
    }
    return $found
}

# run a deck and return its name = number figures, or fail with what voided the run
proc figures {deck args} {
    set result [spice $deck {*}$args]
    set found [faults $result]
    if {[llength $found]} {
        return -code error "ngspice $deck: [join [lrange $found 0 2] {; }]"
    }
    set values [dict create]
    foreach {-> name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} [dict get $result output]] {
        dict set values $name $value
    }
    return $values
}

# read the seven selects as fractions of vdd, failing on a missing or garbled one
proc selects {values vdd {prefix sel}} {
    lmap index {0 1 2 3 4 5 6} {
        set name $prefix$index
        if {![dict exists $values $name]} {
            return -code error "no figure $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            return -code error "figure $name is not a number: $value"
        }
        format %.4f [expr {$value / $vdd}]
    }
}

# the selects that exactly one high select at index gives, in the same form
proc onehot {index} {
    lmap position {0 1 2 3 4 5 6} {format %.4f [expr {$position == $index}]}
}

test decoder_spice-1.1 {the gates light the intended select alone at the operating point, at 1.8 V} -body {
    lmap code {0 1 2 3 4 5 6 7} {
        expr {[selects [figures decoder_gates_code.sp vdd 1.8 code $code] 1.8] eq [onehot [expr {min($code, 6)}]]}
    }
} -result {1 1 1 1 1 1 1 1}

test decoder_spice-1.2 {the gates light the intended select alone at the operating point, at 1.2 V} -body {
    lmap code {0 1 2 3 4 5 6 7} {
        expr {[selects [figures decoder_gates_code.sp vdd 1.2 code $code] 1.2] eq [onehot [expr {min($code, 6)}]]}
    }
} -result {1 1 1 1 1 1 1 1}

test decoder_spice-1.3 {the selects follow the last vdd parameter, not the deck's own} -body {
    dict get [figures decoder_gates_code.sp vdd 1.32 code 6] sel6
} -result 1.320000e+00

test decoder_spice-2.1 {the gates keep their selects in the operating point that AC uses} -body {
    lmap code {0 1 2 3 4 5 6 7} {
        expr {[selects [figures decoder_gates_ac.sp vdd 1.2 code $code] 1.2 ac_sel] eq [onehot [expr {min($code, 6)}]]}
    }
} -result {1 1 1 1 1 1 1 1}

# A 1 kOhm resistor at 27 C gives sqrt(4 k T R) = 4.0714 nV/rtHz, which the weight (k + 1) vdd scales.
test decoder_spice-2.2 {the gates keep their selects in a noise analysis} -body {
    set unit [expr {sqrt(4 * 1.380649e-23 * 300.15 * 1000)}]
    lmap code {0 3 6 7} {
        set noise [dict get [figures decoder_gates_ac.sp vdd 1.2 code $code] onoise_spectrum]
        format %.3f [expr {$noise / ($unit * 1.2)}]
    }
} -result {1.000 4.000 7.000 7.000}

test decoder_spice-3.1 {code 1 lights sel1 alone through d_cosim} -body {
    model
    selects [figures decoder_cosim_code.sp vdd 1.8 code 1] 1.8
} -result [onehot 1]

test decoder_spice-3.2 {code 4 lights sel4 alone through d_cosim} -body {
    model
    selects [figures decoder_cosim_code.sp vdd 1.8 code 4] 1.8
} -result [onehot 4]

test decoder_spice-3.3 {every code lights its select alone through d_cosim, at 1.2 V} -body {
    model
    lmap code {0 1 2 3 4 5 6 7} {
        expr {[selects [figures decoder_cosim_code.sp vdd 1.2 code $code] 1.2] eq [onehot [expr {min($code, 6)}]]}
    }
} -result {1 1 1 1 1 1 1 1}

test decoder_spice-3.4 {bracket lists written LSB first light another select at code 1} -body {
    model
    set levels [selects [figures decoder_cosim_reversed.sp vdd 1.8 code 1] 1.8]
    list [expr {$levels eq [onehot 1]}] [lsearch $levels 1.0000]
} -result {0 2}

test decoder_spice-4.1 {the selects at code 6 at the operating point, through the gates} -body {
    selects [figures selects_code6_op.sp] 1.8
} -result [onehot 6]

test decoder_spice-4.2 {the selects at code 6 in a transient, through d_cosim} -body {
    model
    selects [figures selects_code6_tran.sp] 1.8
} -result [onehot 6]

test decoder_spice-4.3 {the selects at code 6 at 1.2 V, in both forms} -body {
    model
    list [selects [figures selects_code6_op.sp vdd 1.2] 1.2] [selects [figures selects_code6_tran.sp vdd 1.2] 1.2]
} -result [list [onehot 6] [onehot 6]]

test decoder_spice-5.1 {a deck naming a missing model file fails, though ngspice exits 0} -body {
    set result [spice decoder_cosim_missing.sp]
    list [dict get $result status] [expr {[llength [faults $result]] > 0}] \
        [catch {figures decoder_cosim_missing.sp} message] [string match "*no_such_decoder.so*" $message]
} -result {0 1 1 1}

test decoder_spice-5.2 {a deck including a missing subcircuit file fails} -body {
    catch {figures decoder_include_missing.sp} message
    list [string match "*no_such_decoder.sp*" $message] [string match "*exit status*" $message]
} -result {1 1}

test decoder_spice-5.3 {a deck without an .end line refuses parameters} -body {
    spice decoder_no_end.sp code 1
} -returnCodes error -result {deck decoder_no_end.sp has no .end line for its parameters}

test decoder_spice-5.4 {a missing simulator fails, naming it} -body {
    set saved $simulator
    set simulator no_such_ngspice
    try {
        figures decoder_gates_code.sp
    } finally {
        set simulator $saved
    }
} -returnCodes error -result {missing tool: no_such_ngspice}

test decoder_spice-5.5 {a run that prints no selects fails their reading} -body {
    selects [figures decoder_gates_ac.sp vdd 1.8 code 6] 1.8
} -returnCodes error -result {no figure sel0}

test decoder_spice-5.6 {a garbled select figure fails its reading} -body {
    selects [dict create sel0 0 sel1 0 sel2 0 sel3 0 sel4 0 sel5 0 sel6 1.8x] 1.8
} -returnCodes error -result {figure sel6 is not a number: 1.8x}

# give the exit status, whether the check printed its error, and how many other faults the run had
proc checked {deck args} {
    set result [spice $deck {*}$args]
    set message "Error: the decoder does not select sel6 alone"
    set others [lsearch -all -inline -not -regexp [faults $result] "^($message|exit status 1)\$"]
    list [dict get $result status] [expr {[lsearch -exact [faults $result] $message] >= 0}] [llength $others]
}

test decoder_spice-6.1 {the check passes at codes 6 and 7, at the operating point and in a transient} -body {
    model
    list [checked selects_code6_op.sp code 7] [checked selects_code6_tran.sp code 7]
} -result {{0 0 0} {0 0 0}}

test decoder_spice-6.2 {the check stops ngspice with an error at codes 5 and 2, at the operating point} -body {
    list [checked selects_code6_op.sp code 5] [checked selects_code6_op.sp code 2]
} -result {{1 1 0} {1 1 0}}

test decoder_spice-6.3 {the check stops ngspice with an error at codes 4 and 3, in a transient} -body {
    model
    list [checked selects_code6_tran.sp code 4] [checked selects_code6_tran.sp code 3]
} -result {{1 1 0} {1 1 0}}

test decoder_spice-6.4 {the check stops a d_cosim decoder at the operating point, where it holds every select at 0} -body {
    model
    checked selects_code6_cosim_op.sp
} -result {1 1 0}

test decoder_spice-6.5 {the check takes sel6 at 0.91 vdd and refuses it at 0.89 vdd} -body {
    list [checked decoder_check_levels.sp high 0.91] [checked decoder_check_levels.sp high 0.89]
} -result {{0 0 0} {1 1 0}}

test decoder_spice-6.6 {the check takes a stray select at 0.09 vdd and refuses it at 0.11 vdd, on sel0 and on sel5} -body {
    list [checked decoder_check_levels.sp stray0 0.09] [checked decoder_check_levels.sp stray0 0.11] \
        [checked decoder_check_levels.sp stray5 0.09] [checked decoder_check_levels.sp stray5 0.11]
} -result {{0 0 0} {1 1 0} {0 0 0} {1 1 0}}

test decoder_spice-6.7 {the check adds the stray selects, so 0.06 vdd on both sel0 and sel5 is refused} -body {
    checked decoder_check_levels.sp stray0 0.06 stray5 0.06
} -result {1 1 0}

cleanupTests
