# lah matched primitives

package require Tcl 8.6
package provide lah 0.1

namespace eval lah {
    variable home [file dirname [file normalize [info script]]]
    variable kit ""
    variable table {}
    variable rules {}
    variable devices {}
    variable prims {}
    variable order {}
    variable known_kits {sky130 sg13g2}
    variable largest_um 100
    variable largest_count 256
    variable largest_dummies 16
}

source [file join $lah::home place.tcl]
source [file join $lah::home route.tcl]
source [file join $lah::home block.tcl]
source [file join $lah::home netlist.tcl]
source [file join $lah::home caparray.tcl]

# select a kit and load its table
proc lah::kit {name} {
    variable known_kits
    variable home
    if {$name ni $known_kits} {
        error "lah::kit: unknown kit '$name'; known kits: [join $known_kits {, }]"
    }
    set loaded [namespace eval ::lah::tables [list source [file join $home kits $name.tcl]]]
    variable kit $name
    variable table $loaded
    variable rules [dict get $loaded rules]
    variable devices [dict get $loaded devices]
    reset
    return $name
}

# forget every call of the current list
proc lah::reset {} {
    variable prims {}
    variable order {}
    variable calls {}
    variable block {}
}

proc lah::need_kit {command} {
    variable kit
    if {$kit eq ""} {
        error "$command: no kit selected; call lah::kit first"
    }
}

# read -option value pairs, and flags that stand alone, against a dict of defaults
proc lah::options {command defaults required arguments {flags {}}} {
    set result $defaults
    set seen {}

    # take out the flags, which set their option to 1
    set pairs {}
    foreach word $arguments {
        set name [string range $word 1 end]
        if {[string index $word 0] ne "-" || $name ni $flags} {
            lappend pairs $word
            continue
        }
        if {$name in $seen} {
            error "$command: option $word is given twice"
        }
        lappend seen $name
        dict set result $name 1
    }
    if {[llength $pairs] % 2} {
        set alone [expr {[llength $flags] ? ", except -[join $flags { -}], which take no value" : ""}]
        error "$command: options come in pairs$alone, got '$arguments'"
    }
    foreach {key value} $pairs {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "$command: unknown option '$key'; known: -[join [dict keys $defaults] { -}]"
        }
        if {$name in $seen} {
            error "$command: option $key is given twice"
        }
        lappend seen $name
        dict set result $name $value
    }
    foreach name $required {
        if {[dict get $result $name] eq ""} {
            error "$command: option -$name is required"
        }
    }
    return $result
}

# map a call's device name to the selected kit
proc lah::device_of {command name} {
    variable devices
    variable kit
    if {![dict exists $devices $name]} {
        error "$command: unknown device '$name' on kit $kit; known: [join [lsort [dict keys $devices]] {, }]"
    }
    return [dict get $devices $name]
}

# convert micrometres to a whole number of nanometres on the grid
proc lah::nm {command option value} {
    variable rules
    variable largest_um
    if {![regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$command: $option must be a decimal number in micrometres, got '$value'"
    }
    if {$value <= 0} {
        error "$command: $option must be positive, got $value"
    }
    if {$value > $largest_um} {
        error "$command: $option $value um is above the library's $largest_um um"
    }
    set grid [dict get $rules grid]
    set nanometres [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nanometres) > 1e-6 || $nanometres % $grid} {
        error "$command: $option $value um is off the kit's ${grid} nm grid"
    }
    return $nanometres
}

proc lah::count {command option value minimum maximum} {
    if {![regexp {^-?[0-9]+$} $value] || [scan $value %d] < $minimum || [scan $value %d] > $maximum} {
        error "$command: $option must be a whole number from $minimum to $maximum, got '$value'"
    }
    return [scan $value %d]
}

