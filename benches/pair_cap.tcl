# Pair capacitance bench

# name each matched pair and its nets on device A and device B
set pairs {drain {da db} gate {ga gb}}

# SPICE scale suffixes, meg ahead of m so that it wins
set scales {meg 1e6 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}

proc report {message} {
    puts stderr "pair_cap: $message"
}

proc fail {message} {
    report "error: $message"
    exit 1
}

# read a SPICE number such as 2.3e-15, 1.5f or 0.4fF into farads
proc parse_value {text} {
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$}
    if {![regexp $pattern $text -> mantissa suffix]} {
        return -code error "value \"$text\" is no number"
    }
    # scan reads 08 as decimal where expr would take it for octal
    scan $mantissa %g number
    set suffix [string tolower $suffix]
    foreach {prefix factor} $::scales {
        if {[string first $prefix $suffix] == 0} {
            return [expr {$number * $factor}]
        }
    }
    # letters that are no scale are a unit, which SPICE ignores
    return $number
}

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

# name the measured net a node belongs to, counting NET__anything as NET
proc owner {node measured} {
    foreach net $measured {
        if {$node eq $net || [string first ${net}__ $node] == 0} {
            return $net
        }
    }
    return ""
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
if {[catch {
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
} message]} {
    fail "cannot read netlist $path: $message"
}

# join continuation lines, keeping the first line number of each statement
set statements {}
set number 0
foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {[string index $line 0] eq "*"} {
        continue
    }
    # strip trailing comments
    regsub {;.*$} $line {} line
    regsub {(^|\s)\$.*$} $line {} line
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {[regexp -nocase {^\.end$} $line]} {
        break
    }
    if {[string index $line 0] eq "+"} {
        if {![llength $statements]} {
            fail "line $number continues nothing: $line"
        }
        set previous [lindex $statements end 1]
        lset statements end 1 "$previous [string range $line 1 end]"
        continue
    }
    lappend statements [list $number $line]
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
