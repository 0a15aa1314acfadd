# Dummy finger tie tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

# name the scratch folder by process, as other runs may share this directory
set scratchName dummies_scratch_[pid]
set scratch [file normalize [makeDirectory $scratchName]]
set netlists [dict create]

# find a kit's magicrc under PDK_ROOT
proc magicrc {kit} {
    set folders {sky130 {sky130A sky130A} sg13g2 {ihp-sg13g2 ihp-sg13g2}}
    lassign [dict get $folders $kit] folder name
    set path [file join $::env(PDK_ROOT) $folder libs.tech magic $name.magicrc]
    if {![file readable $path]} {
        error "no magicrc for $kit at $path"
    }
    return $path
}

# run a command in a folder, its output in a log, and fail with the log's end
proc run_in {folder log args} {
    set start [pwd]
    cd $folder
    try {
        exec {*}$args << "" >& $log
    } on error message {
        set handle [open $log]
        set text [read $handle]
        close $handle
        error "[join $args] failed: $message\n[string range $text end-2000 end]"
    } finally {
        cd $start
    }
}

# build a call list on one kit the way the Makefile does
proc build {kit case folder} {
    set calls [file join $::cases dummies_$case.tcl]
    set log [file join $folder build.log]
    if {$kit eq "sky130"} {
        set ::env(LAH_ARGS) [list $kit $calls $folder]
        try {
            run_in $::root $log magic -dnull -noconsole -rcfile [magicrc sky130] \
                lib/lah/build.tcl
        } finally {
            unset ::env(LAH_ARGS)
        }
    } else {
        run_in $::root $log tclsh lib/lah/build.tcl $kit $calls $folder
    }
    set gds [file join $folder $kit gds in.gds]
    if {![file exists $gds]} {
        error "building $case on $kit wrote no $gds"
    }
    return $gds
}

# extract a GDS flat into SPICE with magic
proc extract {kit gds folder} {
    set rcfile [magicrc $kit]
    set script [file join $folder extract.tcl]
    set handle [open $script w]
    puts $handle [join [list "gds read [list $gds]" "load in" "select top cell" "extract all" \
        "ext2spice lvs" "ext2spice hierarchy off" "ext2spice" "quit -noprompt"] \n]
    close $handle
    run_in $folder [file join $folder extract.log] magic -dnull -noconsole -rcfile $rcfile $script
    set netlist [file join $folder in.spice]
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "extracting $gds on $kit produced no netlist"
    }
    return $netlist
}

# read the transistors of a netlist as lists of drain, gate, source and body
proc transistors {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle

    # join continuation lines before splitting the cards
    set text [regsub -all {\n\+} $text " "]
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^[xm]} $line]} {
            lappend result [lrange [regexp -all -inline {\S+} $line] 1 4]
        }
    }
    return $result
}

# build, extract and parse a case once per kit
proc devices {kit case} {
    if {![dict exists $::netlists $kit $case]} {
        set folder [file join $::scratch ${case}_$kit]
        file mkdir [file join $folder extraction]
        puts "dummies: building $case on $kit"
        set gds [build $kit $case $folder]
        puts "dummies: extracting $case on $kit"
        set netlist [extract $kit $gds [file join $folder extraction]]
        dict set ::netlists $kit $case [transistors $netlist]
    }
    return [dict get $::netlists $kit $case]
}

# count the transistors with all four terminals on one net
proc dummies {kit case net} {
    set count 0
    foreach terminals [devices $kit $case] {
        if {[lsort -unique $terminals] eq [list $net]} {
            incr count
        }
    }
    return $count
}

# describe the other transistors as gate, body and their sorted diffusions
proc actives {kit case net} {
    set result {}
    foreach terminals [devices $kit $case] {
        if {[lsort -unique $terminals] ne [list $net]} {
            lassign $terminals drain gate source body
            lappend result [list $gate $body [lsort [list $drain $source]]]
        }
    }
    return [lsort $result]
}

# list the transistors that touch any of some nets
proc touching {kit case nets} {
    set result {}
    foreach terminals [devices $kit $case] {
        foreach terminal $terminals {
            if {$terminal in $nets} {
                lappend result $terminals
                break
            }
        }
    }
    return $result
}

# check a pair whose ring is on tail, on both kits
foreach kit {sky130 sg13g2} index {1 2} {
    test dummies-$index.1 "$kit: the tail case extracts to 4 active and 4 dummy transistors" -body {
        llength [devices $kit tail]
    } -result 8

    test dummies-$index.2 "$kit: 4 dummies have all four terminals on tail" -body {
        dummies $kit tail tail
    } -result 4

    test dummies-$index.3 "$kit: the active transistors have their bodies on tail" -body {
        actives $kit tail tail
    } -result {{ga tail {da s}} {ga tail {da s}} {gb tail {db s}} {gb tail {db s}}}

    test dummies-$index.4 "$kit: no transistor touches vdd or the shield net vss" -body {
        touching $kit tail {vdd vss}
    } -result {}
}

# check the default ring on vdd, so the checks see the net name
test dummies-3.1 {sg13g2: the vdd case extracts to 4 active and 4 dummy transistors} -body {
    llength [devices sg13g2 vdd]
} -result 8

test dummies-3.2 {sg13g2: with the ring on vdd, its 4 dummies are all on vdd} -body {
    dummies sg13g2 vdd vdd
} -result 4

test dummies-3.3 {sg13g2: with the ring on vdd, the active bodies are on vdd} -body {
    actives sg13g2 vdd vdd
} -result {{ga vdd {da s}} {ga vdd {da s}} {gb vdd {db s}} {gb vdd {db s}}}

removeDirectory $scratchName
cleanupTests