# check one finger against what the kit can draw
proc lah::check_finger {command device w l} {
    variable rules
    if {$w < [dict get $device wmin]} {
        error "$command: finger width [um $w] um is below [um [dict get $device wmin]] um, the least the kit draws for [dict get $device model]"
    }
    if {$l < [dict get $device lmin]} {
        error "$command: length [um $l] um is below [um [dict get $device lmin]] um, the least the kit draws for [dict get $device model]"
    }
    if {[dict exists $rules device_step]} {
        set step [dict get $rules device_step]
        foreach {what value} [list "finger width" $w length $l] {
            if {$value % $step} {
                error "$command: $what [um $value] um is no multiple of $step nm; the kit's device generator grows each side from the centre, so it draws only even steps of the grid"
            }
        }
    }
    if {[dict exists $rules finger_fine_below]} {
        set below [dict get $rules finger_fine_below]
        set step [dict get $rules finger_fine_step]
        if {$w < $below && $w % $step} {
            error "$command: a finger of [um $w] um is under [um $below] um and no multiple of $step nm, which the kit cannot draw"
        }
    }
}

proc lah::um {nanometres} {
    return [format %g [expr {$nanometres / 1000.0}]]
}

# name a unit finger's cell by its device and size
proc lah::unit_name {prim} {
    set model [string map {sky130_fd_pr__ ""} [dict get $prim device model]]
    set w [string map {. p} [um [dict get $prim w]]]
    set l [string map {. p} [um [dict get $prim l]]]
    return "lah_${model}_w${w}_l$l"
}

# give each layer of a table as a LAYER=L/D argument of a probe
proc lah::layer_arguments {layers} {
    set result {}
    dict for {layer pair} $layers {
        lappend result "$layer=[join $pair /]"
    }
    return $result
}

proc lah::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# check a matched primitive's transistor, finger size and dummies
proc lah::unit_finger {command what o} {
    variable largest_dummies
    set device [device_of $command [dict get $o dev]]
    if {[dict get $device class] ni {nmos pmos}} {
        error "$command: device [dict get $o dev] is a [dict get $device class], a $what needs a transistor"
    }
    set w [nm $command -w [dict get $o w]]
    set l [nm $command -l [dict get $o l]]
    set dummies [count $command -dummies [dict get $o dummies] 0 $largest_dummies]
    check_finger $command $device $w $l
    return [list $device $w $l $dummies]
}

# define a matched pair of devices A and B
proc lah::pair {name args} {
    need_kit lah::pair
    variable prims
    variable order
    variable largest_count
    set command "lah::pair $name"
    check_name $command $name
    set o [options $command {dev "" w "" l "" nf "" pattern "" dummies ""} {dev w l nf pattern dummies} $args]

    lassign [unit_finger $command pair $o] device w l dummies
    set nf [count $command -nf [dict get $o nf] 1 $largest_count]
    set row [expand_pattern $command [dict get $o pattern] $nf]

    dict set prims $name [dict create type pair call [dict get $o] device $device \
        w $w l $l nf $nf dummies $dummies row $row]
    lappend order $name
    return $name
}

# define a current mirror of K reference and M output units
proc lah::mirror {name args} {
    need_kit lah::mirror
    variable prims
    variable order
    variable largest_count
    set command "lah::mirror $name"
    check_name $command $name
    set o [options $command {dev "" ratio "" l "" w 1 dummies 1 centroid 0} {dev ratio l} $args centroid]

    lassign [unit_finger $command mirror $o] device w l dummies

    # read the ratio as reference and output units
    set ratio [dict get $o ratio]
    if {![regexp {^([0-9]+):([0-9]+)$} $ratio -> reference output]} {
        error "$command: -ratio must be two whole numbers of units as K:M, such as 1:4, got '$ratio'"
    }
    set reference [count $command "the reference units of -ratio" $reference 1 $largest_count]
    set output [count $command "the output units of -ratio" $output 1 $largest_count]
    set centroid [dict get $o centroid]
    set row [arrange_mirror $command $reference $output $centroid]

    dict set prims $name [dict create type mirror call $o device $device \
        w $w l $l ratio [list $reference $output] centroid $centroid dummies $dummies row $row]
    lappend order $name
    return $name
}

