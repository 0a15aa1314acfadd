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
    file mkdir [file dirname $path]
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

# take the one record line that starts with a key, as its line number and words
proc record_line {lines key} {
    set entries [record_lines $lines $key]
    if {[llength $entries] != 1} {
        return -code error "the record must hold one $key line, it holds [llength $entries]"
    }
    return [lindex $entries 0]
}

# take the kit of a record, which must be one line naming a known kit
proc record_kit {lines} {
    lassign [record_line $lines kit] number words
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
# Unless told not to, it glues spaced parameters of each first line, so that w = 1 reads as w=1.
proc statements {text {glue 1}} {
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
        if {$glue} {
            regsub -all {\s*=\s*} $line = line
        }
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

# take each KEY NET UNITS line of a record as a dictionary of nets and units
# A count under 1 or over the most, where one is given, is refused with the
# refusal, whose %s stands for the net. A net may stand once, and none of the taken ones.
proc record_units {lines key most taken refusal} {
    set result {}
    foreach entry [record_lines $lines $key] {
        lassign $entry number words
        lassign $words -> net count
        if {[llength $words] != 3 || ![net_name $net] || ![string is digit -strict $count]} {
            return -code error "line $number is no $key NET UNITS: $words"
        }
        scan $count %d count
        if {$count < 1 || ($most ne "" && $count > $most)} {
            return -code error "line $number [format $refusal $net]"
        }
        if {[dict exists $result $net] || $net in $taken} {
            return -code error "line $number names net $net twice"
        }
        dict set result $net $count
    }
    return $result
}

# read the string length, the taps and the ends from a call record
proc read_string {path} {
    set lines [read_record $path]
    set kit [record_kit $lines]

    # take the one string line
    lassign [record_line $lines string] number words
    set units [lindex $words 1]
    if {[llength $words] != 2 || ![string is digit -strict $units] || $units < 2} {
        return -code error "line $number gives no string of two units or more: $words"
    }
    scan $units %d units

    # take the ends, driven and grounded
    lassign [record_line $lines ends] number words
    lassign $words -> top bottom
    if {[llength $words] != 3 || ![net_name $top] || ![net_name $bottom] || $top eq $bottom} {
        return -code error "line $number names no two distinct ends: $words"
    }

    # take each tap and its units from the top end
    set taps [record_units $lines tap [expr {$units - 1}] [list $top $bottom] \
        "puts tap %s outside the string of $units units"]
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
    lassign [record_line $lines top] number words
    set top [lindex $words 1]
    if {[llength $words] != 2 || ![net_name $top]} {
        return -code error "line $number names no top net: $words"
    }

    # take each bit and its units, the terminating unit included
    set bits [record_units $lines bit "" [list $top] "gives bit %s no unit"]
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

# read the record's cell from the netlist, refusing an instance with a multiplier
proc checked_cell {netlist cell {status 1}} {
    if {[catch {read_cell $netlist $cell} found]} {
        fail $found $status
    }
    set line [multiplied [lindex $found 1]]
    if {$line ne ""} {
        fail "an instance of $cell has a multiplier, which ngspice can drop: $line" $status
    }
    return $found
}

# refuse a cell that lacks a port for one of the record's nets
proc require_ports {netlist cell ports nets {status 1}} {
    foreach net $nets {
        if {[string tolower $net] ni $ports} {
            fail "subcircuit $cell in $netlist has no port $net" $status
        }
    }
}

# read a bench's one argument and its environment as record, cell, netlist, header and folder
proc bench_arguments {script} {
    global argv env
    if {[llength $argv] != 1} {
        fail "usage: tclsh $script RECORD"
    }
    set record [lindex $argv 0]
    set cell [file rootname [file tail $record]]
    set netlist [environment SIGNOFF_NETLIST]
    set header [environment SIGNOFF_HEADER]
    set folder [environment SIGNOFF_DIR]
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "none"}]
    report "measuring $cell from record $record (corner $corner)"
    return [list $record $cell $netlist $header $folder]
}

# read a cross-check's netlist, record and figures, the worst one first
# Each further figure is NAME=VALUE, with a name that ends in the suffix. The
# usage line calls such a name by the item's word, such as BIT, and the suffix.
proc crosscheck_arguments {script worst item suffix} {
    global argv
    if {[llength $argv] < 3} {
        fail "usage: tclsh $script NETLIST RECORD FIGURE ?$item$suffix=VALUE ...?" 2
    }
    lassign $argv netlist record figure
    if {![string is double -strict $figure]} {
        fail "figure \"$figure\" is no number" 2
    }
    set given [dict create $worst $figure]
    foreach argument [lrange $argv 3 end] {
        if {![regexp "^(\\w+$suffix)=(\\S+)\$" $argument -> name value] || ![string is double -strict $value]} {
            fail "argument \"$argument\" is no $item$suffix=VALUE" 2
        }
        dict set given $name $value
    }
    return [list $netlist $record $given]
}

# refuse a given figure whose name, less the suffix, is no item of the record
proc require_items {given worst suffix items what} {
    foreach name [dict keys $given] {
        set item [string range $name 0 end-[string length $suffix]]
        if {$name ne $worst && ![dict exists $items $item]} {
            fail "the record has no $what for $name" 2
        }
    }
}

# compare every given figure with the computed one, and return 1 if any disagrees
# The tolerance is the relative part of the larger figure plus the absolute part.
proc compare_figures {given computed relative absolute} {
    set status 0
    dict for {name value} $given {
        set mine [dict get $computed $name]
        set allowed [expr {$relative * max(abs($mine), abs($value)) + $absolute}]
        set verdict [expr {abs($mine - $value) <= $allowed ? "agrees" : "DISAGREES"}]
        puts [format "%s: bench %.6f, computed %.6f, allowed difference %.6f: %s" \
            $name $value $mine $allowed $verdict]
        if {$verdict ne "agrees"} {
            set status 1
        }
    }
    return $status
}
