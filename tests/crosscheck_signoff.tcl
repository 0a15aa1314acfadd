# Hand cross-checks of the array benches after sign-off

# Run as "tclsh tests/crosscheck_signoff.tcl KIT" from the project's root,
# after "signoff run signoff/prims_KIT.toml". For each array bench it takes
# what the bench printed at tt and the netlist it simulated, and hands both to
# the bench's cross-check, which works the figures out again by hand.
set here [file dirname [file normalize [info script]]]
set checks {
    res {cell fb script crosscheck_res.tcl figure tap_err_pct pattern {^(t\d+_err_pct) = (\S+)$}}
    cdac {cell cdac script crosscheck_cdac.tcl figure weight_err_pct_fs pattern {^(\w+_err_pct_fs) = (\S+)$}}
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {sky130 sg13g2}} {
    puts stderr "usage: crosscheck_signoff.tcl sky130|sg13g2"
    exit 2
}
set kit [lindex $argv 0]
set failed 0

dict for {bench check} $checks {
    dict with check {}
    set folder [file join build signoff prims_$kit spec $bench tt]
    set log [file join $folder command.log]
    set netlist [file join $folder cells.spice]
    set record [file join build $kit $cell.lah]
    puts "crosscheck: $bench on $kit from $folder"
    set missing [lmap path [list $log $netlist $record] {
        if {[file readable $path]} continue
        set path
    }]
    if {[llength $missing]} {
        puts "crosscheck: FAIL: $bench on $kit: cannot read [join $missing { or }]"
        set failed 1
        continue
    }

    # take the bench's worst figure and each item's signed figure
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle
    set worst {}
    set items {}
    foreach line $lines {
        if {[regexp "^$figure = (\\S+)$" $line -> value]} {
            set worst $value
        } elseif {[regexp $pattern $line -> name value]} {
            lappend items $name=$value
        }
    }
    if {$worst eq "" || ![llength $items]} {
        puts "crosscheck: FAIL: $bench on $kit: $log holds no $figure or no item figures"
        set failed 1
        continue
    }

    if {[catch {exec [info nameofexecutable] [file join $here $script] $netlist $record $worst {*}$items 2>@1} output]} {
        puts $output
        puts "crosscheck: FAIL: $bench on $kit disagrees with its hand calculation, or could not run"
        set failed 1
        continue
    }
    puts $output
    puts "crosscheck: $bench on $kit agrees with its hand calculation"
}
exit $failed
