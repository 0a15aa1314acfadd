# VGA sizing

# Run as "tclsh design/vga/size.tcl KIT ?-params FILE? ?-report FILE? ?-set KEY=VALUE ...?"
# from the project's root. It writes the parameters that lah::netlist reads
# and prints the sizing report. -set changes a target, for studies and tests.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require lah
source [file join $here model.tcl]
source [file join $root characterisation lookup.tcl]

# stop with a message that names the target
proc refuse {message} {
    puts stderr "size.tcl: $message"
    exit 1
}

if {[llength $argv] < 1 || [lindex $argv 0] ni {sky130 sg13g2}} {
    refuse "usage: size.tcl sky130|sg13g2 ?-params FILE? ?-report FILE? ?-set KEY=VALUE ...?"
}
set kit [lindex $argv 0]
set params_path [file join $root build $kit vga.params.tcl]
set report_path ""
set changes {}
foreach {option value} [lrange $argv 1 end] {
    switch -- $option {
        -params { set params_path $value }
        -report { set report_path $value }
        -set {
            if {![regexp {^([a-z_0-9]+)=(.+)$} $value -> key number]} {
                refuse "-set takes KEY=VALUE, got '$value'"
            }
            lappend changes $key $number
        }
        default { refuse "unknown option '$option'" }
    }
}

# design targets, the same on both kits unless a kit names its own
set targets [dict create \
    gbw 125e6 cc 1.0e-12 cload 2e-12 pm_min 60.0 \
    i_tail 120e-6 i_out 220e-6 i_diode 20e-6 ibias 10e-6 \
    gains {1.0 1.4125 1.9953 2.8184 3.9811 5.6234 7.9433} step_bound 0.12 unit 104 \
    swing 0.2 ron_max 300 \
    in_w 5 in_l 0.5 load_dev nfet_01v8_lvt load_w 6 load_l 2 load_units 2 load_area_min 16 \
    tail_l 1 tail_gm_id 10 bias_l 1 bias_gm_id 12 drive_w 5 drive_l 0.5 pair_margin_min 0.2 \
    rz_w 1.41 rz_factor 1.4 cc_side 10 fb_w 5.73 fb_rows 4 finger_max 20]
set kit_targets [dict create \
    sky130 {vcm 0.70 sw_dev nfet_01v8_lvt in_w 10 load_w 8} \
    sg13g2 {vcm 0.40 sw_dev nfet_01v8_lvt rz_w 1 cc_side 8.17 fb_w 4 tail_gm_id 20 tail_l 0.5 finger_max 10 gbw 115e6 rz_factor 2.0 load_w 8 load_l 1 load_units 4}]
set targets [dict merge $targets [dict get $kit_targets $kit]]
foreach {key value} $changes {
    if {![dict exists $targets $key]} {
        refuse "-set names no target '$key'; targets: [join [lsort [dict keys $targets]] {, }]"
    }
    dict set targets $key $value
}
dict with targets {}

set report {}
proc say {line} {
    global report
    puts $line
    lappend report $line
}

