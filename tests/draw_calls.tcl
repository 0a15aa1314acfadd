# Random legal calls

# Run as "tclsh draw_calls.tcl KIT SEED COUNT"; the call list goes to stdout.
# Every call keeps to the kit's limits, so each must build clean. The cells
# are c0 to c(COUNT-1), pairs and single transistors, resistors and capacitors.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lah

if {[llength $argv] != 3} {
    puts stderr "usage: draw_calls.tcl KIT SEED COUNT"
    exit 2
}
lassign $argv kit seed count
lah::kit $kit
expr {srand($seed)}

proc pick {items} {
    return [lindex $items [expr {int(rand() * [llength $items])}]]
}

# draw a whole number of steps from low to high
proc between {low high step} {
    set low [expr {(($low + $step - 1) / $step) * $step}]
    return [expr {$low + $step * int(rand() * (($high - $low) / $step + 1))}]
}

# hold a size to the kit's steps
set rules $lah::rules
set step [expr {[dict exists $rules device_step] ? [dict get $rules device_step] : [dict get $rules grid]}]
set fine_below [expr {[dict exists $rules finger_fine_below] ? [dict get $rules finger_fine_below] : 0}]
set fine_step [expr {[dict exists $rules finger_fine_step] ? [dict get $rules finger_fine_step] : $step}]

# sort the kit's call names by class
proc names_of {classes} {
    return [lsort [dict keys [dict filter $lah::devices script {name device} {
        expr {[dict get $device class] in $classes}
    }]]]
}
set transistors [names_of {nmos pmos}]
set resistors [names_of res]
set capacitors [names_of cap]
set capacitor_table [lah::cap_table]

# put every p-tap ring and shield of the list on one substrate net
set substrate [pick {vss vss vss tail sub}]

# draw a finger of W up to 6 um and L up to 12 um, the smallest often
proc finger {device} {
    global step fine_below fine_step
    set wmin [dict get $device wmin]
    set lmin [dict get $device lmin]
    if {rand() < 0.3} {
        set w $wmin
    } else {
        set w [between $wmin 6000 $step]
        if {$w < $fine_below} {
            set w [between $w $fine_below $fine_step]
        }
    }
    set draw [expr {rand()}]
    if {$draw < 0.35} {
        set l $lmin
    } elseif {$draw < 0.85} {
        set l [between $lmin 1000 $step]
    } else {
        set l [between 1000 12000 $step]
    }
    return "-w [lah::um $w] -l [lah::um $l]"
}

# ring a transistor: an n-well on any net but the substrate's, a p-tap ring on it
proc transistor_guard {name device} {
    global substrate
    set guard [list lah::guard $name]
    if {[dict get $device class] eq "pmos"} {
        lappend guard -ring ntap
        set net [pick {{} {} s tail}]
        if {$net ne "" && $net ne $substrate} {
            lappend guard -net $net
        }
        if {rand() < 0.5} {
            lappend guard -shield $substrate
        }
    } else {
        lappend guard -ring ptap
        if {$substrate ne "vss" || rand() < 0.5} {
            lappend guard -net $substrate
        }
    }
    return [join $guard]
}

# draw a pair of 2 to 16 fingers each
proc draw_pair {name} {
    global transistors
    set dev [pick $transistors]
    set device [dict get $lah::devices $dev]
    set pattern [pick {ABBA BAAB ABBABAAB}]
    set nf [expr {[string length $pattern] / 2 * (1 + int(rand() * 4))}]
    set dummies [pick {0 1 2 3 16}]
    puts "lah::pair $name -dev $dev [finger $device] -nf $nf -pattern $pattern -dummies $dummies"
    puts [transistor_guard $name $device]
}

# draw a single transistor of 1 to 16 fingers
proc draw_transistor {name} {
    global transistors
    set dev [pick $transistors]
    set device [dict get $lah::devices $dev]
    set nf [expr {1 + int(rand() * 16)}]
    set dummies [expr {int(rand() * 4)}]
    puts "lah::device $name -dev $dev [finger $device] -nf $nf -dummies $dummies"
    puts [transistor_guard $name $device]
}

# draw a resistor by its value or by its strip, over the kit's widths
#
# A value runs from the shortest strip at its width to four of the longest,
# so that it takes one to four strips in series.
proc draw_resistor {name} {
    global resistors substrate step
    set dev [pick $resistors]
    set table [lah::resistor_table [dict get $lah::devices $dev model]]
    set w [pick [lsort -integer [dict keys $table]]]
    set pairs [dict get $table $w]
    set shortest [lah::shortest_strip $pairs]
    set longest [lindex $pairs end-1]
    set dummies [expr {int(rand() * 4)}]
    if {rand() < 0.5} {
        set least [lah::interpolate $pairs $shortest]
        set most [expr {4 * [lindex $pairs end]}]
        set ohms [expr {int(ceil($least * exp(rand() * log($most / $least))))}]
        puts "lah::device $name -dev $dev -unit $ohms -w [lah::um $w] -dummies $dummies"
    } else {
        set l [between $shortest $longest $step]
        puts "lah::device $name -dev $dev -w [lah::um $w] -l [lah::um $l] -dummies $dummies"
    }
    set guard "lah::guard $name -ring ptap"
    if {$substrate ne "vss" || rand() < 0.5} {
        append guard " -net $substrate"
    }
    puts $guard
}

# draw a capacitor of 1 to 12 units with sides of 2.4 to 12 um
proc draw_capacitor {name} {
    global capacitors capacitor_table step
    set dev [pick $capacitors]
    set least [dict get $capacitor_table side_min]
    set w [between $least 12000 $step]
    set l [between $least 12000 $step]
    set units [expr {1 + int(rand() * 12)}]
    puts "lah::device $name -dev $dev -w [lah::um $w] -l [lah::um $l] -count $units"
}

puts "# $count random legal calls on $kit, seed $seed, written by tests/draw_calls.tcl"
puts "# every p-tap ring and shield stands on $substrate"
for {set i 0} {$i < $count} {incr i} {
    draw_[pick {pair pair transistor resistor capacitor}] c$i
}
