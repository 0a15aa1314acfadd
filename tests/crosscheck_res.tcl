# Resistor string hand cross-check

# Solves the extracted string by nodal analysis in Tcl, with every resistor
# device of the record's model at the record's unit value, and compares the
# worst tap error with the figure that the res_taps bench gave. It exits 0 on
# agreement, 1 on disagreement and 2 on an input it cannot read.

set tool crosscheck_res
source [file join [file dirname [file normalize [info script]]] .. benches array_common.tcl]

# The record's unit value comes from the kit's resistor table and matches the
# model at tt, but the model's voltage and body coefficients shift every tap
# by about 0.00025 percentage points at the bench's 10 mV. So 10 % of the larger figure
# plus 0.0005 points is allowed. That catches a factor of 2 from 0.0012 % up,
# and a swapped sign of a tap's figure from 0.0003 % up.
set relative 0.1
set absolute 0.0005

# take the record's device model and unit value
proc read_unit {path} {
    set lines [read_record $path]
    lassign [record_line $lines device] number words
    set model [string tolower [lindex $words 1]]
    if {[llength $words] < 2 || ![net_name $model]} {
        return -code error "line $number names no device model: $words"
    }
    lassign [record_line $lines unit] number words
    set ohms [lindex $words 3]
    if {[llength $words] != 4 || ![string is double -strict $ohms] || $ohms <= 0} {
        return -code error "line $number is no unit W L OHMS: $words"
    }
    return [list $model $ohms]
}

# tell whether an instance model is the record's, or one of its fixed-width forms
proc record_model {name model} {
    return [regexp "^[string map {. \\.} $model](_\[0-9\]+p\[0-9\]+)?\$" $name]
}

# add a conductance between two nodes, dropping one that shorts a node to itself
proc connect {first second siemens} {
    global graph
    if {$first eq $second} {
        return
    }
    foreach {one other} [list $first $second $second $first] {
        if {[dict exists $graph $one $other]} {
            dict set graph $one $other [expr {[dict get $graph $one $other] + $siemens}]
        } else {
            dict set graph $one $other $siemens
        }
    }
}

# eliminate one free node by the star-mesh transform, keeping the others exact
proc eliminate {node} {
    global graph
    set neighbours [dict get $graph $node]
    dict unset graph $node
    set total 0.0
    dict for {other siemens} $neighbours {
        set total [expr {$total + $siemens}]
        dict unset graph $other $node
    }
    set others [dict keys $neighbours]
    set count [llength $others]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $others $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $others $j]
            connect $first $second [expr {[dict get $neighbours $first] * [dict get $neighbours $second] / $total}]
        }
    }
}

# solve a small dense system by Gaussian elimination with partial pivoting
proc solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            return -code error "singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set swap [lindex $vector $pivot]
        lset vector $pivot [lindex $vector $column]
        lset vector $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# check the arguments
lassign [crosscheck_arguments crosscheck_res.tcl tap_err_pct TAP _err_pct] netlist record given
set cell [file rootname [file tail $record]]
report "solving $cell of $netlist against record $record"

# read the record and the cell
if {[catch {read_string $record} string]} {
    fail "record $record: $string" 2
}
if {[catch {read_unit $record} unit]} {
    fail "record $record: $unit" 2
}
dict with string {}
lassign $unit model ohms
require_items $given tap_err_pct _err_pct $taps tap
lassign [checked_cell $netlist $cell 2] ports contents
require_ports $netlist $cell $ports [concat $top $bottom [dict keys $taps]] 2

