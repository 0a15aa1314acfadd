# gm/Id table lookup

namespace eval gmid {
    variable home [file dirname [file normalize [info script]]]
    variable kits {sky130 sg13g2}
    variable columns {vgs id_w gm_id gds_id cgg_w cdd_w sid_th_w sid_fl_w}
    variable keys {gm_id id_w vgs}

    # kit to corner to device to length to rows, and kit to corner to switch
    variable tables [dict create]
    variable switches [dict create]
    variable records {}
}

# refuse a kit outside the known ones
proc gmid::known_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        error "gmid: unknown kit $kit; known kits: [join $kits {, }]"
    }
}

# read a kit's table file, by default characterisation/KIT/gmid.tcl
proc gmid::load {kit {path {}}} {
    variable home
    variable tables
    variable switches
    variable records
    known_kit $kit
    if {$path eq {}} {
        set path [file join $home $kit gmid.tcl]
    }
    if {![file readable $path]} {
        error "gmid: no table file $path for $kit; run \"make characterise\""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # run the file in an interpreter that knows only the three record commands
    # A garbled file then fails on its first stray command, brace or substitution.
    set child [interp create -safe]
    foreach command [$child eval {info commands}] {
        $child hide $command
    }
    foreach command {kit table switch} {
        $child alias $command gmid::record $command
    }
    set records {}
    set status [catch {$child eval $text} message]
    interp delete $child
    if {$status} {
        error "gmid: $path is garbled: $message"
    }
    if {[catch {parse $kit $records} parsed]} {
        error "gmid: $path is garbled: $parsed"
    }
    lassign $parsed kit_tables kit_switches
    dict set tables $kit $kit_tables
    dict set switches $kit $kit_switches
    return $path
}

# keep one record of the table file
proc gmid::record {command args} {
    variable records
    lappend records [list $command {*}$args]
    return
}

# check a finite number
# Tcl reads NaN and Inf as doubles, and their product with zero is no number.
proc gmid::number {value what} {
    if {![string is double -strict $value] || [catch {expr {$value * 0.0}}]} {
        error "$what is not a number: $value"
    }
    return $value
}

# check the records of a table file and sort them into tables and switches
proc gmid::parse {kit records} {
    variable columns
    if {![llength $records] || [lindex $records 0 0] ne "kit"} {
        error "the first record is not a kit line"
    }
    if {[llength [lindex $records 0]] != 5} {
        error "the kit line needs a kit, a width, a Vds and the columns"
    }
    lassign [lindex $records 0] - name width vds names
    if {$name ne $kit} {
        error "it holds kit $name, not $kit"
    }
    number $width width
    number $vds Vds
    if {$names ne $columns} {
        error "the columns are {$names}, not {$columns}"
    }

    set tables [dict create]
    set switches [dict create]
    foreach record [lrange $records 1 end] {
        set command [lindex $record 0]
        if {$command eq "table"} {
            if {[llength $record] != 5} {
                error "a table line needs a corner, a device, a length and rows: [string range $record 0 80]"
            }
            lassign $record - corner device length rows
            set place "$corner $device $length"
            if {![string is integer -strict $length] || $length <= 0} {
                error "the length of $place is not a whole number of nm"
            }
            if {[dict exists $tables $corner $device $length]} {
                error "$place appears twice"
            }
            dict set tables $corner $device $length [check_rows $place $rows]
        } elseif {$command eq "switch"} {
            if {[llength $record] != 7} {
                error "a switch line needs a corner, a device, a length, a gate voltage, vcm and rows"
            }
            lassign $record - corner device length gate vcm rows
            if {[dict exists $switches $corner]} {
                error "the switch of $corner appears twice"
            }
            number $gate "the switch gate voltage of $corner"
            number $vcm "the switch vcm of $corner"
            set found {}
            foreach row $rows {
                if {[llength $row] != 3} {
                    error "a switch row of $corner holds [llength $row] values, not 3"
                }
                foreach value $row column {channel ron_w cj_w} {
                    number $value "the switch $column of $corner"
                }
                if {[lindex $row 0] == $vcm} {
                    set found $row
                }
            }
            if {![llength $found]} {
                error "the switch of $corner has no row at vcm $vcm"
            }
            dict set switches $corner [dict create device $device ron_w [lindex $found 1] cj_w [lindex $found 2]]
        } else {
            error "unknown record $command"
        }
    }
    if {![dict size $tables]} {
        error "it holds no table"
    }
    foreach corner [dict keys $tables] {
        if {![dict exists $switches $corner]} {
            error "corner $corner has no switch line"
        }
    }
    return [list $tables $switches]
}

# check a table's rows: whole rows of numbers and rising vgs
proc gmid::check_rows {place rows} {
    variable columns
    if {[llength $rows] < 2} {
        error "$place has fewer than two rows"
    }
    set previous {}
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "a row of $place holds [llength $row] values, not [llength $columns]: $row"
        }
        foreach value $row column $columns {
            number $value "$column of $place"
        }
        if {[llength $previous] && [lindex $row 0] <= [lindex $previous 0]} {
            error "vgs of $place does not rise at [lindex $row 0]"
        }
        set previous $row
    }
    return $rows
}

