# Capacitor array weight bench

set tool cdac_weights
source [file join [file dirname [file normalize [info script]]] array_common.tcl]

# 1 MHz keeps the plates' series resistance out of the reading
set frequency 1e6

# check the arguments and the environment
lassign [bench_arguments cdac_weights.tcl] record cell netlist header folder

# read the record and the cell's ports
if {[catch {read_array $record} array]} {
    fail "record $record: $array"
}
dict with array {}
report "top plate $top, bits [join [lmap {net count} $bits {string cat $net:$count}]]"
lassign [checked_cell $netlist $cell] ports contents

# connect every port by name, refusing one that the record does not explain
set connections {}
foreach port $ports {
    if {$port eq [string tolower $top]} {
        lappend connections top
    } elseif {$port in [string tolower [dict keys $bits]]} {
        lappend connections bit_$port
    } elseif {$port in [string tolower $body]} {
        lappend connections 0
    } else {
        fail "port $port of $cell is neither the top, a bit nor a body net of the record"
    }
}
require_ports $netlist $cell $ports [concat $top [dict keys $bits]]

# write one AC deck that drives each bit in turn, with the top plate held at 0 V
# One circuit for all the bits keeps a mismatch sample the same across them.
set lines [list "* bit capacitances of $cell" \
    ".include \"$header\"" \
    ".include \"$netlist\"" \
    "xdut $connections $cell" \
    "vtop top 0 dc 0"]
foreach net [dict keys $bits] {
    lappend lines "vbit_[string tolower $net] bit_[string tolower $net] 0 dc 0 ac 0"
}
lappend lines ".control" "set numdgt=12"
set previous ""
foreach net [dict keys $bits] {
    set source vbit_[string tolower $net]

    # switch the previous bit off and this one on
    if {$previous ne ""} {
        lappend lines "alter @$previous\[acmag\] = 0"
    }
    lappend lines "alter @$source\[acmag\] = 1" \
        "ac lin 1 $frequency $frequency" \
        "let cap_[string tolower $net] = imag(vtop#branch) / (2 * pi * $frequency)" \
        "print cap_[string tolower $net]"
    set previous $source
}
lappend lines ".endc" ".end"
write_text [file join $folder cdac_weights.sp] "[join $lines \n]\n"

# run it and read every bit's capacitance
set values [printed [run_ngspice $folder cdac_weights.sp $kit]]
set total 0.0
set units 0
dict for {net count} $bits {
    set name cap_[string tolower $net]
    if {![dict exists $values $name]} {
        fail "ngspice printed no capacitance of bit $net"
    }
    set farads [dict get $values $name]
    if {$farads <= 0} {
        fail [format "bit %s reads %g fF to the top plate, not positive" $net [expr {$farads * 1e15}]]
    }
    dict set capacitance $net $farads
    set total [expr {$total + $farads}]
    incr units $count
}

# hold each bit's share of the total to its share of the units
set worst 0.0
dict for {net count} $bits {
    set farads [dict get $capacitance $net]
    set error [expr {($farads / $total - double($count) / $units) * 100.0}]
    puts [format "C_%s_ff = %.6f" $net [expr {$farads * 1e15}]]
    puts [format "%s_err_pct_fs = %.6f" $net $error]
    set worst [expr {max($worst, abs($error))}]
}
puts [format "weight_err_pct_fs = %.6f" $worst]
