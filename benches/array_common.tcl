# Array bench helpers

# The resistor and capacitor array benches and their hand cross-checks source
# this file. Each caller sets ::tool to the name it reports under.

# SPICE scale suffixes, meg ahead of m so that it wins
set scales {meg 1e6 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}

# kits whose ngspice set-up the benches know
set known_kits {sky130 sg13g2}

# report progress on stderr, where signoff reads no figure
proc report {message} {
    puts stderr "$::tool: $message"
}

# report an error and exit with its status, 1 unless given
proc fail {message {status 1}} {
    report "error: $message"
    exit $status
}

# read a SPICE number such as 2.3e-15, 1.5f or 0.4fF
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

# read a whole file
proc read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# write a whole file
proc write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# read a call record into a list of {line words}, skipping comments
proc read_record {path} {
    if {[catch {read_text $path} text]} {
        return -code error "cannot read record $path: $text"
    }
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            return -code error "record $path line $number is no word list: $line"
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# pick the record lines that start with one key
proc record_lines {lines key} {
    set found {}
    foreach entry $lines {
        lassign $entry number words
        if {[lindex $words 0] eq $key} {
            lappend found $entry
        }
    }
    return $found
}

# take the kit of a record, which must be one line naming a known kit
proc record_kit {lines} {
    set entries [record_lines $lines kit]
    if {[llength $entries] != 1} {
        return -code error "the record must hold one kit line, it holds [llength $entries]"
    }
    lassign [lindex $entries 0] number words
    set kit [lindex $words 1]
    if {[llength $words] != 2 || $kit ni $::known_kits} {
        return -code error "line $number names no known kit ([join $::known_kits {, }]): $words"
    }
    return $kit
}

# tell whether a word can name a net of the cell
proc net_name {word} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]
}

# take the body nets of an array, from its ring and dummy lines or vss by default
proc record_body {lines} {
    set nets {}
    foreach key {ring shield dummy} {
        foreach entry [record_lines $lines $key] {
            lassign $entry number words
            set net [lindex $words end]
            if {[llength $words] < 2 || ![net_name $net]} {
                return -code error "line $number holds no net: $words"
            }
            lappend nets $net
        }
    }
    if {![llength $nets]} {
        set nets vss
    }
    return $nets
}

# join continuation lines into statements, each kept with its first line number
proc statements {text} {
    set result {}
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
            if {![llength $result]} {
                return -code error "line $number continues nothing: $line"
            }
            set previous [lindex $result end 1]
            lset result end 1 "$previous [string range $line 1 end]"
            continue
        }
        # glue spaced parameters such as w = 1 into one field
        regsub -all {\s*=\s*} $line = line
        lappend result [list $number $line]
    }
    return $result
}

# find the ports and body statements of one subcircuit
proc subcircuit {statements cell} {
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach statement $statements {
        lassign $statement number line
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            if {$found} {
                return -code error "subcircuit $cell is defined twice, again on line $number"
            }
            set found 1
            set inside 1
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] < 0} {
                    lappend ports [string tolower $field]
                }
            }
            continue
        }
        if {$inside && $keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $statement
        }
    }
    if {!$found} {
        return -code error "the netlist holds no subcircuit $cell"
    }
    if {$inside} {
        return -code error "subcircuit $cell has no .ends"
    }
    return [list $ports $body]
}

# read the netlist and return the ports and body of the record's cell
proc read_cell {path cell} {
    if {[catch {read_text $path} text]} {
        return -code error "cannot read netlist $path: $text"
    }
    if {[catch {statements $text} result]} {
        return -code error "netlist $path: $result"
    }
    if {[catch {subcircuit $result $cell} found]} {
        return -code error "netlist $path: $found"
    }
    return $found
}

# take a variable that the bench cannot run without
proc environment {name {status 1}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set" $status
    }
    return $::env($name)
}

# write the ngspice start-up file of a kit into the run folder
proc write_spiceinit {folder kit} {
    set root [environment PDK_ROOT]
    # the SG13G2 models need the kit's OSDI devices, loaded before the deck
    set source [dict get {
        sky130 sky130A/libs.tech/ngspice/spinit
        sg13g2 ihp-sg13g2/libs.tech/ngspice/.spiceinit
    } $kit]
    if {[catch {read_text [file join $root $source]} text]} {
        fail "cannot read the kit's ngspice start-up file: $text"
    }
    write_text [file join $folder .spiceinit] "$text\nset num_threads=1\n"
}

# run one deck in its folder and return the log, failing on any ngspice error
proc run_ngspice {folder deck kit} {
    write_spiceinit $folder $kit
    set log [file join $folder [file rootname $deck].log]

    # the SG13G2 start-up file finds its OSDI files through PDK
    if {$kit eq "sg13g2"} {
        set ::env(PDK) ihp-sg13g2
    }
    report "running ngspice on [file join $folder $deck]"
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck >$log 2>@1
    } message]
    if {[catch {read_text $log} text]} {
        fail "ngspice left no log $log: $text"
    }
    if {$status} {
        fail "ngspice failed ($message), see $log"
    }
    # ngspice exits 0 after some errors, so its log is searched as well
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation interrupted|aborted} $line]} {
            fail "ngspice reported \"[string trim $line]\", see $log"
        }
    }
    return $text
}

