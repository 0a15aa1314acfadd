# gm/Id characterisation

# Run as "tclsh characterisation/gmid.tcl KIT" from the project's root.
# Writes characterisation/KIT/gmid.tcl, which characterisation/lookup.tcl reads.
if {[llength $argv] != 1 || [lindex $argv 0] ni {sky130 sg13g2}} {
    puts stderr "usage: gmid.tcl sky130|sg13g2"
    exit 2
}
set kit [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "gmid: PDK_ROOT is not set"
    exit 1
}
set pdk $::env(PDK_ROOT)

# AC and noise frequencies in Hz
set frequency 1e6
set noise_stop 1e9

# name the corners, with process, temperature and supply factor
set corners {
    tt      {tt 27 1.0}
    ss_hot  {ss 85 0.9}
    ss_cold {ss -40 0.9}
    ff_cold {ff -40 1.1}
}

# set each kit's supply, bias, reference width in um, devices and lengths in nm
# SG13G2's current per um keeps rising with the finger width, and its models
# hold up to 10 um, so its tables take a 5 um finger like the project's units.
if {$kit eq "sky130"} {
    set width 10
    set supply 1.8
    set vds 0.6
    set vcm 0.70
    set devices {
        sky130_fd_pr__pfet_01v8_lvt p {350 500 1000 2000 4000}
        sky130_fd_pr__pfet_01v8     p {150 350 500 1000 2000 4000}
        sky130_fd_pr__nfet_01v8     n {150 350 500 1000 2000 4000}
        sky130_fd_pr__nfet_01v8_lvt n {150 350 500 1000 2000 4000}
    }
    set diffusion "ad = as = 0.29 um times W and pd = ps = 2 (W + 0.29 um)"
    set switch_device sky130_fd_pr__nfet_01v8_lvt
    set switch_length 150
} else {
    set width 5
    set supply 1.2
    set vds 0.4
    set vcm 0.40
    set devices {
        sg13_lv_pmos p {130 500 1000 2000 4000}
        sg13_lv_nmos n {130 500 1000 2000 4000}
    }
    set diffusion "the diffusion that the model gives one finger"
    set switch_device sg13_lv_nmos
    set switch_length 130
}

# write the model line of a corner
proc models {process} {
    global kit pdk
    if {$kit eq "sky130"} {
        return ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process"
    }
    return ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process"
}

