# Substrate net tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah
set scratch [makeDirectory substrate_scratch_[pid]]

set small_nmos {-dev nfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1}
set small_pmos {-dev pfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1}

# list what a folder holds, subfolders included
proc contents {folder} {
    if {![file exists $folder]} {
        return {}
    }
    set names {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name in {. ..}} continue
        lappend names $name
        if {[file isdirectory $path]} {
            foreach inner [contents $path] {
                lappend names $name/$inner
            }
        }
    }
    return [lsort $names]
}

# build a call list of the given lines on sg13g2 into a new empty folder
proc build {name lines} {
    set calls [makeFile [join $lines \n] $name.tcl $::scratch]
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    puts "building $name on sg13g2"
    set status [catch {exec [info nameofexecutable] [file join $::root lib lah build.tcl] sg13g2 $calls $folder} output]
    return [list $status $output [contents $folder]]
}

# run a call list up to the point before anything is written
proc ready {kit lines} {
    lah::kit $kit
    try {
        namespace eval :: [join $lines \n]
        lah::ready
        return accepted
    } on error message {
        return $message
    } finally {
        lah::reset
    }
}

# tell whether a refusal names each net
proc named {message nets} {
    return [lmap net $nets {regexp -- "'s (ring|shield) on (its own source )?${net}(,|;)" $message}]
}

set source_and_rail [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net s} \
    "lah::pair two $small_nmos" {lah::guard two -ring ptap -net vss}]
set rail_and_source [list "lah::pair two $small_nmos" {lah::guard two -ring ptap -net vss} \
    "lah::pair one $small_nmos" {lah::guard one -ring ptap -net s}]

# refuse two substrate nets and write nothing
test substrate-1.1 {p-tap rings on s and on vss are refused and write nothing} -body {
    lassign [build source_and_rail $source_and_rail] status message files
    list $status [named $message {s vss}] $files
} -result {1 {1 1} {}}

test substrate-1.2 {the refusal gives the reason and names each primitive with its net} -body {
    lindex [build source_and_rail_text $source_and_rail] 1
} -result {lah::build: p-tap rings and shields tie the p-substrate, which every cell of a block shares, so they must all stand on one net, but this list puts them on 2 nets: pair one's ring on its own source s, pair two's ring on vss; put every p-tap ring and shield on one net, such as vss}

test substrate-1.3 {the refusal names both nets with the ring on vss called first} -body {
    lassign [build rail_and_source $rail_and_source] status message files
    list $status [named $message {vss s}] $files
} -result {1 {1 1} {}}

test substrate-1.4 {a p-tap shield on sub beside a p-tap ring on vss is refused and writes nothing} -body {
    lassign [build shield_sub [list "lah::pair one $small_nmos" {lah::guard one -ring ptap} \
        "lah::pair two $small_pmos" {lah::guard two -ring ntap -shield sub}]] status message files
    list $status [named $message {vss sub}] $files
} -result {1 {1 1} {}}

test substrate-1.5 {a p-tap ring on vss beside a p-tap shield on sub, the other order, is refused} -body {
    named [ready sky130 [list "lah::pair two $small_pmos" {lah::guard two -ring ntap -shield sub} \
        "lah::pair one $small_nmos" {lah::guard one -ring ptap}]] {sub vss}
} -result {1 1}

# build one substrate net
test substrate-2.1 {both p-tap rings on vss build every cell} -body {
    lassign [build both_rail [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net vss} \
        "lah::pair two $small_nmos" {lah::guard two -ring ptap -net vss}]] status message files
    list $status [lsearch -all -inline -regexp $files {^sg13g2/(gds/)?(one|two)\.(gds|lah|spice)$}]
} -result {0 {sg13g2/gds/one.gds sg13g2/gds/two.gds sg13g2/one.lah sg13g2/one.spice sg13g2/two.lah sg13g2/two.spice}}

test substrate-2.2 {n-tap rings on vdd and tail beside a p-tap ring and shield on vss build every cell} -body {
    lassign [build wells [list "lah::pair one $small_nmos" {lah::guard one -ring ptap} \
        "lah::pair two $small_pmos" {lah::guard two -ring ntap -net vdd} \
        "lah::pair three $small_pmos" {lah::guard three -ring ntap -net tail -shield vss}]] status message files
    list $status [llength [lsearch -all -regexp $files {^sg13g2/gds/(one|two|three)\.gds$}]]
} -result {0 3}

test substrate-2.3 {one pair with its p-tap ring on its own source is accepted alone} -body {
    ready sg13g2 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net s}]
} -result accepted

test substrate-2.4 {every p-tap tie on tail, ring and shield, is accepted} -body {
    ready sky130 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net tail} \
        "lah::pair two $small_pmos" {lah::guard two -ring ntap -shield tail} \
        {lah::resarray fb -dev rppd -unit 2k -taps {1 2}} {lah::guard fb -ring ptap -net tail}]
} -result accepted