# order a mirror's units, as a palindrome where they must share a centroid
proc lah::arrange_mirror {command reference output centroid} {
    if {!$centroid} {
        return [string repeat R $reference][string repeat O $output]
    }
    if {$reference % 2 && $output % 2} {
        set suggestion [expr {$reference == 1 && $output == 1 ? "ask for 2:2, or build a 1:1 pair with lah::pair" \
            : "ask for [expr {2 * $reference}]:[expr {2 * $output}]"}]
        error "$command: ratio $reference:$output cannot share one centroid in a row, because with an odd number of units on both sides the common centre falls halfway between two units, where an odd number of units cannot balance; $suggestion"
    }

    # put the odd device's spare unit in the centre
    set centre [expr {$reference % 2 ? "R" : ($output % 2 ? "O" : "")}]

    # spread the fewer units evenly over the half row, the output on a tie
    set size [expr {($reference + $output) / 2}]
    if {$reference < $output} {
        lassign {R O} few many
        set count [expr {$reference / 2}]
    } else {
        lassign {O R} few many
        set count [expr {$output / 2}]
    }
    set half [lrepeat $size $many]
    for {set j 0} {$j < $count} {incr j} {
        lset half [expr {int(($j + 0.5) * $size / $count)}] $few
    }
    set half [join $half ""]
    return $half$centre[string reverse $half]
}

# put a tap ring, and a shield ring, around a primitive
proc lah::guard {name args} {
    need_kit lah::guard
    variable prims
    set command "lah::guard $name"
    if {![dict exists $prims $name]} {
        error "$command: no primitive named '$name' was defined before its guard"
    }
    set o [options $command {ring "" net "" shield ""} {ring} $args]
    set prim [dict get $prims $name]
    if {[dict get $prim device class] eq "cap"} {
        error "$command: a capacitor sits in no well of its own, so no guard ring ties it"
    }
    if {[dict exists $prim ring]} {
        error "$command: primitive '$name' has a guard ring already"
    }
    set ring [dict get $o ring]
    if {$ring ni {ntap ptap}} {
        error "$command: -ring must be ntap or ptap, got '$ring'"
    }
    set class [dict get $prim device class]
    set wants [expr {$class eq "pmos" ? "ntap" : "ptap"}]
    if {$ring ne $wants} {
        error "$command: a $class primitive sits in a well that only a $wants ring can tie, not $ring"
    }
    set net [dict get $o net]
    if {$net eq ""} {
        set net [expr {$ring eq "ntap" ? "vdd" : "vss"}]
    }
    check_net $command -net $net $prim
    set rail [dict get {ntap vss ptap vdd} $ring]
    if {$net eq $rail} {
        error "$command: [dict get {ntap an ptap a} $ring] $ring ring on $rail would forward-bias the well's junctions"
    }
    set shield [dict get $o shield]
    if {$shield ne ""} {
        check_net $command -shield $shield $prim
        if {$ring eq "ptap"} {
            error "$command: a ptap ring already taps the substrate, so a shield ring of substrate taps would short to it or add nothing"
        }
        if {$shield eq $net} {
            error "$command: the shield ring must be on another net than the guard ring's $net"
        }
    }
    dict set prims $name ring [dict create type $ring net $net shield $shield call $o]
    return $name
}

proc lah::check_name {command name} {
    variable prims
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "$command: a primitive name must start with a lower-case letter and hold only a-z, 0-9 and _"
    }
    if {[dict exists $prims $name]} {
        error "$command: a primitive named '$name' exists already"
    }
}

proc lah::check_net {command option net prim} {
    if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
        error "$command: $option must be a net name of a-z, 0-9 and _, got '$net'"
    }
    if {$net in [terminal_nets $prim]} {
        error "$command: $option $net is a terminal of the [dict get $prim type] itself"
    }
}

# name the signal nets of a primitive, which no ring may take
proc lah::terminal_nets {prim} {
    set type [dict get $prim type]
    if {$type ni {pair mirror}} {
        return [terminal_nets_$type $prim]
    }
    return [dict get {pair {da db ga gb} mirror {ref out}} $type]
}