# write one transistor instance, sizes in um
# SKY130's models take no junction area unless told, so each instance gets the
# single-finger diffusion of 0.29 um that the kit's xschem symbols assume.
proc instance {name drain gate source model w l} {
    global kit
    if {$kit eq "sky130"} {
        set area [format %.4g [expr {$w * 0.29}]]
        set perimeter [format %.4g [expr {2 * ($w + 0.29)}]]
        return "X$name $drain $gate $source 0 $model w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    return "X$name $drain $gate $source 0 $model w=${w}u l=${l}u ng=1"
}

# list the gate voltages in mV
set sweep {}
for {set millivolts 100} {$millivolts <= round($supply * 1000)} {incr millivolts 25} {
    lappend sweep $millivolts
}

# write one corner's deck
# Each device and length has two copies. Copy A has its gate driven, so its
# drain current gives gm and its gate current Cgg, and its drain current noise
# is read through H. Copy B has its drain driven and gives gds and Cdd.
proc deck {corner} {
    global kit corners devices width supply vds vcm frequency noise_stop sweep switch_device switch_length
    lassign [dict get $corners $corner] process temperature factor
    set lines [list "* gm/Id sweep of $kit at $corner, written by characterisation/gmid.tcl" \
        [models $process] ".temp $temperature" \
        "Vgn gn 0 dc 0" "Vgp gp 0 dc 0" "Vdn dn 0 dc $vds" "Vdp dp 0 dc -$vds"]
    set index 0
    set probes {}
    foreach {model polarity lengths} $devices {
        foreach length $lengths {
            incr index
            set l [expr {$length / 1000.0}]
            lappend lines "Vga$index ga$index g$polarity dc 0 ac 1" "Vda$index da$index d$polarity dc 0" \
                [instance a$index da$index ga$index 0 $model $width $l] "H$index na$index 0 Vda$index 1" \
                "Vdb$index db$index d$polarity dc 0 ac 1" [instance b$index db$index g$polarity 0 $model $width $l]
            lappend probes $index $model $length
        }
    }

    # hold the switch's channel at vcm and 0.1 V above, with a 1 mV step for its resistance
    set gate [format %.3f [expr {$supply * $factor}]]
    set l [expr {$switch_length / 1000.0}]
    lappend lines "Vsg sg 0 dc $gate"
    foreach step {0 1} {
        set channel [format %.3f [expr {$vcm + 0.1 * $step}]]
        lappend lines "Vrs$step rs$step 0 dc $channel" "Vrd$step rd$step 0 dc [expr {$channel + 0.001}]" \
            [instance r$step rd$step sg rs$step $switch_device $width $l] \
            "Vcs$step cs$step 0 dc $channel" "Vcd$step cd$step 0 dc $channel ac 1" \
            [instance c$step cd$step sg cs$step $switch_device $width $l]
    }

    # measure the switch first, then sweep the gate
    lappend lines ".control" "set num_threads=1" "set numdgt=7" \
        "op" "echo @switch op" "print i(Vrd0) i(Vrd1)" "destroy all" \
        "ac lin 1 $frequency $frequency" "echo @switch ac" "print i(Vcd0) i(Vcd1)" "destroy all"
    set currents [lmap {index model length} $probes {string cat "i(Vda$index)"}]
    set responses [concat {*}[lmap {index model length} $probes {list "i(Vga$index)" "i(Vda$index)" "i(Vdb$index)"}]]
    foreach millivolts $sweep {
        set volts [format %.3f [expr {$millivolts / 1000.0}]]
        lappend lines "alter Vgn dc = $volts" "alter Vgp dc = -$volts" \
            "op" "echo @op $millivolts" "print $currents" "destroy all" \
            "ac lin 1 $frequency $frequency" "echo @ac $millivolts" "print $responses" "destroy all"
        foreach {index model length} $probes {
            lappend lines "noise v(na$index) Vga$index dec 2 $frequency $noise_stop" "setplot noise1" \
                "echo @noise $millivolts $index \$&onoise_spectrum" "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $probes]
}

# start every corner's run in its own folder
set work [file join $root build characterisation $kit]
set runs {}
foreach corner [dict keys $corners] {
    set folder [file join $work gmid_$corner]
    file mkdir $folder
    lassign [deck $corner] text probes
    dict set probes_of $corner $probes
    set handle [open [file join $folder gmid.sp] w]
    puts $handle $text
    close $handle
    if {$kit eq "sg13g2"} {
        file copy -force [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
        set ::env(PDK) ihp-sg13g2
    }
    cd $folder
    puts stderr "gmid: simulating $kit at $corner in $folder"
    if {[catch {open "|ngspice -b gmid.sp >gmid.log 2>gmid.err" w} pipe]} {
        puts stderr "gmid: cannot start ngspice: $pipe"
        exit 1
    }
    dict set runs $corner $pipe
}
cd $root

# wait for every run
set failed 0
dict for {corner pipe} $runs {
    if {[catch {close $pipe} message]} {
        puts stderr "gmid: ngspice failed at $corner: $message; see [file join $work gmid_$corner gmid.err]"
        set failed 1
    } else {
        puts stderr "gmid: $corner done"
    }
}
if {$failed} {
    exit 1
}

# read a complex current printed as "real,imaginary"
proc complex {text} {
    set parts [split $text ,]
    if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]] \
            || ![string is double -strict [lindex $parts 1]]} {
        error "not a complex number: $text"
    }
    return $parts
}

# read one corner's log into values keyed by section, bias and name
proc read_log {corner} {
    global work
    set path [file join $work gmid_$corner gmid.log]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    set section {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^@noise (\d+) (\d+) (.*)$} $line -> millivolts index spectrum]} {
            dict set values noise $millivolts $index $spectrum
        } elseif {[regexp {^@(\w+) (\w+)$} $line -> kind label]} {
            set section [list $kind $label]
        } elseif {[regexp {^i\((\w+)\) = (\S+)$} $line -> name value]} {
            dict set values {*}$section [string tolower $name] $value
        }
    }
    return $values
}

# take the gm/Id row of one device at one bias
proc row {values millivolts index} {
    global width frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set id [expr {abs([dict get $values op $millivolts vda$index])}]

    # turn source currents into currents into the device
    # ngspice gives the current that flows into a source at its positive node,
    # which is the transistor's own terminal, so each sign is turned over.
    lassign [complex [dict get $values ac $millivolts vda$index]] forward
    lassign [complex [dict get $values ac $millivolts vga$index]] - gate
    lassign [complex [dict get $values ac $millivolts vdb$index]] output_real output_imaginary
    set gm [expr {-$forward}]
    set gds [expr {-$output_real}]
    set cgg [expr {-$gate / $omega}]
    set cdd [expr {-$output_imaginary / $omega}]

    # take the least density from 1 MHz up as the white part
    # No fixed frequency serves: short NMOS still show flicker at 1 GHz, and
    # long devices in weak inversion rise above a few MHz through their capacitances.
    set spectrum [dict get $values noise $millivolts $index]
    if {[llength $spectrum] != 7 || [lsearch -not [lmap value $spectrum {string is double -strict $value}] 1] >= 0} {
        error "the noise spectrum is not 7 numbers: $spectrum"
    }
    set total [expr {[lindex $spectrum 0] ** 2}]
    set thermal [tcl::mathfunc::min {*}[lmap value $spectrum {expr {$value ** 2}}]]
    set flicker [expr {$total - $thermal}]

    foreach {name value} [list id $id gm $gm gds $gds cgg $cgg cdd $cdd thermal $thermal] {
        if {$value <= 0} {
            error "$name is $value"
        }
    }
    return [list [format %.3f [expr {$millivolts / 1000.0}]] \
        {*}[lmap value [list [expr {$id / $width}] [expr {$gm / $id}] [expr {$gds / $id}] \
            [expr {$cgg / $width}] [expr {$cdd / $width}] [expr {$thermal / $width}] \
            [expr {$flicker / $width}]] {format %.5g $value}]]
}