# load a kit on first use and give its tables
proc gmid::tables_of {kit} {
    variable tables
    known_kit $kit
    if {![dict exists $tables $kit]} {
        load $kit
    }
    return [dict get $tables $kit]
}

# give the rows of one device at one corner and length
proc gmid::rows {kit corner device length} {
    set kit_tables [tables_of $kit]
    if {![dict exists $kit_tables $corner]} {
        error "gmid: no corner $corner in $kit; known corners: [join [dict keys $kit_tables] {, }]"
    }
    if {![dict exists $kit_tables $corner $device]} {
        error "gmid: no device $device in $kit; known devices: [join [dict keys [dict get $kit_tables $corner]] {, }]"
    }
    if {![dict exists $kit_tables $corner $device $length]} {
        set lengths [lsort -integer [dict keys [dict get $kit_tables $corner $device]]]
        error "gmid: no length $length nm of $device in $kit; known lengths: [join $lengths {, }]"
    }
    return [dict get $kit_tables $corner $device $length]
}

# interpolate every column of a table linearly in one key
# A gm_id key uses the part of the table from its greatest gm/Id upward in
# vgs, for as long as gm/Id keeps falling, so each gm/Id has one row pair. An
# id_w key uses the rows above the last one where id_w fails to rise, because
# slow PMOS at -40 C sit on ngspice's gmin floor at the lowest vgs.
proc gmid::at {kit corner device length key value} {
    variable columns
    variable keys
    set rows [rows $kit $corner $device $length]
    if {$key ni $keys} {
        error "gmid: unknown key $key; known keys: [join $keys {, }]"
    }
    if {[catch {number $value "gmid: $key value"} message]} {
        error $message
    }
    set column [lsearch -exact $columns $key]
    if {$key eq "gm_id"} {
        set rows [falling_part $rows $column]
    } elseif {$key eq "id_w"} {
        set rows [rising_part $rows $column]
    }
    set values [lmap row $rows {lindex $row $column}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$value < $low || $value > $high} {
        error "gmid: $key $value lies outside $low to $high for $device at $length nm, $corner, $kit"
    }

    # return a row itself where the value meets it
    set index [lsearch -exact -real $values $value]
    if {$index >= 0} {
        return [row_dict [lindex $rows $index]]
    }
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] {
        set x0 [lindex $first $column]
        set x1 [lindex $second $column]
        if {($value - $x0) * ($value - $x1) < 0} {
            set fraction [expr {($value - $x0) / double($x1 - $x0)}]
            set row [lmap y0 $first y1 $second {expr {$y0 + $fraction * ($y1 - $y0)}}]
            return [row_dict [lreplace $row $column $column $value]]
        }
    }
    error "gmid: $key $value falls between no two rows of $device at $length nm"
}

# keep the rows from the greatest gm/Id while gm/Id falls
proc gmid::falling_part {rows column} {
    set values [lmap row $rows {lindex $row $column}]
    set peak [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
    set end $peak
    while {$end + 1 < [llength $values] && [lindex $values $end+1] < [lindex $values $end]} {
        incr end
    }
    return [lrange $rows $peak $end]
}

# keep the rows above the last one where a column fails to rise
proc gmid::rising_part {rows column} {
    set start [expr {[llength $rows] - 1}]
    while {$start > 0 && [lindex $rows $start-1 $column] < [lindex $rows $start $column]} {
        incr start -1
    }
    return [lrange $rows $start end]
}

# pair each column's name with its value
proc gmid::row_dict {row} {
    variable columns
    set result [dict create]
    foreach name $columns value $row {
        dict set result $name $value
    }
    return $result
}

# give the switch device, ron times W and cj per um at vcm
proc gmid::switch {kit corner} {
    variable switches
    tables_of $kit
    if {![dict exists $switches $kit $corner]} {
        error "gmid: no corner $corner in $kit; known corners: [join [dict keys [dict get $switches $kit]] {, }]"
    }
    return [dict get $switches $kit $corner]
}

# give the lengths in nm that a device is tabulated at
proc gmid::lengths {kit device} {
    set lengths {}
    set known {}
    dict for {corner devices} [tables_of $kit] {
        if {[dict exists $devices $device]} {
            lappend lengths {*}[dict keys [dict get $devices $device]]
        }
        foreach name [dict keys $devices] {
            if {$name ni $known} {
                lappend known $name
            }
        }
    }
    if {![llength $lengths]} {
        error "gmid: no device $device in $kit; known devices: [join $known {, }]"
    }
    return [lsort -integer -unique $lengths]
}