# repeat a pattern over the fingers and hold A and B to one centroid
proc lah::expand_pattern {command pattern nf} {
    if {![regexp {^[AB]+$} $pattern]} {
        error "$command: -pattern must hold only A and B, got '$pattern'"
    }
    set a [regexp -all A $pattern]
    set b [regexp -all B $pattern]
    if {$a != $b} {
        error "$command: pattern $pattern has $a A and $b B fingers; a pair needs as many of each"
    }
    if {$nf % $a} {
        error "$command: pattern $pattern has $a fingers of each device, which does not divide -nf $nf"
    }
    lassign [centroids $pattern] ca cb
    if {$ca != $cb} {
        error "$command: pattern $pattern puts the centroid of A at finger [format %g [expr {$ca / 2.0}]] and of B at [format %g [expr {$cb / 2.0}]]; they must agree"
    }
    return [string repeat $pattern [expr {$nf / $a}]]
}

# sum finger positions of each device, doubled to stay whole
proc lah::centroids {row {devices {A B}}} {
    set sums {}
    set counts {}
    foreach device $devices {
        dict set sums $device 0
        dict set counts $device 0
    }
    set index 0
    foreach finger [split $row ""] {
        dict incr sums $finger [expr {2 * $index}]
        dict incr counts $finger
        incr index
    }
    set result {}
    foreach device $devices {
        set n [dict get $counts $device]
        if {$n == 0} {
            lappend result 0.0
        } else {
            lappend result [expr {double([dict get $sums $device]) / $n}]
        }
    }
    return $result
}

# say whether a primitive has a common source port s: a pair, a mirror or a transistor
proc lah::has_source {prim} {
    return [expr {[dict get $prim device class] in {nmos pmos}}]
}

# ports of a primitive in netlist order
proc lah::ports {name} {
    variable prims
    set prim [dict get $prims $name]
    set result [terminal_nets $prim]
    if {[has_source $prim]} {
        lappend result s
    }
    if {[dict exists $prim ring]} {
        set net [dict get $prim ring net]
        if {$net ni $result} {
            lappend result $net
        }
        set shield [dict get $prim ring shield]
        if {$shield ne "" && $shield ni $result} {
            lappend result $shield
        }
    }
    return $result
}

# refuse a list that cannot be built, before anything is written
proc lah::ready {} {
    variable prims
    variable order
    need_kit lah::build
    if {![llength $order]} {
        error "lah::build: the call list defines no primitive"
    }
    foreach name $order {
        set class [dict get $prims $name device class]
        if {$class ne "cap" && ![dict exists $prims $name ring]} {
            error "lah::build: [dict get $prims $name type] $name has no guard ring, so nothing ties its well"
        }
    }
    check_substrate
    variable block
    if {[llength $block]} {
        check_block
    }
}

# hold every p-tap ring and shield of the list to one net
# The p-substrate is one node under every cell of a block, so a p-tap tie on a
# second net shorts it to the first. A tie on s is its primitive's own source,
# so ties on s of two primitives stand on two nets.
proc lah::check_substrate {} {
    variable prims
    variable order
    set nets {}
    set ties {}
    foreach name $order {
        if {![dict exists $prims $name ring]} {
            continue
        }
        set prim [dict get $prims $name]
        set ring [dict get $prim ring]
        set type [dict get $prim type]

        # gather the ring, where it taps the substrate, and the shield
        set found {}
        if {[dict get $ring type] eq "ptap"} {
            lappend found ring [dict get $ring net]
        }
        if {[dict get $ring shield] ne ""} {
            lappend found shield [dict get $ring shield]
        }
        foreach {what net} $found {
            if {$net eq "s" && [has_source $prim]} {
                set key "s of $name"
                lappend ties "$type $name's $what on its own source s"
            } else {
                set key $net
                lappend ties "$type $name's $what on $net"
            }
            if {$key ni $nets} {
                lappend nets $key
            }
        }
    }
    if {[llength $nets] > 1} {
        error "lah::build: p-tap rings and shields tie the p-substrate, which every cell of a block shares, so they must all stand on one net, but this list puts them on [llength $nets] nets: [join $ties {, }]; put every p-tap ring and shield on one net, such as vss"
    }

    # keep every n-well off the substrate's net
    set substrate [lindex $nets 0]
    foreach name $order {
        if {![dict exists $prims $name ring] || [dict get $prims $name ring type] ne "ntap"} {
            continue
        }
        if {[dict get $prims $name ring net] eq $substrate} {
            error "lah::build: [dict get $prims $name type] $name's n-tap ring on $substrate ties its n-well to the p-substrate, which the list's p-tap rings and shields put on $substrate, and would forward-bias the well's junctions"
        }
    }
}

