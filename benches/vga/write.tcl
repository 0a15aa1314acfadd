# VGA bench writer

# Run as "tclsh benches/vga/write.tcl KIT" from anywhere. It fills each source
# deck of benches/vga with the kit's values and the parameters of
# build/KIT/vga.params.tcl, and writes build/KIT/benches/NAME.sp. Every path
# in a written deck is relative to the deck's folder, where both ngspice and
# signoff look first.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set benches {gain bw loop thd noise supply offset psrr}

# report progress on stderr
proc report {message} {
    puts stderr "write.tcl: $message"
}

# report an error and exit
proc fail {message} {
    report "error: $message"
    exit 1
}

# name the supply, linear solver and models of each kit
#
# SG13G2 solves with KLU, because the default solver's fill-in on its
# extracted cell made the thd transient at tt take 476 s against 43 s with
# KLU, at equal figures. SKY130 keeps the default solver, with which its thd
# transient at ss_hot took 131 s where KLU had not ended after 7 minutes.
# ngspice has no KLU noise analysis, so the noise deck takes no solver line.
set kits {
    sky130 {
        vdd 1.8
        solver {}
        models {".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
    }
    sg13g2 {
        vdd 1.2
        solver {.options klu}
        models {
            ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
            ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ"
            ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
        }
    }
}

# read the arguments
set usage "usage: write.tcl sky130|sg13g2 ?-params FILE? ?-netlist FILE? ?-gates FILE? ?-cosim FILE? ?-out DIR? ?-models kit|none?"
if {[llength $argv] % 2 != 1} {
    fail $usage
}
set kit [lindex $argv 0]
if {![dict exists $kits $kit]} {
    fail "unknown kit \"$kit\", known kits: [join [dict keys $kits] {, }]"
}
set options [dict create \
    -params [file join $root build $kit vga.params.tcl] \
    -netlist [file join $root build $kit vga.spice] \
    -gates [file join $here decoder_gates.sp] \
    -cosim [file join $here decoder_cosim.sp] \
    -out [file join $root build $kit benches] \
    -models kit]
foreach {name value} [lrange $argv 1 end] {
    if {![dict exists $options $name]} {
        fail "unknown option \"$name\"\n$usage"
    }
    dict set options $name $value
}
if {[dict get $options -models] ni {kit none}} {
    fail "-models takes kit or none\n$usage"
}

# read the parameters in a safe interpreter, where the file can do no harm
set params_path [file normalize [dict get $options -params]]
if {[catch {open $params_path r} channel]} {
    fail "cannot read parameters $params_path: $channel"
}
set text [read $channel]
close $channel
set safe [interp create -safe]
set status [catch {$safe eval $text} params]
interp delete $safe
if {$status ni {0 2}} {
    fail "parameters $params_path do not run: $params"
}
if {[catch {dict size $params}]} {
    fail "parameters $params_path return no dict"
}
foreach key {vcm ibias units taps} {
    if {![dict exists $params $key]} {
        fail "parameters $params_path hold no $key"
    }
}

# hold each value to its range
set vdd [dict get $kits $kit vdd]
set vcm [dict get $params vcm]
set ibias [dict get $params ibias]
set units [dict get $params units]
set taps [dict get $params taps]
if {![string is double -strict $vcm] || $vcm <= 0 || $vcm >= $vdd} {
    fail "vcm \"$vcm\" is no voltage between 0 and $vdd V"
}
if {![string is double -strict $ibias] || $ibias <= 0 || $ibias > 1e-3} {
    fail "ibias \"$ibias\" is no current between 0 and 1 mA"
}
if {![string is entier -strict $units] || $units < 2} {
    fail "units \"$units\" is no whole number of at least 2"
}
if {[llength $taps] != 7} {
    fail "taps \"$taps\" must name 7 taps, one for each code"
}
set previous $units
foreach tap $taps {
    if {![string is entier -strict $tap] || $tap < 1 || $tap >= $previous} {
        fail "taps \"$taps\" must be whole numbers that fall from below $units to at least 1"
    }
    set previous $tap
}

# find the files that the decks include
set out [file normalize [dict get $options -out]]
set includes {}
foreach {key option} {netlist -netlist decoder_gates -gates decoder_cosim -cosim} {
    set path [file normalize [dict get $options $option]]
    if {![file readable $path]} {
        fail "cannot read $key file $path"
    }
    dict set includes $key $path
}

# give a path relative to the output folder
proc relative {path folder} {
    set from [file split $folder]
    set to [file split $path]
    set shared 0
    while {$shared < [llength $from] && $shared < [llength $to]
            && [lindex $from $shared] eq [lindex $to $shared]} {
        incr shared
    }
    set parts [lrepeat [expr {[llength $from] - $shared}] ..]
    return [file join {*}$parts {*}[lrange $to $shared end]]
}

# fill in the values
set models {}
if {[dict get $options -models] eq "kit"} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [join [dict get $kits $kit models] \n]]
}
set values [list @models@ $models @solver@ [dict get $kits $kit solver] @vdd@ $vdd @vcm@ $vcm @ibias@ $ibias @units@ $units]
for {set code 0} {$code < 7} {incr code} {
    lappend values @tap$code@ [lindex $taps $code]
}
dict for {key path} $includes {
    lappend values @$key@ [relative $path $out]
}

# write each deck
file mkdir $out
foreach bench $benches {
    set source [file join $here $bench.sp]
    if {[catch {open $source r} channel]} {
        fail "cannot read deck $source: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set deck [string map $values [join [lrange $lines 1 end] \n]]
    if {[regexp {@\w+@} $deck left]} {
        fail "$source holds $left, which has no value"
    }
    set title [lindex $lines 0]
    set note "* written by benches/vga/write.tcl for $kit from benches/vga/$bench.sp"
    set channel [open [file join $out $bench.sp] w]
    puts -nonewline $channel "$title\n$note\n$deck"
    close $channel
    report "wrote [file join $out $bench.sp]"
}

# give SG13G2 runs by hand the kit's start-up file
if {$kit eq "sg13g2" && [dict get $options -models] eq "kit"} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $out .spiceinit]
    report "copied the kit's .spiceinit to $out"
}