# read the corners of the locked limits
proc read_corners {path} {
    if {![file readable $path]} {
        refuse "cannot read the corners from $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result [dict create]
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {![dict exists $current name]} {
                    refuse "$path has a corner with no name"
                }
                dict set result [dict get $current name] $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
        } elseif {$inside && [regexp {^([a-z_]+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    foreach name {tt ss_hot ss_cold ff_cold} {
        if {![dict exists $result $name]} {
            refuse "$path has no corner $name"
        }
        foreach key {process vdd temp} {
            if {![dict exists $result $name $key]} {
                refuse "corner $name of $path has no $key"
            }
        }
    }
    return $result
}

# name the ngspice header of a corner's passives
proc passive_header {kit corner} {
    set pdk $::env(PDK_ROOT)
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : ""}]
    if {$kit eq "sky130"} {
        set section [dict get {"" tt high hh low ll} $res]
        return ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $section"
    }
    set suffix [dict get {"" typ wcs wcs bcs bcs} $res]
    return ".lib cornerRES.lib res_$suffix\n.lib cornerCAP.lib cap_$suffix"
}

# simulate the passive units at one corner: resistances and capacitances
#
# Each resistor is read from a 1 mV operating point, its capacitance to the
# body from the current into both ends driven together at 1 MHz, and the MIM
# unit from the current through it at 1 MHz.
proc simulate_passives {kit name corner devices folder} {
    file mkdir $folder
    set lines [list "* VGA passive units at $name, written by size.tcl" [passive_header $kit $corner] \
        ".temp [dict get $corner temp]" ".options num_threads=1"]
    set prints {}
    set ac {}
    foreach {label line kind} $devices {
        lassign [lah::netlist_device "size.tcl $label" $line] instance
        set words [lrange [regexp -all -inline {\S+} $instance] 1 end]
        if {$kind eq "res"} {
            lappend lines "Vr_$label r_$label 0 dc 1m" "Xr_$label r_$label 0 0 [join [lrange $words 2 end]]"
            lappend lines "Vc_$label c_$label 0 dc 0 ac 1" "Xc_$label c_$label c_$label 0 [join [lrange $words 2 end]]"
            lappend prints "let ohms_$label = 1m / abs(vr_$label#branch)" "print ohms_$label"
            lappend ac "let farads_$label = abs(imag(vc_$label#branch)) / (2 * pi * 1meg)" "print farads_$label"
        } else {
            lappend lines "Vc_$label c_$label 0 dc 0 ac 1" "Xc_$label c_$label 0 [join [lrange $words 2 end]]"
            lappend ac "let farads_$label = abs(imag(vc_$label#branch)) / (2 * pi * 1meg)" "print farads_$label"
        }
    }
    lappend lines ".control" "op" {*}$prints "ac lin 1 1meg 1meg" {*}$ac "quit 0" ".endc" ".end"
    set deck [file join $folder passives_$name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    if {$kit eq "sg13g2"} {
        file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    }
    set env_pdk [expr {$kit eq "sg13g2" ? "ihp-sg13g2" : "sky130A"}]
    if {[catch {exec env PDK=$env_pdk sh -c "cd [list $folder] && ngspice -b [file tail $deck]" 2>@1} output]} {
        refuse "the ngspice run of the passive units at $name failed:\n$output"
    }
    set values [dict create]
    foreach {label line kind} $devices {
        foreach key [expr {$kind eq "res" ? {ohms farads} : {farads}}] {
            if {![regexp "\n${key}_$label = (\[-+.0-9eE\]+)" "\n$output" -> value]} {
                refuse "the ngspice run of the passive units at $name printed no ${key}_$label"
            }
            dict set values $label $key $value
        }
    }
    return $values
}

# round up to a step
proc tcl::mathfunc::round_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# format a length in um on 10 nm
proc length {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# look a device up by its current density, with a clear message out of range
proc device {corner call l id w} {
    global kit
    set model [dict get [lah::device_of size.tcl $call] model]
    set lnm [expr {round($l * 1000)}]
    if {[catch {gmid::at $kit $corner $model $lnm id_w [expr {$id / $w}]} point]} {
        refuse "$call $w/$l um at [format %.3g $id] A at $corner: $point"
    }
    dict set point gm [expr {[dict get $point gm_id] * $id}]
    dict set point gds [expr {[dict get $point gds_id] * $id}]
    dict set point cgg [expr {[dict get $point cgg_w] * $w}]
    dict set point cdd [expr {[dict get $point cdd_w] * $w}]
    dict set point noise [expr {([dict get $point sid_th_w] + [dict get $point sid_fl_w]) * $w}]
    dict set point flicker [expr {[dict get $point sid_fl_w] * $w}]
    dict set point vdsat [expr {2.0 / [dict get $point gm_id]}]
    return $point
}

# find the width that gives a gm/Id at a current
proc width_for {corner call l id gm_id} {
    global kit
    set model [dict get [lah::device_of size.tcl $call] model]
    if {[catch {gmid::at $kit $corner $model [expr {round($l * 1000)}] gm_id $gm_id} point]} {
        refuse "$call at L $l um cannot reach gm/Id $gm_id: $point"
    }
    return [expr {$id / [dict get $point id_w]}]
}

lah::kit $kit
gmid::load $kit
set corners [read_corners [file join $root signoff vga_$kit.limits.toml]]
set folder [file join [file dirname [file normalize $params_path]] size]
say "VGA sizing report on $kit, written by design/vga/size.tcl (make vga)"
say ""
say [format "Targets: GBW %g MHz with Cc %g pF, tail %g uA, second stage %g uA, load %g pF, phase margin %g degrees at code 0, unit %g ohm, switches %g ohm at their worst corner, vcm %.2f V" \
    [expr {$gbw / 1e6}] [expr {$cc * 1e12}] [expr {$i_tail * 1e6}] [expr {$i_out * 1e6}] [expr {$cload * 1e12}] $pm_min $unit $ron_max $vcm]
say ""

# choose the string
if {[catch {lah::choose_string size.tcl $gains $step_bound} string]} {
    refuse $string
}
set units [dict get $string units]
set taps [dict get $string taps]
if {[catch {lah::resistor_unit "size.tcl string unit" [lah::device_of size.tcl res_high_po] $fb_w $unit} chosen]} {
    refuse $chosen
}
lassign $chosen fb_model fb_wnm fb_lnm
set fb_l [lah::um $fb_lnm]

# choose Cc's units and the first-stage transconductance
set probe [simulate_passives $kit tt [dict get $corners tt] [list \
    cc "Xcc a b cap_mim_m3_1 w=$cc_side l=$cc_side" cap] $folder]
set cc_units [expr {max(1, round($cc / [dict get $probe cc farads]))}]
set cc_real [expr {$cc_units * [dict get $probe cc farads]}]
set gm1_target [expr {2 * acos(-1) * $gbw * $cc_real}]

# size the input pair for gm1 at half the tail current
set i1 [expr {$i_tail / 2.0}]
set in_total [width_for tt pfet_01v8_lvt $in_l $i1 [expr {$gm1_target / $i1}]]
set in_nf [expr {max(2, int(round_up($in_total / $in_w / 2.0, 1)) * 2)}]

# size the tail, bias and load
set tail_total [width_for tt pfet_01v8 $tail_l $i_diode $tail_gm_id]
set tail_ref [expr {int(round_up($tail_total / double($finger_max), 1))}]
set tail_w [expr {round_up($tail_total / $tail_ref, 0.5)}]
set tail_out [expr {$tail_ref * int(round($i_tail / $i_diode))}]
set source_units [expr {$tail_ref * int(round($i_out / $i_diode))}]
set bias_w [expr {round_up([width_for tt nfet_01v8 $bias_l $ibias $bias_gm_id], 0.5)}]
set bias_ref 1
set bias_out [expr {int(round($i_diode / $ibias))}]
if {$load_units * $load_w * $load_l < $load_area_min} {
    refuse "the first-stage load has [expr {$load_units * $load_w * $load_l}] um2 of gate per side, below $load_area_min um2"
}

# match the drive's Vgs to the load's, so that x1 sits at da with no systematic offset
set load_tt [device tt $load_dev $load_l $i1 [expr {$load_units * $load_w}]]
set drive_model [dict get [lah::device_of size.tcl $load_dev] model]
if {[catch {gmid::at $kit tt $drive_model [expr {round($drive_l * 1000)}] vgs [dict get $load_tt vgs]} matched]} {
    refuse "the drive cannot take the load's Vgs: $matched"
}
set drive_total [expr {$i_out / [dict get $matched id_w]}]
set drive_nf [expr {max(1, int(round($drive_total / $drive_w)))}]

# size the switches at their worst corner
set ron_w 0.0
foreach name {tt ss_hot ss_cold ff_cold} {
    set ron_w [expr {max($ron_w, [dict get [gmid::switch $kit $name] ron_w])}]
}
set sw_l [lah::um [dict get [lah::device_of size.tcl $sw_dev] lmin]]
set sw_total [expr {double($ron_w) / $ron_max}]
set sw_nf [expr {int(round_up($sw_total / double($finger_max), 1))}]
set sw_w [expr {round_up($sw_total / $sw_nf, 0.5)}]

# set Rz for a zero near the output pole
set drive_tt [device tt $load_dev $drive_l $i_out [expr {$drive_nf * $drive_w}]]
set source_tt [device tt pfet_01v8 $tail_l $i_out [expr {$source_units * $tail_w}]]
set c_out [expr {$cload + [dict get $drive_tt cdd] + [dict get $source_tt cdd]}]
set rz_target [expr {$rz_factor * (1.0 + $c_out / $cc_real) / [dict get $drive_tt gm]}]
if {[catch {lah::resistor_unit "size.tcl Rz" [lah::device_of size.tcl res_high_po] $rz_w $rz_target} chosen]} {
    refuse $chosen
}
set rz_l [lah::um [lindex $chosen 2]]

# simulate the passives at every corner
set passives [dict create]
dict for {name corner} $corners {
    dict set passives $name [simulate_passives $kit $name $corner [list \
        fb "Xfb a b res_high_po w=$fb_w l=$fb_l" res \
        long "Xlong a b res_high_po w=$fb_w l=[length [expr {1.5 * $fb_l}]]" res \
        rz "Xrz a b res_high_po w=$rz_w l=$rz_l" res \
        cc "Xcc a b cap_mim_m3_1 w=$cc_side l=$cc_side" cap] $folder]
}

# evaluate the small-signal model at one corner and one code
proc evaluate {name code} {
    global corners passives units taps kit
    global in_l in_w in_nf i_tail i1 tail_l tail_w tail_out source_units i_out i_diode
    global load_dev load_l load_w load_units drive_l drive_w drive_nf sw_w sw_l sw_nf cc_units cload
    set pass [dict get $passives $name]
    set pair [device $name pfet_01v8_lvt $in_l $i1 [expr {$in_nf * $in_w}]]
    set tail [device $name pfet_01v8 $tail_l $i_tail [expr {$tail_out * $tail_w}]]
    set load [device $name $load_dev $load_l $i1 [expr {$load_units * $load_w}]]
    set drive [device $name $load_dev $drive_l $i_out [expr {$drive_nf * $drive_w}]]
    set source [device $name pfet_01v8 $tail_l $i_out [expr {$source_units * $tail_w}]]
    set switch [gmid::switch $kit $name]
    set ron [expr {[dict get $switch ron_w] / ($sw_w * $sw_nf)}]
    set cj [expr {[dict get $switch cj_w] * $sw_w * $sw_nf}]

    set amp [dict create \
        gm1 [dict get $pair gm] gds1 [dict get $pair gds] gds_tail [dict get $tail gds] \
        gm_load [dict get $load gm] gds_load [dict get $load gds] \
        gm2 [dict get $drive gm] gds2 [dict get $drive gds] gds_source [dict get $source gds] \
        rz [dict get $pass rz ohms] cc [expr {$cc_units * [dict get $pass cc farads]}] \
        c_tail [expr {[dict get $tail cdd] + 2 * [dict get $pair cdd]}] \
        c_da [expr {[dict get $pair cdd] + [dict get $load cdd] + 2 * [dict get $load cgg]}] \
        c_x1 [expr {[dict get $pair cdd] + [dict get $load cdd] + [dict get $drive cgg]}] \
        c_x1_out 0.0 \
        c_out [expr {[dict get $drive cdd] + [dict get $source cdd]}] \
        c_load $cload]
    set net [dict create units $units taps $taps tap [lindex $taps $code] \
        ohms [dict get $pass fb ohms] farads [dict get $pass fb farads] \
        ron $ron coff $cj cin [expr {[dict get $pair cgg] + 7 * $cj}]]
    return [list $amp $net [dict create pair $pair tail $tail load $load drive $drive source $source ron $ron cj $cj]]
}

# work out every corner: loop at code 0, bandwidth at code 6, headroom
set results [dict create]
say "Corners"
say [format "  %-8s %7s %7s %6s %8s %9s %8s %8s" corner "gm1 mS" "gm2 mS" "ron" "ugf MHz" "pm deg" "bw MHz" "dc loop"]
foreach name {tt ss_hot ss_cold ff_cold} {
    lassign [evaluate $name 0] amp net parts
    set loop [vga::margin $amp $net]
    lassign [evaluate $name 6] amp6 net6
    set bandwidth [vga::closed_bandwidth $amp6 $net6]
    dict set results $name [dict create amp $amp net $net parts $parts loop $loop bw $bandwidth]
    say [format "  %-8s %7.3f %7.3f %6.0f %8.1f %9.1f %8.2f %8.0f" $name [expr {[dict get $amp gm1] * 1e3}] \
        [expr {[dict get $amp gm2] * 1e3}] [dict get $parts ron] [expr {[dict get $loop ugf] / 1e6}] \
        [dict get $loop pm] [expr {$bandwidth / 1e6}] [dict get $loop dc]]
}
say ""

# list the poles and zeros that set the phase margin
say "Poles and zeros, MHz (approximate forms; the margin above is from the whole model)"
say [format "  %-8s %9s %9s %9s %9s %9s %9s %9s" corner dominant output "Rz pole" "null z" mirror "mirror z" feedback]
foreach name {tt ss_hot ss_cold ff_cold} {
    set amp [dict get $results $name amp]
    set net [dict get $results $name net]
    dict with amp {}
    set two_pi [expr {2 * acos(-1)}]
    set r1 [expr {1.0 / ($gds1 + $gds_load)}]
    set r2 [expr {1.0 / ($gds2 + $gds_source)}]
    set c2 [expr {$c_out + $c_load + [dict get $net units] * [dict get $net farads] / 3.0}]
    set dominant [expr {1.0 / ($two_pi * $r1 * $gm2 * $r2 * $cc)}]
    set output [expr {$gm2 * $cc / ($two_pi * ($c_x1 * $c2 + $cc * ($c_x1 + $c2)))}]
    set rz_pole [expr {1.0 / ($two_pi * $rz * $c_x1)}]
    set null [expr {1.0 / ($two_pi * $cc * ($rz - 1.0 / $gm2))}]
    set mirror [expr {($gm_load + $gds_load) / ($two_pi * $c_da)}]
    set tap [dict get $net tap]
    set total [dict get $net units]
    set r_tap [expr {[dict get $net ohms] * $tap * ($total - $tap) / double($total)}]
    set feedback [expr {1.0 / ($two_pi * ($r_tap + [dict get $net ron]) * [dict get $net cin])}]
    say [format "  %-8s %9.4f %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f" $name [expr {$dominant / 1e6}] \
        [expr {$output / 1e6}] [expr {$rz_pole / 1e6}] [expr {$null / 1e6}] [expr {$mirror / 1e6}] \
        [expr {2 * $mirror / 1e6}] [expr {$feedback / 1e6}]]
}
say "  A positive null zero lies in the left half-plane."
say ""

# refer each noise source to vin at code 6
set boltzmann 1.380649e-23
say "Noise at 1 MHz, code 6, referred to vin, nV/rtHz"
say [format "  %-8s %7s %7s %7s %7s %7s %7s %7s %7s" corner pair load stage2 "op-amp" "R in" "R fb" switch total]
foreach name {tt ss_hot ss_cold ff_cold} {
    set parts [dict get $results $name parts]
    set amp [dict get $results $name amp]
    set pass [dict get $passives $name]
    set kelvin [expr {[dict get $corners $name temp] + 273.15}]
    set gm1 [dict get $amp gm1]
    set gain1 [expr {$gm1 / ([dict get $amp gds1] + [dict get $amp gds_load])}]
    set n6 [lindex $taps 6]
    set refer [expr {double($units) / ($units - $n6)}]
    set pair [expr {2 * [dict get $parts pair noise] / $gm1 ** 2}]
    set load [expr {2 * [dict get $parts load noise] / $gm1 ** 2}]
    set stage2 [expr {([dict get $parts drive noise] + [dict get $parts source noise]) / ([dict get $amp gm2] * $gain1) ** 2}]
    set opamp [expr {($pair + $load + $stage2) * $refer ** 2}]
    set unit_ohms [dict get $pass fb ohms]
    set r_in [expr {4 * $boltzmann * $kelvin * $n6 * $unit_ohms}]
    set r_fb [expr {4 * $boltzmann * $kelvin * ($units - $n6) * $unit_ohms * (double($n6) / ($units - $n6)) ** 2}]
    set switch [expr {4 * $boltzmann * $kelvin * [dict get $parts ron] * $refer ** 2}]
    set total [expr {$opamp + $r_in + $r_fb + $switch}]
    dict set results $name noise [expr {sqrt($total) * 1e9}]
    set row [list $name]
    foreach value [list [expr {$pair * $refer ** 2}] [expr {$load * $refer ** 2}] [expr {$stage2 * $refer ** 2}] $opamp $r_in $r_fb $switch $total] {
        lappend row [expr {sqrt($value) * 1e9}]
    }
    say [format "  %-8s %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f %7.2f" {*}$row]
}
set pair_tt [dict get $results tt parts pair]
set flicker_share [expr {[dict get $pair_tt flicker] / [dict get $pair_tt noise]}]
say [format "  Flicker is %.0f %% of the pair's noise power at tt. The tail's noise is common-mode and left out." \
    [expr {100 * $flicker_share}]]
say ""

# count the supply current from the branch currents
set idd [expr {$i_tail + $i_out + $i_diode + $ibias}]
say [format "Supply current %.0f uA: tail %.0f, second stage %.0f, bias diode %.0f, reference %.0f (mirror ratios)" \
    [expr {$idd * 1e6}] [expr {$i_tail * 1e6}] [expr {$i_out * 1e6}] [expr {$i_diode * 1e6}] [expr {$ibias * 1e6}]]
say ""

# hold each corner's headroom, with vdsat taken as 2 Id / gm
say "Headroom, V (margin over vdsat; negative fails, and the input pair needs $pair_margin_min V)"
say [format "  %-8s %6s %7s %7s %7s %7s %7s %7s" corner vdd "vsg in" tail "pair sd" "x1" "out lo" "out hi"]
set short {}
foreach name {tt ss_hot ss_cold ff_cold} {
    set parts [dict get $results $name parts]
    set supply [dict get $corners $name vdd]
    set pair [dict get $parts pair]
    set vsg [dict get $pair vgs]
    set tail_node [expr {$vcm + $vsg}]
    set tail_margin [expr {$supply - $tail_node - [dict get $parts tail vdsat]}]
    set da [dict get $parts load vgs]
    set pair_margin [expr {$tail_node - $da - [dict get $pair vdsat]}]
    set x1 [dict get $parts drive vgs]
    set low [expr {$vcm - $swing - [dict get $parts drive vdsat]}]
    set high [expr {$supply - $vcm - $swing - [dict get $parts source vdsat]}]
    say [format "  %-8s %6.2f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f" $name $supply $vsg $tail_margin $pair_margin $x1 $low $high]
    foreach {what value least} [list tail $tail_margin 0 "input pair" $pair_margin $pair_margin_min \
            "output low" $low 0 "output high" $high 0] {
        if {$value < $least} {
            lappend short "$what at $name ([format %.3f $value] V, below $least V)"
        }
    }
}
say ""

# find how far one unit 50 % longer moves each step, for every position
proc steps_of {ohms} {
    global taps
    set total [::tcl::mathop::+ {*}$ohms]
    set gains {}
    foreach tap $taps {
        set below [::tcl::mathop::+ {*}[lrange $ohms 0 $tap-1]]
        lappend gains [expr {($total - $below) / $below}]
    }
    set steps {}
    foreach low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        lappend steps [expr {20 * log10($high / $low)}]
    }
    return $steps
}

set pass [dict get $passives tt]
set nominal [steps_of [lrepeat $units [dict get $pass fb ohms]]]
say [format "String: %d units of %s, W %s um, L %s um, %.2f ohm and %.2f fF to the body at tt; long unit (L x 1.5) %.2f ohm" \
    $units $fb_model $fb_w $fb_l [dict get $pass fb ohms] [expr {[dict get $pass fb farads] * 1e15}] [dict get $pass long ohms]]
say "  taps at [join $taps {, }] units from vin, worst rounding error of a step [format %.3f [dict get $string error]] dB"
say "  steps 1 to 6 at tt: [join [lmap value $nominal {format %.3f $value}] {, }] dB"
say "One unit 50 % longer, by position (units counted from vin), worst step at tt:"
set bounds [concat 0 [lsort -integer $taps] $units]
foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
    set worst_shift 0.0
    set worst ""
    for {set j [expr {$from + 1}]} {$j <= $to} {incr j} {
        set ohms [lrepeat $units [dict get $pass fb ohms]]
        lset ohms $j-1 [dict get $pass long ohms]
        set index 1
        foreach step [steps_of $ohms] reference $nominal {
            if {abs($step - $reference) > $worst_shift} {
                set worst_shift [expr {abs($step - $reference)}]
                set worst [list $j $index $step]
            }
            incr index
        }
    }
    lassign $worst j index step
    say [format "  units %2d to %2d: worst at unit %2d, step %d at %.3f dB (%+.3f)" [expr {$from + 1}] $to $j $index $step [expr {$step - [lindex $nominal $index-1]}]]
}
say ""

# hold the targets
set problems $short
foreach name {tt ss_cold ff_cold} {
    set pm [dict get $results $name loop pm]
    if {$pm < $pm_min} {
        lappend problems "phase margin [format %.1f $pm] degrees at $name, below $pm_min"
    }
}
set summary [format "Phase margin at tt, ss_cold and ff_cold: %.1f, %.1f and %.1f degrees (target %g)" \
    [dict get $results tt loop pm] [dict get $results ss_cold loop pm] [dict get $results ff_cold loop pm] $pm_min]
say $summary

# name every size
set sizes [dict create vcm $vcm ibias $ibias units $units taps $taps \
    in_w $in_w in_l $in_l in_nf $in_nf \
    tail_w $tail_w tail_l $tail_l tail_ref $tail_ref tail_out $tail_out source_units $source_units \
    load_dev $load_dev load_w $load_w load_l $load_l load_units $load_units \
    bias_w $bias_w bias_l $bias_l bias_ref $bias_ref bias_out $bias_out \
    drive_w $drive_w drive_l $drive_l drive_nf $drive_nf \
    rz_w $rz_w rz_l $rz_l cc_w $cc_side cc_l $cc_side cc_units $cc_units \
    fb_w $fb_w fb_l $fb_l fb_units $units fb_taps $taps fb_unit $unit fb_gains $gains fb_rows $fb_rows \
    sw_w [format %g $sw_w] sw_l $sw_l sw_nf $sw_nf]
proc model {call} {
    return [dict get [lah::device_of size.tcl $call] model]
}
say "Sizes (um)"
say [format "  input pair    %d + %d fingers of %s/%s %s, gm1 %.3f mS for %.3f mS" $in_nf $in_nf $in_w $in_l [model pfet_01v8_lvt] \
    [expr {[dict get $results tt amp gm1] * 1e3}] [expr {$gm1_target * 1e3}]]
say [format "  tail          %d:%d of %g/%s %s, %.0f uA" $tail_ref $tail_out $tail_w $tail_l [model pfet_01v8] [expr {$i_tail * 1e6}]]
say [format "  load          %d:%d of %s/%s %s, %g um2 per side" $load_units $load_units $load_w $load_l [model $load_dev] [expr {$load_units * $load_w * $load_l}]]
say [format "  drive         %d fingers of %s/%s %s, gm2 %.3f mS at %.0f uA" $drive_nf $drive_w $drive_l [model $load_dev] \
    [expr {[dict get $results tt amp gm2] * 1e3}] [expr {$i_out * 1e6}]]
say [format "  source        %d units of %g/%s %s" $source_units $tail_w $tail_l [model pfet_01v8]]
say [format "  bias          1:%d of %s/%s %s" $bias_out $bias_w $bias_l [model nfet_01v8]]
say [format "  Rz            %s/%s %s, %.0f ohm for %.0f ohm" $rz_w $rz_l [model res_high_po] [dict get $passives tt rz ohms] $rz_target]
say [format "  Cc            %d units of %s x %s %s, %.3f pF" $cc_units $cc_side $cc_side [model cap_mim_m3_1] [expr {$cc_real * 1e12}]]
set worst_ron tt
foreach name {ss_hot ss_cold ff_cold} {
    if {[dict get $results $name parts ron] > [dict get $results $worst_ron parts ron]} {
        set worst_ron $name
    }
}
say [format "  switches      %d x %g/%s %s, %.0f ohm at tt and %.0f ohm at %s, the worst corner" $sw_nf $sw_w $sw_l [model $sw_dev] \
    [dict get $results tt parts ron] [dict get $results $worst_ron parts ron] $worst_ron]
say [format "  vcm           %.2f V" $vcm]

if {[llength $problems]} {
    refuse "the targets cannot be met: [join $problems {; }]"
}

# write the parameters and the report
file mkdir [file dirname $params_path]
set channel [open $params_path w]
puts $channel "# VGA sizes on $kit, written by design/vga/size.tcl"
puts $channel "return \[dict create \\"
dict for {key value} $sizes {
    puts $channel "    $key [list $value] \\"
}
puts $channel "\]"
close $channel
if {$report_path ne ""} {
    file mkdir [file dirname $report_path]
    set channel [open $report_path w]
    puts $channel [join $report \n]
    close $channel
}
