# README size limits against the code

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require lah

# read the markdown table whose header row starts with the given cells
proc readme_table {path header} {
    set rows {}
    set inside 0
    foreach line [split [lah::read_file $path] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim [string map {` ""} $cell]}]
        if {!$inside} {
            if {[string match "|*" $line] && [lrange $cells 0 [llength $header]-1] eq $header} {
                set inside 1
                set width [llength $cells]
            }
            continue
        }
        if {![string match "|*" $line]} {
            break
        }
        if {[string match "|---*" $line]} {
            continue
        }
        if {[llength $cells] != $width} {
            error "README table '$header': a row has [llength $cells] cells, not $width: $line"
        }
        lappend rows $cells
    }
    if {!$inside || ![llength $rows]} {
        error "README has no table that starts with '$header'"
    }
    return $rows
}

# find one number in the README's refusal text of an option
proc refusal {rows option pattern} {
    foreach row $rows {
        if {[lindex $row 0] eq $option} {
            if {![regexp $pattern [lindex $row 2] -> first second]} {
                error "README refusal of $option has no '$pattern': [lindex $row 2]"
            }
            return [list $first $second]
        }
    }
    error "README refusal table has no row for $option"
}

# call a pair of one device, with some options replaced, and forget it
proc call_pair {kit dev args} {
    lah::kit $kit
    set options [dict merge {-w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1} $args]
    set status [catch {lah::pair p -dev $dev {*}$options} message]
    lah::reset
    if {!$status} {
        return accepted
    }
    return $message
}

proc names_in {text} {
    return [regexp -all -inline {[a-z0-9_]+} $text]
}

proc kit_name {text} {
    return [dict get {SKY130 sky130 SG13G2 sg13g2} $text]
}

proc plus {value nanometres} {
    return [format %g [expr {($value * 1000 + $nanometres) / 1000.0}]]
}

set readme [file join $root README.md]
set sizes [readme_table $readme {Kit {Call names}}]
set refusals [readme_table $readme {Option Meaning {Refused when}}]

# every call name of a kit has exactly one row
foreach kit {sky130 sg13g2} {
    test limits-1.$kit "$kit: the size table holds every transistor call name once" -body {
        set named {}
        foreach row $sizes {
            if {[kit_name [lindex $row 0]] eq $kit} {
                lappend named {*}[names_in [lindex $row 1]]
            }
        }
        lah::kit $kit
        set known [lsort [dict keys [dict filter $lah::devices script {name device} {
            expr {[dict get $device class] in {nmos pmos}}
        }]]]
        list [expr {[lsort $named] eq $known}] [expr {[lsort -unique $named] eq $known}] [llength $known]
    } -result {1 1 6}
}

# hold each call name to its row: smallest, one step short and off the step
set number 0
foreach row $sizes {
    lassign $row kit names wmin lmin step narrow
    set kit [kit_name $kit]
    foreach dev [names_in $names] {
        set wstep [expr {$wmin < 0.3 ? $narrow : $step}]
        incr number
        test limits-2.$number "$kit $dev: the smallest size $wmin by $lmin is accepted" -body {
            call_pair $kit $dev -w $wmin -l $lmin
        } -result accepted

        test limits-3.$number "$kit $dev: a finger 5 nm short of $wmin is refused" -body {
            call_pair $kit $dev -w [plus $wmin -5] -l $lmin
        } -match glob -result "*finger width [plus $wmin -5] um is below $wmin um*"

        test limits-4.$number "$kit $dev: a length 5 nm short of $lmin is refused" -body {
            call_pair $kit $dev -w $wmin -l [plus $lmin -5]
        } -match glob -result "*length [plus $lmin -5] um is below $lmin um*"

        test limits-5.$number "$kit $dev: a finger half a step past $wmin is refused" -body {
            call_pair $kit $dev -w [plus $wmin [expr {$wstep / 2.0}]] -l $lmin
        } -match glob -result "*[plus $wmin [expr {$wstep / 2.0}]] um *no multiple of $wstep nm*"

        test limits-6.$number "$kit $dev: a length half a step past $lmin is refused" -body {
            call_pair $kit $dev -w $wmin -l [plus $lmin [expr {$step / 2.0}]]
        } -match glob -result [expr {$step == 5 ? "*off the kit's 5 nm grid*" : "*length * no multiple of $step nm*"}]

        test limits-7.$number "$kit $dev: a length one step past $lmin is accepted" -body {
            call_pair $kit $dev -w $wmin -l [plus $lmin $step]
        } -result accepted
    }
}

# hold a narrow finger to its step where the kit draws one under 0.3 um
foreach row $sizes {
    lassign $row kit names wmin lmin step narrow
    set kit [kit_name $kit]
    set dev [lindex [names_in $names] 0]
    if {$wmin >= 0.3} {
        continue
    }
    test limits-8.$kit "$kit: fingers just under 0.3 um keep to $narrow nm" -body {
        list [call_pair $kit $dev -w [plus 0.3 -$narrow]] [call_pair $kit $dev -w [plus 0.3 [expr {-$narrow / 2}]]]
    } -match glob -result [list accepted "*under 0.3 um and no multiple of $narrow nm*"]
}

# hold the largest sizes and counts to the refusal table
lassign [refusal $refusals -w {above ([0-9.]+) um}] largest_w
lassign [refusal $refusals -l {above ([0-9.]+) um}] largest_l
lassign [refusal $refusals -nf {from ([0-9]+) to ([0-9]+)}] fewest_nf most_nf
lassign [refusal $refusals -dummies {from ([0-9]+) to ([0-9]+)}] fewest_dummies most_dummies
foreach kit {sky130 sg13g2} step {10 5} {
    test limits-9.$kit "$kit: a finger of $largest_w um passes and one step more fails" -body {
        list [call_pair $kit nfet_01v8 -w $largest_w] [call_pair $kit nfet_01v8 -w [plus $largest_w $step]]
    } -match glob -result [list accepted "*-w [plus $largest_w $step] um is above the library's $largest_w um"]

    test limits-10.$kit "$kit: a length of $largest_l um passes and one step more fails" -body {
        list [call_pair $kit pfet_01v8 -l $largest_l] [call_pair $kit pfet_01v8 -l [plus $largest_l $step]]
    } -match glob -result [list accepted "*-l [plus $largest_l $step] um is above the library's $largest_l um"]

    test limits-11.$kit "$kit: $fewest_nf to $most_nf fingers pass and one pattern more or less fails" -body {
        list [call_pair $kit nfet_01v8 -nf $most_nf] [call_pair $kit nfet_01v8 -nf [expr {$most_nf + 2}]] \
            [call_pair $kit nfet_01v8 -nf [expr {$fewest_nf - 1}]]
    } -match glob -result [list accepted "*-nf must be a whole number from $fewest_nf to $most_nf*" \
        "*-nf must be a whole number from $fewest_nf to $most_nf*"]

    test limits-12.$kit "$kit: $fewest_dummies to $most_dummies dummies pass and one past either end fails" -body {
        list [call_pair $kit nfet_01v8 -dummies $fewest_dummies] [call_pair $kit nfet_01v8 -dummies $most_dummies] \
            [call_pair $kit nfet_01v8 -dummies [expr {$most_dummies + 1}]] \
            [call_pair $kit nfet_01v8 -dummies [expr {$fewest_dummies - 1}]]
    } -match glob -result [list accepted accepted \
        "*-dummies must be a whole number from $fewest_dummies to $most_dummies*" \
        "*-dummies must be a whole number from $fewest_dummies to $most_dummies*"]
}

# hold W and L of each kit to the README's grid
lassign [refusal $refusals -w {off the ([0-9]+) nm grid}] grid_w
lassign [refusal $refusals -l {off the ([0-9]+) nm grid}] grid_l
foreach kit {sky130 sg13g2} {
    test limits-15.$kit "$kit: a finger and a length half a grid step off are refused" -body {
        list [call_pair $kit nfet_01v8 -w [plus 1 [expr {$grid_w / 2.0}]]] [call_pair $kit nfet_01v8 -l [plus 1 [expr {$grid_l / 2.0}]]]
    } -match glob -result [list "*-w [plus 1 [expr {$grid_w / 2.0}]] um is off the kit's $grid_w nm grid" \
        "*-l [plus 1 [expr {$grid_l / 2.0}]] um is off the kit's $grid_l nm grid"]
}

# fail on a table that is missing or garbled
test limits-13.1 {a README without the size table fails} -body {
    readme_table [makeFile "# nothing here\n" empty.md] {Kit {Call names}}
} -returnCodes error -result {README has no table that starts with 'Kit {Call names}'}

test limits-13.2 {a size table with a short row fails} -body {
    readme_table [makeFile "| Kit | Call names | W |\n|---|---|---|\n| SKY130 | nfet_01v8 |\n" short.md] {Kit {Call names}}
} -returnCodes error -match glob -result {*a row has 2 cells, not 3*}

test limits-13.3 {a refusal without its number fails} -body {
    refusal {{-w width {not positive}}} -w {above ([0-9.]+) um}
} -returnCodes error -match glob -result {README refusal of -w has no*}

# call one device, and forget it
proc call_device {kit args} {
    lah::kit $kit
    set status [catch {lah::device d {*}$args} message]
    lah::reset
    if {!$status} {
        return accepted
    }
    return $message
}

# hold a single transistor to each call name's smallest size
set number 0
foreach row $sizes {
    lassign $row kit names wmin lmin step narrow
    set kit [kit_name $kit]
    foreach dev [names_in $names] {
        incr number
        test limits-20.$number "$kit $dev: a device of $wmin by $lmin passes, 5 nm less or half a step more fails" -body {
            list [call_device $kit -dev $dev -w $wmin -l $lmin] [call_device $kit -dev $dev -w [plus $wmin -5] -l $lmin] \
                [call_device $kit -dev $dev -w $wmin -l [plus $lmin [expr {$step / 2.0}]]]
        } -match glob -result [list accepted "*finger width [plus $wmin -5] um is below $wmin um*" \
            [expr {$step == 5 ? "*off the kit's 5 nm grid*" : "*length * no multiple of $step nm*"}]]
    }
}

# hold each strip of a single resistor to the README's table
set strips [readme_table $readme {Kit {Resistor call names}}]
foreach kit {sky130 sg13g2} {
    test limits-21.$kit "$kit: the strip table holds every resistor call name once" -body {
        set named {}
        foreach row $strips {
            if {[kit_name [lindex $row 0]] eq $kit} {
                lappend named {*}[names_in [lindex $row 1]]
            }
        }
        lah::kit $kit
        set known [lsort [dict keys [dict filter $lah::devices script {name device} {
            expr {[dict get $device class] eq "res"}
        }]]]
        list [expr {[lsort $named] eq $known}] [llength $known]
    } -result {1 3}
}
set number 0
foreach row $strips {
    lassign $row kit names widths shortest longest step
    set kit [kit_name $kit]
    foreach dev [names_in $names] {
        foreach w [regexp -all -inline {[0-9.]+} $widths] {
            incr number
            test limits-22.$number "$kit $dev at $w um: strips of $shortest to $longest um pass, one step past fails" -body {
                list [call_device $kit -dev $dev -w $w -l $shortest] [call_device $kit -dev $dev -w $w -l $longest] \
                    [call_device $kit -dev $dev -w $w -l [plus $shortest -$step]] \
                    [call_device $kit -dev $dev -w $w -l [plus $longest $step]]
            } -match glob -result [list accepted accepted "*-l [plus $shortest -$step] um lies outside $shortest to $longest um*" \
                "*-l [plus $longest $step] um lies outside $shortest to $longest um*"]

            test limits-23.$number "$kit $dev at $w um: a strip half a step off is refused" -body {
                call_device $kit -dev $dev -w $w -l [plus $shortest [expr {$step * 1.5}]]
            } -match glob -result [expr {$step == 5 ? "*off the kit's 5 nm grid*" : "*-l * no multiple of $step nm*"}]
        }
        test limits-24.$number "$kit $dev: a width that the table lacks is refused" -body {
            call_device $kit -dev $dev -w [plus [lindex [regexp -all -inline {[0-9.]+} $widths] 0] 10] -l 5
        } -match glob -result "*-w * um is not a width of * that the kit table holds*"
    }
}

test limits-25.1 {a strip table with a short row fails} -body {
    readme_table [makeFile "| Kit | Resistor call names | Widths |\n|---|---|---|\n| SKY130 | rppd |\n" strips.md] {Kit {Resistor call names}}
} -returnCodes error -match glob -result {*a row has 2 cells, not 3*}

# keep every drawn call within the limits, and each draw repeatable
set drawer [file join $here draw_calls.tcl]
foreach kit {sky130 sg13g2} {
    test limits-14.$kit "$kit: 200 drawn calls are all accepted, as a list too, and a seed repeats its draw" -body {
        set calls [exec [info nameofexecutable] $drawer $kit 7 200]
        set again [exec [info nameofexecutable] $drawer $kit 7 200]
        lah::kit $kit
        namespace eval :: $calls
        lah::ready
        set count [llength $lah::order]
        lah::reset
        list $count [expr {$calls eq $again}]
    } -result {200 1}

    # count each kind of drawn call, and the cells' names in order
    test limits-26.$kit "$kit: 200 drawn calls hold pairs and every kind of device, named c0 to c199" -body {
        set calls [exec [info nameofexecutable] $drawer $kit 7 200]
        lah::kit $kit
        namespace eval :: $calls
        set kinds {}
        foreach name $lah::order {
            set prim [dict get $lah::prims $name]
            set kind [dict get $prim type]
            if {$kind eq "device"} {
                append kind " [dict get $prim kind]"
                if {[dict get $prim kind] eq "res"} {
                    append kind [expr {[dict get $prim call unit] eq "" ? " strip" : " value"}]
                }
            }
            dict incr kinds $kind
        }
        set names {}
        for {set i 0} {$i < 200} {incr i} {
            lappend names c$i
        }
        set named [expr {$lah::order eq $names}]
        lah::reset
        list [lsort [dict keys $kinds]] [expr {[dict get $kinds pair] > 60}] $named
    } -result {{{device cap} {device mos} {device res strip} {device res value} pair} 1 1}
}

# refuse a draw that lacks its count, names no kit or no seed
test limits-27.1 {a draw without its count fails with the usage} -body {
    list [catch {exec [info nameofexecutable] $drawer sky130 7} message] $message
} -result {1 {usage: draw_calls.tcl KIT SEED COUNT}}

test limits-27.2 {a draw on nokit fails with the known kits} -body {
    list [catch {exec [info nameofexecutable] $drawer nokit 7 10} message] [lindex [split $message \n] 0]
} -result {1 {lah::kit: unknown kit 'nokit'; known kits: sky130, sg13g2}}

test limits-27.3 {a draw with a garbled seed fails} -body {
    catch {exec [info nameofexecutable] $drawer sg13g2 seven 10}
} -result 1

cleanupTests
