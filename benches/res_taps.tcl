# Resistor string tap bench

set tool res_taps
source [file join [file dirname [file normalize [info script]]] array_common.tcl]

# 10 mV keeps the poly resistors' voltage and body coefficients out of the ratios
set drive_volts 0.01

# check the arguments and the environment
lassign [bench_arguments res_taps.tcl] record cell netlist header folder

# read the record and the cell's ports
if {[catch {read_string $record} string]} {
    fail "record $record: $string"
}
dict with string {}
report "string of $units units from $top to $bottom, taps [dict keys $taps]"
lassign [checked_cell $netlist $cell] ports contents

# connect every port by name, refusing one that the record does not explain
set connections {}
foreach port $ports {
    if {$port eq [string tolower $top]} {
        lappend connections drive
    } elseif {$port eq [string tolower $bottom] || $port in [string tolower $body]} {
        lappend connections 0
    } elseif {$port in [string tolower [dict keys $taps]]} {
        lappend connections tap_$port
    } else {
        fail "port $port of $cell is neither an end, a tap nor a body net of the record"
    }
}
require_ports $netlist $cell $ports [concat $top $bottom [dict keys $taps]]

# write the operating point deck
set lines [list "* tap voltages of $cell" \
    ".include \"$header\"" \
    ".include \"$netlist\"" \
    "xdut $connections $cell" \
    "vdrive drive 0 dc $drive_volts" \
    "* tighten the solution, since the ratios are read to 0.001 %" \
    ".option reltol=1e-7 vntol=1e-12" \
    ".control" \
    "set numdgt=12" \
    "op"]
foreach net [dict keys $taps] {
    # print each tap alone, because a missing vector silences the whole line
    lappend lines "print v(tap_[string tolower $net])"
}
lappend lines ".endc" ".end"
write_text [file join $folder res_taps.sp] "[join $lines \n]\n"

# run it and read every tap voltage
set values [printed [run_ngspice $folder res_taps.sp $kit]]

# take every tap voltage before printing any figure
dict for {net count} $taps {
    set name v(tap_[string tolower $net])
    if {![dict exists $values $name]} {
        fail "ngspice printed no voltage of tap $net"
    }
    set volts [dict get $values $name]
    if {$volts <= 0 || $volts >= $drive_volts} {
        fail [format "tap %s sits at %g V, outside the string's 0 to %g V" $net $volts $drive_volts]
    }
    dict set voltage $net $volts
}

# hold each tap's ratio to its unit count and print the errors
set worst 0.0
dict for {net count} $taps {
    # R(tap..bottom) / R(top..tap) is the voltage ratio, with no current out of a tap
    set volts [dict get $voltage $net]
    set realised [expr {$volts / ($drive_volts - $volts)}]
    set expected [expr {double($units - $count) / $count}]
    set error [expr {($realised / $expected - 1.0) * 100.0}]
    puts [format "%s_err_pct = %.6f" $net $error]
    set worst [expr {max($worst, abs($error))}]
}
puts [format "tap_err_pct = %.6f" $worst]