test substrate-2.5 {a capacitor array's dummies on vss tie no substrate beside a p-tap ring on tail} -body {
    ready sg13g2 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net tail} \
        {lah::caparray c -dev cap_cmim -bits 2 -dummyring 1}]
} -result accepted

# refuse the other ways of a second substrate net
test substrate-3.1 {p-tap rings on the own source s of two pairs stand on two nets} -body {
    ready sg13g2 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net s} \
        "lah::pair two $small_nmos" {lah::guard two -ring ptap -net s}]
} -match glob -result {*on 2 nets: pair one's ring on its own source s, pair two's ring on its own source s;*}

test substrate-3.2 {a mirror's p-tap ring on s beside a pair's shield on s is refused} -body {
    ready sky130 [list {lah::mirror tail -dev nfet_01v8 -ratio 1:4 -l 1 -centroid} {lah::guard tail -ring ptap -net s} \
        "lah::pair two $small_pmos" {lah::guard two -ring ntap -net vdd -shield s}]
} -match glob -result {*on 2 nets: mirror tail's ring on its own source s, pair two's shield on its own source s;*}

test substrate-3.3 {a string's default ring on vss beside a p-tap ring on tail is refused} -body {
    ready sg13g2 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net tail} \
        {lah::resarray fb -dev rppd -unit 2k -taps {1 2}} {lah::guard fb -ring ptap}]
} -match glob -result {*on 2 nets: pair one's ring on tail, resarray fb's ring on vss;*}

test substrate-3.4 {three nets are each named once per tie} -body {
    ready sg13g2 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net sub} \
        "lah::pair two $small_nmos" {lah::guard two -ring ptap} \
        "lah::pair three $small_pmos" {lah::guard three -ring ntap -shield tail} \
        "lah::pair four $small_nmos" {lah::guard four -ring ptap -net sub}]
} -match glob -result {*on 3 nets: pair one's ring on sub, pair two's ring on vss, pair three's shield on tail, pair four's ring on sub;*}

# draw random lists on one substrate net each
test substrate-5.1 {drawn lists of 40 calls for seeds 1 to 12 are accepted whole, on vss, tail and sub} -body {
    set drawer [file join $here draw_calls.tcl]
    set problems {}
    set substrates {}
    foreach kit {sky130 sg13g2} {
        for {set seed 1} {$seed <= 12} {incr seed} {
            set calls [exec [info nameofexecutable] $drawer $kit $seed 40]
            regexp {stands on ([a-z]+)} $calls -> substrate
            if {$substrate ni $substrates} {
                lappend substrates $substrate
            }
            set verdict [ready $kit [list $calls]]
            if {$verdict ne "accepted"} {
                lappend problems "$kit seed $seed: $verdict"
            }
        }
    }
    list $problems [lsort $substrates]
} -result {{} {sub tail vss}}

test substrate-5.2 {a drawn list with one p-tap ring moved to another net is refused} -body {
    set calls [exec [info nameofexecutable] [file join $here draw_calls.tcl] sg13g2 1 40]
    set moved [regsub {(lah::guard c[0-9]+ -ring ptap)[^\n]*} $calls {\1 -net other}]
    string match "*on 2 nets*" [ready sg13g2 [list $moved]]
} -result 1

# keep every n-well off the substrate's net
test substrate-6.1 {an n-tap ring on tail beside p-tap rings on tail is refused} -body {
    ready sg13g2 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net tail} \
        "lah::pair two $small_pmos" {lah::guard two -ring ntap -net tail}]
} -result {lah::build: pair two's n-tap ring on tail ties its n-well to the p-substrate, which the list's p-tap rings and shields put on tail, and would forward-bias the well's junctions}

test substrate-6.2 {an n-tap ring on s beside another pair's p-tap ring on its own source is accepted} -body {
    ready sky130 [list "lah::pair one $small_nmos" {lah::guard one -ring ptap -net s} \
        "lah::pair two $small_pmos" {lah::guard two -ring ntap -net s}]
} -result accepted

# fail a list that is missing or garbled
test substrate-4.1 {a missing call list fails and writes nothing} -body {
    set folder [file join $scratch missing]
    file mkdir $folder
    set status [catch {exec [info nameofexecutable] [file join $root lib lah build.tcl] sg13g2 \
        [file join $scratch no_such_list.tcl] $folder} message]
    list $status $message [contents $folder]
} -match glob -result {1 {lah::build: cannot read call list *no_such_list.tcl} {}}

test substrate-4.2 {a garbled shield net after a good list fails and writes nothing} -body {
    lassign [build garbled [list "lah::pair one $small_nmos" {lah::guard one -ring ptap} \
        "lah::pair two $small_pmos" {lah::guard two -ring ntap -shield V-SS}]] status message files
    list $status $message $files
} -result {1 {lah::guard two: -shield must be a net name of a-z, 0-9 and _, got 'V-SS'} {}}

removeDirectory substrate_scratch_[pid]
cleanupTests
