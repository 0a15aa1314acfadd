# Resistor unit characterisation

# Run as "tclsh characterisation/resistors.tcl KIT" from the project's root.
# Writes characterisation/KIT/resistors.tcl, the table that lah::resarray
# sizes its units from.
if {[llength $argv] != 1 || [lindex $argv 0] ni {sky130 sg13g2}} {
    puts stderr "usage: resistors.tcl sky130|sg13g2"
    exit 2
}
set kit [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk $::env(PDK_ROOT)

# lengths in um at which each unit is simulated
set lengths {0.5 0.6 0.8 1 1.25 1.5 2 2.5 3 4 5 6 8 10 13 16 20 25 30 40 50}

# name each device, its widths in um and its instance line
if {$kit eq "sky130"} {
    # take the kit's combined models, which sign-off simulates too
    set combined $pdk/sky130A/libs.tech/combined
    set models [list "* SKY130 combined models, tt, typical passives" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice corners/tt.spice
        corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    } {
        lappend models ".include $combined/$file"
    }
    set models [join $models \n]
    set devices {}
    foreach base {sky130_fd_pr__res_xhigh_po sky130_fd_pr__res_high_po} {
        foreach width {0.35 0.69 1.41 2.85 5.73} {
            lappend devices [list $base $width "${base}_[string map {. p} [format %.2f $width]]" {l=%L}]
        }
    }
} else {
    set models "* SG13G2 models, typical\n.lib cornerRES.lib res_typ"
    set devices {}
    foreach width {0.5 1 2 4 8} {
        lappend devices [list rppd $width rppd {w=%Wu l=%Lu}]
    }
}

# one source per device and length, all in one run
set lines [list "* resistor units of $kit, written by characterisation/resistors.tcl" $models ".temp 27"]
set index 0
set probes {}
foreach device $devices {
    lassign $device base width model params
    foreach length $lengths {
        incr index
        set values [string map [list %L $length %W $width] $params]
        lappend lines "V$index a$index 0 0.01" "X$index a$index 0 0 $model $values"
        lappend probes [list $base $width $length $index]
    }
}
lappend lines ".control" "set num_threads=1" "op"
foreach probe $probes {
    set index [lindex $probe 3]
    lappend lines "let r$index = 0.01/(-i(v$index))" "print r$index"
}
lappend lines ".endc" ".end"

set work [file join $root build characterisation $kit]
file mkdir $work
set deck [file join $work resistors.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle
if {$kit eq "sg13g2"} {
    file copy -force [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $work .spiceinit]
    set ::env(PDK) ihp-sg13g2
}
puts stderr "resistors: simulating [llength $probes] units on $kit"
cd $work
if {[catch {exec ngspice -b resistors.sp 2>@1} output]} {
    puts stderr $output
    puts stderr "resistors: ngspice failed"
    exit 1
}

# read each resistance
foreach line [split $output \n] {
    if {[regexp {^r([0-9]+) = ([-+0-9.eE]+)} [string trim $line] -> index value]} {
        set measured($index) $value
    }
}
foreach probe $probes {
    lassign $probe base width length index
    if {![info exists measured($index)] || $measured($index) <= 0} {
        puts stderr "resistors: no resistance for $base at W $width um, L $length um"
        exit 1
    }
    dict set table $base $width $length $measured($index)
}

# write each unit's resistance against its length
set out [list "# Resistor units of $kit at tt and 27 C" \
    "# Written by characterisation/resistors.tcl from ngspice runs of the kit's models." \
    "# Per device and width in nm: pairs of length in nm and resistance in ohm, heads included." \
    "dict create \\"]
foreach base [dict keys $table] {
    set rows {}
    foreach width [dict keys [dict get $table $base]] {
        set pairs {}
        dict for {length value} [dict get $table $base $width] {
            lappend pairs [expr {round($length * 1000)}] [format %.3f $value]
        }
        lappend rows "        [expr {round($width * 1000)}] {$pairs}"
    }
    lappend out "    $base \[dict create \\" [join $rows " \\\n"] "    \] \\"
}
lappend out ""
file mkdir [file join $root characterisation $kit]
set path [file join $root characterisation $kit resistors.tcl]
set handle [open $path w]
puts -nonewline $handle [join $out \n]
close $handle
puts stderr "resistors: wrote $path"
