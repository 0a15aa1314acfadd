# VGA sizing tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory vga_size_scratch]
set sizer [file join $root design vga size.tcl]
set writer [file join $root lib lah write_netlist.tcl]

# size on a kit into the scratch folder, with changed targets
proc size {kit name args} {
    set params [file join $::scratch $name params.tcl]
    set changes {}
    foreach change $args {
        lappend changes -set $change
    }
    set status [catch {exec tclsh $::sizer $kit -params $params -report [file join $::scratch $name report.txt] {*}$changes 2>@1} output]
    return [list $status $output $params]
}

# read one number that follows a pattern in a report
proc figure {text pattern} {
    if {![regexp $pattern $text -> value]} {
        error "no match for '$pattern'"
    }
    return $value
}

# write a bench around the sized schematic and run ngspice in its own folder
proc simulate {kit name body} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set pdk $::env(PDK_ROOT)
    if {$kit eq "sky130"} {
        set header ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8 vcm=0.7"
        set environment sky130A
    } else {
        file copy -force [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set header ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.param vdd=1.2 vcm=0.4"
        set environment ihp-sg13g2
    }
    set channel [open [file join $folder bench.sp] w]
    puts $channel "* $name, written by vga_size.test\n$header\n.temp 27\n.options num_threads=1\n$body\n.end"
    close $channel
    return [exec env PDK=$environment sh -c "cd [list $folder] && ngspice -b bench.sp" 2>@1]
}

puts "vga_size: refusals"

test small_unit {a string unit below the kit's smallest is refused} -body {
    lassign [size sky130 small unit=50] status output
    list $status [string match "*a unit of 50 ohm is below the smallest drawable unit*101.65 ohm*" $output]
} -result {1 1}

test unknown_target {a target the script lacks is refused} -body {
    lassign [size sg13g2 unknown gain_bandwidth=1e8] status output
    list $status [string match "*-set names no target 'gain_bandwidth'*" $output]
} -result {1 1}

test low_margin {an unreachable phase margin is refused with the corner} -body {
    lassign [size sg13g2 margin cload=20e-12] status output
    list $status [string match "*targets cannot be met*phase margin * degrees at tt, below 60*" $output]
} -result {1 1}

test one_degree {a margin target just above the model's figure is refused, just below is met} -body {
    lassign [size sg13g2 plain] status output
    set least [expr {min([figure $output {at tt, ss_cold and ff_cold: ([0-9.]+),}], \
        [figure $output {at tt, ss_cold and ff_cold: [0-9.]+, ([0-9.]+) and}], \
        [figure $output {at tt, ss_cold and ff_cold: [0-9.]+, [0-9.]+ and ([0-9.]+) degrees}])}]
    lassign [size sg13g2 above pm_min=[expr {$least + 0.1}]] above
    lassign [size sg13g2 below pm_min=[expr {$least - 0.1}]] below
    list $status $above $below
} -result {0 1 0}

test missing_lock {a missing corner file is refused} -body {
    set copy [file join $scratch copy]
    file delete -force $copy
    file mkdir [file join $copy design vga] [file join $copy signoff]
    foreach path {design/vga/size.tcl design/vga/model.tcl} {
        file copy [file join $root $path] [file join $copy $path]
    }
    file link -symbolic [file join $copy lib] [file join $root lib]
    file link -symbolic [file join $copy characterisation] [file join $root characterisation]
    set status [catch {exec tclsh [file join $copy design vga size.tcl] sg13g2 -params [file join $copy p.tcl] 2>@1} output]
    list $status [string match "*cannot read the corners from*vga_sg13g2.limits.toml*" $output]
} -result {1 1}

puts "vga_size: the printed fault shift against a hand calculation"

foreach kit {sky130 sg13g2} {
    test fault_shift_$kit "step 6 with unit 12 drawn 50 % longer on $kit, from the printed unit values" -body {
        lassign [size $kit shift_$kit] status output
        set unit [figure $output {L [0-9.]+ um, ([0-9.]+) ohm and}]
        set long [figure $output {long unit \(L x 1.5\) ([0-9.]+) ohm}]
        set printed [figure $output {units 12 to 15: worst at unit 12, step 6 at ([0-9.]+) dB}]
        # taps 15 and 11 from vin, unit 12 above tap 11 and below tap 15
        set g5 [expr {(82 * $unit) / (14 * $unit + $long)}]
        set g6 [expr {(85 * $unit + $long) / (11 * $unit)}]
        set hand [expr {20 * log10($g6 / $g5)}]
        puts "vga_size: $kit step 6 with unit 12 long, [format %.4f $hand] dB by hand, $printed dB printed"
        expr {abs($hand - $printed) < 0.0015}
    } -result 1
}