# take the switch's resistance and terminal capacitance at both channel voltages
proc switch_rows {values} {
    global width frequency vcm
    set omega [expr {2 * acos(-1) * $frequency}]
    set rows {}
    foreach step {0 1} {
        set current [expr {abs([dict get $values switch op vrd$step])}]
        lassign [complex [dict get $values switch ac vcd$step]] - imaginary
        set capacitance [expr {-$imaginary / $omega}]
        if {$current <= 0 || $capacitance <= 0} {
            error "switch current $current, capacitance $capacitance"
        }
        lappend rows [list [format %.2f [expr {$vcm + 0.1 * $step}]] \
            [format %.5g [expr {0.001 / $current * $width}]] [format %.5g [expr {$capacitance / $width}]]]
    }
    return $rows
}

# gather every table
set body {}
foreach corner [dict keys $corners] {
    lassign [dict get $corners $corner] process temperature factor
    set values [read_log $corner]
    foreach {index model length} [dict get $probes_of $corner] {
        set rows {}
        foreach millivolts $sweep {
            if {[catch {row $values $millivolts $index} result]} {
                puts stderr "gmid: $corner $model L $length nm at $millivolts mV: $result"
                puts stderr "gmid: see [file join $work gmid_$corner gmid.log]"
                exit 1
            }
            lappend rows $result
        }
        lappend body "table $corner $model $length {" {*}[lmap row $rows {string cat "    {" $row "}"}] "}"
    }
    if {[catch {switch_rows $values} rows]} {
        puts stderr "gmid: switch at $corner: $rows"
        exit 1
    }
    set gate [format %.3f [expr {$supply * $factor}]]
    lappend body "switch $corner $switch_device $switch_length $gate [format %.2f $vcm] {$rows}"
}

# write the tables with their description
set header [list "# gm/Id, noise and switch tables of $kit" \
    "# Generated by characterisation/gmid.tcl (make characterise) from ngspice runs of the kit's models." \
    "#" \
    "# Each table holds one device at one corner and one length in nm, one finger of W = $width um," \
    "# bulk tied to source, |Vds| = $vds V, |Vgs| from 0.1 V to $supply V in 25 mV steps. Per-um figures" \
    "# hold for fingers near this width, because the models' current per um changes with the finger" \
    "# width. At the lowest |Vgs| of slow devices |Id| can stand on ngspice's gmin floor. Columns:" \
    "#   vgs       |Vgs| in V" \
    "#   id_w      |Id| per um of width, A/um, from an operating point" \
    "#   gm_id     gm/Id in 1/V, gm from the real drain current of a 1 MHz AC run with the gate driven" \
    "#   gds_id    gds/Id in 1/V, gds from the real drain current of a 1 MHz AC run with the drain driven" \
    "#   cgg_w     gate capacitance per um, F/um, from the imaginary gate current with the gate driven" \
    "#   cdd_w     drain capacitance per um, F/um, from the imaginary drain current with the drain driven" \
    "#             (junction, overlap and intrinsic, with $diffusion)" \
    "#   sid_th_w  white drain current noise per um, A^2/Hz/um, the least density of a .noise run" \
    "#             of the drain current at two points per decade from 1 MHz to 1 GHz" \
    "#   sid_fl_w  flicker drain current noise at 1 MHz per um, A^2/Hz/um, the density at 1 MHz less sid_th_w" \
    "#" \
    "# Each switch line holds the switch device, its length in nm, its gate voltage, vcm and rows of" \
    "# channel voltage in V (source and drain both there, body at 0), ron_w in Ohm um from the" \
    "# current of a 1 mV drain-source step, and cj_w in F/um, the drain's capacitance per um from a" \
    "# 1 MHz AC run with the drain driven and the source held, the device on." \
    "# Corners: tt (tt, 27 C), ss_hot (ss, 85 C), ss_cold (ss, -40 C), ff_cold (ff, -40 C)." \
    "" \
    "kit $kit $width $vds {vgs id_w gm_id gds_id cgg_w cdd_w sid_th_w sid_fl_w}"]
file mkdir [file join $root characterisation $kit]
set path [file join $root characterisation $kit gmid.tcl]
set handle [open $path w]
puts $handle [join [concat $header $body] \n]
close $handle
puts stderr "gmid: wrote $path"
