# Random legal pair calls

# Run as "tclsh draw_calls.tcl KIT SEED COUNT"; the call list goes to stdout.
# Every call keeps to the kit's limits, so each must build clean.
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

# draw transistors only, because a pair takes no other device
set names [lsort [dict keys [dict filter $lah::devices script {name device} {
    expr {[dict get $device class] in {nmos pmos}}
}]]]

# put every p-tap ring and shield of the list on one substrate net
set substrate [pick {vss vss vss tail sub}]

puts "# $count random legal pair calls on $kit, seed $seed, written by tests/draw_calls.tcl"
puts "# every p-tap ring and shield stands on $substrate"
for {set i 0} {$i < $count} {incr i} {
    set dev [pick $names]
    set device [dict get $lah::devices $dev]
    set wmin [dict get $device wmin]
    set lmin [dict get $device lmin]

    # take the smallest size about a third of the time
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

    set pattern [pick {ABBA BAAB ABBABAAB}]
    set nf [expr {[string length $pattern] / 2 * (1 + int(rand() * 4))}]
    set dummies [pick {0 1 2 3 16}]
    puts "lah::pair c$i -dev $dev -w [lah::um $w] -l [lah::um $l] -nf $nf -pattern $pattern -dummies $dummies"

    # vary the n-well's net and the shield
    set guard [list lah::guard c$i]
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
    puts [join $guard]
}