puts "vga_size: gm1, phase margin and noise against ngspice runs of the sized schematic"

foreach kit {sky130 sg13g2} vcm {0.7 0.4} {
    lassign [size $kit $kit] status report params
    set netlist [file join $scratch $kit vga.spice]
    exec tclsh $writer $kit [file join $root design vga vga.sp] $params $netlist

    test gm1_$kit "gm1 of the sized pair within 10 % of the sizing report on $kit" -body {
        set pair [lsearch -all -inline -regexp [split [read [open $netlist]] \n] {^Xin_[ab] }]
        set tail [figure $report {Targets: [^\n]*, tail ([0-9.]+) uA}]
        set output [simulate $kit gm1_$kit "[join $pair \n]\nItail 0 tail ${tail}u\nVdd vdd 0 {vdd}\nVa da 0 0.3\nVx x1 0 0.3\nVcm vcm 0 {vcm}\nVinn vinn 0 dc {vcm} ac 1\n.control\nop\nac lin 1 1e3 1e3\nlet gm1 = 2 * abs(real(va#branch))\nprint gm1\n.endc"]
        set simulated [figure $output {gm1 = ([-+.0-9e]+)}]
        set sized [expr {[figure $report {gm1 mS\s+gm2 mS[^\n]*\n\s+tt\s+([0-9.]+)}] * 1e-3}]
        puts "vga_size: $kit gm1 [format %.4g $simulated] S simulated, [format %.4g $sized] S sized"
        expr {abs($simulated / $sized - 1) < 0.1}
    } -result 1

    test pm_$kit "phase margin at code 0 within 15 degrees of the sizing report on $kit" -body {
        set output [simulate $kit pm_$kit ".include $netlist\nVdd vdd 0 {vdd}\nVss vss 0 0\nIb vdd ibias 10u\nVcm vcm 0 {vcm}\nVin vin 0 {vcm}\nXdut vin vout vfb vcm ibias vdd 0 0 0 0 0 0 vdd vss vga\nCl vout 0 2p\nLb vout vfb 1e9\nCb vfb inj 1\nVinj inj 0 dc 0 ac 1\n.control\nac dec 100 1k 1g\nlet t = -v(vout) / v(vfb)\nlet tdb = db(t)\nlet ph = 180 + 180 * cph(t) / pi\nmeas ac pm find ph when tdb=0\n.endc"]
        set simulated [figure $output {pm\s+=\s+([-+.0-9e]+)}]
        set sized [figure $report {\n\s+tt\s+[0-9.]+\s+[0-9.]+\s+[0-9]+\s+[0-9.]+\s+([0-9.]+)}]
        puts "vga_size: $kit phase margin [format %.1f $simulated] degrees simulated, $sized sized"
        expr {abs($simulated - $sized) < 15}
    } -result 1

    test noise_$kit "input noise at code 6 within 20 % of the sizing report on $kit" -body {
        set output [simulate $kit noise_$kit ".include $netlist\nVdd vdd 0 {vdd}\nVss vss 0 0\nIb vdd ibias 10u\nVcm vcm 0 {vcm}\nVin vin 0 dc {vcm} ac 1\nXdut vin vout vout vcm ibias 0 0 0 0 0 0 vdd vdd vss vga\nCl vout 0 2p\n.control\nnoise v(vout) vin dec 10 1e5 1e7\nsetplot noise1\nlet vn = inoise_spectrum\[10\]\nprint frequency\[10\] vn\n.endc"]
        if {[figure $output {frequency\[10\] = ([-+.0-9e]+)}] != 1e6} {
            error "the noise run's eleventh point is not at 1 MHz"
        }
        set simulated [expr {[figure $output {\nvn = ([-+.0-9e]+)}] * 1e9}]
        set sized [figure $report {Noise at 1 MHz[^\n]*\n[^\n]*\n\s+tt(?:\s+[0-9.]+){7}\s+([0-9.]+)}]
        puts "vga_size: $kit noise [format %.2f $simulated] nV/rtHz simulated, $sized sized"
        expr {abs($simulated / $sized - 1) < 0.2}
    } -result 1
}

cleanupTests