# read a block's sizing parameters from the build folder of the selected kit
proc lah::params {block} {
    variable kit
    set path [built_file lah::params "reads parameters" $block.params.tcl]
    if {![file readable $path]} {
        error "lah::params: no parameters file $path; run the sizing script first (make $block-$kit)"
    }
    return [read_params $path]
}

# name a file of the build folder of the selected kit, such as a block's netlist
proc lah::built {name} {
    return [built_file lah::built "names built files" $name]
}

proc lah::built_file {command doing name} {
    variable kit
    variable folder_of_build
    need_kit $command
    if {![info exists folder_of_build]} {
        error "$command: a call list $doing only while lah::build runs it"
    }
    return [file join $folder_of_build $kit $name]
}

# run a call list on the selected kit and write every cell
proc lah::build {calls folder} {
    variable kit
    variable order
    variable prims
    variable home
    need_kit lah::build
    reset

    # run the whole list before anything is written
    variable folder_of_build [file normalize $folder]
    if {![file readable $calls]} {
        error "lah::build: cannot read call list $calls"
    }
    if {[catch {namespace eval :: [list source $calls]; ready} message options]} {
        reset
        return -options $options $message
    }

    # pick the kit's back end
    if {$kit eq "sky130"} {
        if {[info commands ::sky130::sky130_fd_pr__pfet_01v8_draw] eq ""} {
            error "lah::build: the SKY130 back end runs inside magic with the kit's magicrc"
        }
        source [file join $home magic.tcl]
        set backend lah::magic
    } else {
        source [file join $home klayout.tcl]
        set backend lah::klayout
    }

    # keep a block's primitives apart from the library's own cells
    set out [file normalize [file join $folder $kit]]
    variable block
    set cells_out $out
    if {[llength $block]} {
        set cells_out [file join $out [dict get $block name]]
    }
    set abstracts [file join $cells_out abstracts]
    set gds [file join $cells_out gds]
    file delete -force $abstracts
    file mkdir $abstracts

    # keep magic's cell files apart and fresh
    set start [pwd]
    set cells ""
    if {$kit eq "sky130"} {
        set cells [file join $cells_out mag]
        file delete -force $cells
        file mkdir $cells
        cd $cells
    }

    # place every primitive before any is drawn, so that a refusal while
    # placing leaves no cell, schematic or record behind
    set placed {}
    try {
        foreach name $order {
            puts "lah: placing $name on $kit"

            # draw resistor and capacitor units by their own back-end procedures
            set class [dict get $prims $name device class]
            set kind [expr {$class in {res cap} ? "_$class" : ""}]
            lassign [${backend}::unit$kind [dict get $prims $name] $abstracts] unit abstract
            set plan [place $name $abstract]
            dict set prims $name pins [expr {[dict exists $plan pins] ? [dict get $plan pins] : {}}]
            dict set placed $name [list $kind $unit $plan]
        }
    } on error {message options} {
        cd $start
        file delete -force $abstracts {*}[expr {$cells eq "" ? "" : [list $cells]}]
        return -options $options $message
    }

    file mkdir $gds [file join $out gds]
    try {
        foreach name $order {
            puts "lah: building $name on $kit"
            lassign [dict get $placed $name] kind unit plan
            ${backend}::draw$kind $plan $unit $gds
            set handle [open [file join $cells_out $name.spice] w]
            puts -nonewline $handle [schematic $name]
            close $handle
            record $name [file join $cells_out $name.lah]
            puts "lah: wrote [file join $gds $name.gds], [file join $cells_out $name.spice] and [file join $cells_out $name.lah]"
        }
        if {[llength $block]} {
            build_block $backend $cells_out $out
        }
    } finally {
        cd $start
    }
}

source [file join $lah::home resarray.tcl]
source [file join $lah::home device.tcl]
source [file join $lah::home record.tcl]
source [file join $lah::home check.tcl]
