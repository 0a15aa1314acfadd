# Pair capacitance bench

set tool pair_cap
source [file join [file dirname [file normalize [info script]]] array_common.tcl]

# name each matched pair and its nets on device A and device B
set pairs {drain {da db} gate {ga gb}}

# find the value field or a c= or value= parameter
proc capacitor_value {fields} {
    if {[llength $fields] < 4} {
        return -code error "too few fields for a capacitor"
    }
    # refuse anything more, such as m=, that would change the value unseen
    set first [lindex $fields 3]
    if {[string first = $first] < 0} {
        if {[llength $fields] > 4} {
            return -code error "fields after the value are not read"
        }
        return [parse_value $first]
    }
    if {[llength $fields] > 4
            || ![regexp {^([^=]+)=(.*)$} $first -> name text]
            || [string tolower $name] ni {c value}} {
        return -code error "no value, or parameters other than one c= or value="
    }
    return [parse_value $text]
}

# choose the netlist, a command-line path before the environment
if {[llength $argv] > 1} {
    fail "usage: tclsh pair_cap.tcl ?netlist?"
}
if {[llength $argv]} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
    set path $env(SIGNOFF_NETLIST)
} else {
    fail "no netlist: give its path or set SIGNOFF_NETLIST"
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "none"}]
report "reading $path (corner $corner)"

# read the whole file
if {[catch {read_text $path} text]} {
    fail "cannot read netlist $path: $text"
}

# join continuation lines, keeping the first line number of each statement
# The lines stay as written, so that an error quotes the capacitor's own line.
if {[catch {statements $text 0} statements]} {
    fail $statements
}

# sum each capacitor into the measured nets it touches
set measured {}
foreach {name pair} $pairs {
    foreach net $pair {
        lappend measured [string tolower $net]
    }
}
set capacitors 0
set touching 0
foreach statement $statements {
    lassign $statement number line
    if {[string tolower [string index $line 0]] ne "c"} {
        continue
    }
    # glue spaced parameters such as c = 1f into one field
    regsub -all {\s*=\s*} $line = joined
    set fields [regexp -all -inline {\S+} $joined]
    if {[catch {capacitor_value $fields} value]} {
        fail "line $number: $value: $line"
    }
    incr capacitors
    set nets {}
    foreach node [lrange $fields 1 2] {
        set net [owner [string tolower $node] $measured]
        if {$net ne "" && $net ni $nets} {
            lappend nets $net
        }
    }
    foreach net $nets {
        if {![info exists total($net)]} {
            set total($net) 0.0
        }
        set total($net) [expr {$total($net) + $value}]
    }
    if {[llength $nets]} {
        incr touching
    }
}
report "$capacitors capacitors, $touching on measured nets"

# check that every measured net holds a positive capacitance
if {$capacitors == 0} {
    fail "netlist $path holds no capacitor"
}
set problems {}
foreach net $measured {
    if {![info exists total($net)]} {
        lappend problems "net $net has no capacitor"
    } elseif {$total($net) <= 0} {
        lappend problems [format "net %s has a total of %g fF, not positive" \
            $net [expr {$total($net) * 1e15}]]
    }
}
if {[llength $problems]} {
    fail [join $problems "; "]
}

# print the totals and the mismatch of each pair, then the worst
set worst 0.0
foreach {name pair} $pairs {
    lassign [string tolower $pair] first second
    set mismatch [expr {abs($total($first) - $total($second))
        / (($total($first) + $total($second)) / 2.0) * 100.0}]
    puts [format "cap_%s_ff = %.4f" $first [expr {$total($first) * 1e15}]]
    puts [format "cap_%s_ff = %.4f" $second [expr {$total($second) * 1e15}]]
    puts [format "%s_mismatch_pct = %.4f" $name $mismatch]
    set worst [expr {max($worst, $mismatch)}]
}
puts [format "cap_mismatch_pct = %.4f" $worst]