# build the conductance graph from every resistor, skipping capacitors
set graph [dict create]
set devices 0
set wires 0
foreach statement $contents {
    lassign $statement number line
    set fields [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index $line 0]]
    if {$kind eq "c"} {
        continue
    }
    if {$kind eq "x"} {
        if {[catch {instance $fields} parts]} {
            fail "netlist line $number: $parts: $line" 2
        }
        lassign $parts nodes name parameters
        if {![record_model $name $model]} {
            fail "netlist line $number: device $name is not the record's $model: $line" 2
        }
        # the third node is the resistor's body, which carries no current here
        connect [lindex $nodes 0] [lindex $nodes 1] [expr {1.0 / $ohms}]
        incr devices
        continue
    }
    if {$kind ne "r"} {
        fail "netlist line $number: only resistors, resistor devices and capacitors are read: $line" 2
    }
    if {[catch {element_value $fields {r value resistance}} parts]} {
        fail "netlist line $number: $parts: $line" 2
    }
    lassign $parts nodes value
    if {$value <= 0} {
        fail "netlist line $number: resistance $value is not positive: $line" 2
    }
    connect {*}$nodes [expr {1.0 / $value}]
    incr wires
}
report "$devices devices of $model at $ohms Ohm and $wires wiring resistors"
if {!$devices} {
    fail "subcircuit $cell holds no device of $model" 2
}

# fix the top end at 1 V and the bottom end and body at 0 V
set fixed [dict create [string tolower $top] 1.0 [string tolower $bottom] 0.0]
foreach net $body {
    dict set fixed [string tolower $net] 0.0
}
set kept [string tolower [dict keys $taps]]

# file every other node under its count of neighbours
set buckets [dict create]
set degrees [dict create]
dict for {node neighbours} $graph {
    if {![dict exists $fixed $node] && $node ni $kept} {
        set degree [dict size $neighbours]
        dict set degrees $node $degree
        dict set buckets $degree $node 1
    }
}

# eliminate them, the one of fewest neighbours first, which keeps the fill small
while {[dict size $degrees]} {
    set degree [tcl::mathfunc::min {*}[dict keys $buckets]]
    set node [lindex [dict keys [dict get $buckets $degree]] 0]
    set neighbours [dict keys [dict get $graph $node]]
    eliminate $node
    dict unset degrees $node
    dict unset buckets $degree $node
    if {![dict size [dict get $buckets $degree]]} {
        dict unset buckets $degree
    }

    # refile the neighbours, whose counts the fill has changed
    foreach other $neighbours {
        if {![dict exists $degrees $other]} {
            continue
        }
        set old [dict get $degrees $other]
        set new [dict size [dict get $graph $other]]
        if {$new == $old} {
            continue
        }
        dict unset buckets $old $other
        if {![dict size [dict get $buckets $old]]} {
            dict unset buckets $old
        }
        dict set buckets $new $other 1
        dict set degrees $other $new
    }
}

# solve the taps from what is left between them and the fixed nodes
set matrix {}
set vector {}
foreach tap $kept {
    if {![dict exists $graph $tap]} {
        fail "tap $tap has no resistor path to the string" 2
    }
    set row [lrepeat [llength $kept] 0.0]
    set current 0.0
    set total 0.0
    dict for {other siemens} [dict get $graph $tap] {
        set total [expr {$total + $siemens}]
        if {[dict exists $fixed $other]} {
            set current [expr {$current + $siemens * [dict get $fixed $other]}]
        } else {
            set index [lsearch -exact $kept $other]
            lset row $index [expr {[lindex $row $index] - $siemens}]
        }
    }
    lset row [lsearch -exact $kept $tap] $total
    lappend matrix $row
    lappend vector $current
}
if {[catch {solve $matrix $vector} voltages]} {
    fail "the taps have no resistor path to the string's ends" 2
}

# work out each tap's error as the bench does
set worst 0.0
set computed [dict create]
foreach net [dict keys $taps] volts $voltages {
    set count [dict get $taps $net]
    set error [expr {($volts / (1.0 - $volts) / (double($units - $count) / $count) - 1.0) * 100.0}]
    puts [format "%s: %d units from %s, %.9f of the drive, error %+.6f %%" $net $count $top $volts $error]
    dict set computed ${net}_err_pct $error
    set worst [expr {max($worst, abs($error))}]
}
dict set computed tap_err_pct $worst
puts [format "tap_err_pct: computed %.6f %%" $worst]

# compare every given figure within the tolerance
exit [compare_figures $given $computed $relative $absolute]