# read the value of each name = number line that ngspice printed
proc printed {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# split the fields after an element's name into positional fields and parameters
proc split_fields {fields} {
    set positional {}
    set parameters [dict create]
    foreach field [lrange $fields 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $field -> name text]} {
            dict set parameters [string tolower $name] $text
        } else {
            lappend positional [string tolower $field]
        }
    }
    return [list $positional $parameters]
}

# split a subcircuit instance into its nodes, its model and its parameters
proc instance {fields} {
    lassign [split_fields $fields] positional parameters
    if {[llength $positional] < 3} {
        return -code error "an instance needs two nodes and a model"
    }
    return [list [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

# read the nodes and value of a plain R or C element, refusing other parameters
proc element_value {fields keys} {
    lassign [split_fields $fields] positional parameters
    set value [lindex $positional 2]
    foreach name [dict keys $parameters] {
        if {$name in $keys && [llength $positional] == 2 && [dict size $parameters] == 1} {
            set value [dict get $parameters $name]
        } else {
            # such as m=, which would change the value unseen
            return -code error "parameter $name is not read"
        }
    }
    if {[llength $positional] ni {2 3} || $value eq ""} {
        return -code error "an element needs two nodes and one value"
    }
    return [list [lrange $positional 0 1] [parse_value $value]]
}

# name the net a node belongs to, counting NET__anything as NET
proc owner {node nets} {
    foreach net $nets {
        if {$node eq $net || [string first ${net}__ $node] == 0} {
            return $net
        }
    }
    return ""
}

# read the string length, the taps and the ends from a call record
proc read_string {path} {
    set lines [read_record $path]
    set kit [record_kit $lines]

    # take the one string line
    set entries [record_lines $lines string]
    if {[llength $entries] != 1} {
        return -code error "the record must hold one string line, it holds [llength $entries]"
    }
    lassign [lindex $entries 0] number words
    set units [lindex $words 1]
    if {[llength $words] != 2 || ![string is digit -strict $units] || $units < 2} {
        return -code error "line $number gives no string of two units or more: $words"
    }
    scan $units %d units

    # take the ends, driven and grounded
    set entries [record_lines $lines ends]
    if {[llength $entries] != 1} {
        return -code error "the record must hold one ends line, it holds [llength $entries]"
    }
    lassign [lindex $entries 0] number words
    lassign $words -> top bottom
    if {[llength $words] != 3 || ![net_name $top] || ![net_name $bottom] || $top eq $bottom} {
        return -code error "line $number names no two distinct ends: $words"
    }

    # take each tap and its units from the top end
    set taps {}
    foreach entry [record_lines $lines tap] {
        lassign $entry number words
        lassign $words -> net count
        if {[llength $words] != 3 || ![net_name $net] || ![string is digit -strict $count]} {
            return -code error "line $number is no tap NET UNITS: $words"
        }
        scan $count %d count
        if {$count < 1 || $count >= $units} {
            return -code error "line $number puts tap $net outside the string of $units units"
        }
        if {[dict exists $taps $net] || $net in [list $top $bottom]} {
            return -code error "line $number names net $net twice"
        }
        dict set taps $net $count
    }
    if {![dict size $taps]} {
        return -code error "the record holds no tap line"
    }
    return [dict create kit $kit units $units top $top bottom $bottom taps $taps \
        body [record_body $lines]]
}

# read the top net and each bit with its units from a call record
proc read_array {path} {
    set lines [read_record $path]
    set kit [record_kit $lines]

    # take the one top line
    set entries [record_lines $lines top]
    if {[llength $entries] != 1} {
        return -code error "the record must hold one top line, it holds [llength $entries]"
    }
    lassign [lindex $entries 0] number words
    set top [lindex $words 1]
    if {[llength $words] != 2 || ![net_name $top]} {
        return -code error "line $number names no top net: $words"
    }

    # take each bit and its units, the terminating unit included
    set bits {}
    foreach entry [record_lines $lines bit] {
        lassign $entry number words
        lassign $words -> net count
        if {[llength $words] != 3 || ![net_name $net] || ![string is digit -strict $count]} {
            return -code error "line $number is no bit NET UNITS: $words"
        }
        scan $count %d count
        if {$count < 1} {
            return -code error "line $number gives bit $net no unit"
        }
        if {[dict exists $bits $net] || $net eq $top} {
            return -code error "line $number names net $net twice"
        }
        dict set bits $net $count
    }
    if {[dict size $bits] < 2} {
        return -code error "the record holds [dict size $bits] bit lines, fewer than two"
    }
    return [dict create kit $kit top $top bits $bits body [record_body $lines]]
}

# find an instance of the cell with a multiplier
# ngspice drops m= on sky130_fd_pr__res_xhigh_po_1p41 and keeps it on rppd, so
# the benches and cross-checks take no multiplier on trust.
proc multiplied {body} {
    foreach statement $body {
        lassign $statement number line
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [string index $line 0]] ne "x" || [catch {instance $fields} parts]} {
            continue
        }
        set parameters [lindex $parts 2]
        if {[dict exists $parameters m] && ([catch {parse_value [dict get $parameters m]} count] || $count != 1)} {
            return "line $number: $line"
        }
    }
    return ""
}
