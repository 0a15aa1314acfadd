# Call checking tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lah
set scratch [makeDirectory calls_scratch]

# call a pair that is good on both kits, with some options replaced
proc pair {name args} {
    set options [dict merge {-dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1} $args]
    return [lah::pair $name {*}$options]
}

# call a pair without one of its options
proc pair_without {name option} {
    set options [dict remove {-dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1} $option]
    return [lah::pair $name {*}$options]
}

# tell which of some sizes a kit accepts
proc accepted {kit dev option values} {
    lah::kit $kit
    set result {}
    foreach value $values {
        if {![catch {pair p -dev $dev $option $value}]} {
            lappend result $value
        }
        lah::reset
    }
    return $result
}

# list what a folder holds, hidden files included
proc contents {folder} {
    if {![file exists $folder]} {
        return {}
    }
    set names [glob -nocomplain -tails -directory $folder * .*]
    return [lsort [lmap name $names {
        if {$name in {. ..}} continue
        set name
    }]]
}

# build a call list of the given lines into a new empty folder
proc build {kit name lines} {
    lah::kit $kit
    set calls [makeFile [join $lines \n] $name.tcl $::scratch]
    set folder [file join $::scratch $kit.$name]
    file mkdir $folder
    set status [catch {lah::build $calls $folder} message]
    return [list $status $message [contents $folder]]
}

# start each built list with a good pair and its guard
set good_pair {lah::pair in -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1}
set good_guard {lah::guard in -ring ntap}

# refuse an unknown device
test calls-1.1 {an unknown device fails and lists the known ones} -setup {
    lah::kit sky130
} -body {
    pair p -dev nodevice
} -returnCodes error -match glob -result {lah::pair p: unknown device 'nodevice' on kit sky130; known: *pfet_01v8*}

test calls-1.2 {an unknown device fails on sg13g2 too} -setup {
    lah::kit sg13g2
} -body {
    pair p -dev nodevice
} -returnCodes error -match glob -result {*unknown device 'nodevice' on kit sg13g2*}

# refuse sizes that are not positive
test calls-2.1 {a zero width fails} -setup {
    lah::kit sky130
} -body {
    pair p -w 0
} -returnCodes error -match glob -result {lah::pair p: -w must be positive, got 0}

test calls-2.2 {a negative width fails} -setup {
    lah::kit sky130
} -body {
    pair p -w -1
} -returnCodes error -match glob -result {lah::pair p: -w must be positive, got -1}

test calls-2.3 {a zero length fails} -setup {
    lah::kit sky130
} -body {
    pair p -l 0
} -returnCodes error -match glob -result {lah::pair p: -l must be positive, got 0}

test calls-2.4 {a negative length fails} -setup {
    lah::kit sky130
} -body {
    pair p -l -0.5
} -returnCodes error -match glob -result {lah::pair p: -l must be positive, got -0.5}

test calls-2.5 {a width that is no number fails} -setup {
    lah::kit sky130
} -body {
    pair p -w wide
} -returnCodes error -match glob -result {lah::pair p: -w must be a decimal number in micrometres, got 'wide'}

# refuse sizes off the grid
test calls-2.6 {a width of 4.0025 um is off the 5 nm grid} -setup {
    lah::kit sky130
} -body {
    pair p -w 4.0025
} -returnCodes error -match glob -result {lah::pair p: -w 4.0025 um is off the kit's 5 nm grid}

test calls-2.7 {a width of 4.001 um is whole nanometres but off the grid} -setup {
    lah::kit sg13g2
} -body {
    pair p -w 4.001
} -returnCodes error -match glob -result {*-w 4.001 um is off the kit's 5 nm grid}

test calls-2.8 {a length of 0.5025 um is off the grid} -setup {
    lah::kit sky130
} -body {
    pair p -l 0.5025
} -returnCodes error -match glob -result {*-l 0.5025 um is off the kit's 5 nm grid}

# refuse infinite and undefined sizes in the call's own words
test calls-2.9 {an infinite width fails with a message naming -w} -setup {
    lah::kit sky130
} -body {
    pair p -w Inf
} -returnCodes error -match glob -result {lah::pair p: -w *}

test calls-2.10 {a width that is not a number fails with a message naming -w} -setup {
    lah::kit sky130
} -body {
    pair p -w NaN
} -returnCodes error -match glob -result {lah::pair p: -w *}

# refuse finger and dummy counts
test calls-3.1 {zero fingers fail} -setup {
    lah::kit sky130
} -body {
    pair p -nf 0
} -returnCodes error -match glob -result {lah::pair p: -nf must be a whole number from 1 to 256, got '0'}

test calls-3.2 {a fraction of a finger fails} -setup {
    lah::kit sky130
} -body {
    pair p -nf 2.5
} -returnCodes error -match glob -result {*-nf must be a whole number*got '2.5'}

test calls-3.3 {minus one dummy fails} -setup {
    lah::kit sky130
} -body {
    pair p -dummies -1
} -returnCodes error -match glob -result {lah::pair p: -dummies must be a whole number from 0 to 16, got '-1'}

test calls-3.4 {no dummies at all is accepted} -setup {
    lah::kit sky130
} -body {
    pair p -dummies 0
    dict get $lah::prims p dummies
} -cleanup {
    lah::reset
} -result 0

# hold counts and sizes to the library's upper limits
test calls-3.5 {256 fingers pass and 258 fail} -setup {
    lah::kit sky130
} -body {
    pair p -nf 256
    lah::reset
    pair p -nf 258
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {*-nf must be a whole number from 1 to 256, got '258'}

test calls-3.6 {16 dummies pass and 17 fail} -setup {
    lah::kit sky130
} -body {
    pair p -dummies 16
    lah::reset
    pair p -dummies 17
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {*-dummies must be a whole number from 0 to 16, got '17'}

test calls-3.7 {a 100 um finger passes and 100.005 um fails} -setup {
    lah::kit sky130
} -body {
    pair p -w 100
    lah::reset
    pair p -w 100.005
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {*-w 100.005 um is above the library's 100 um}

# refuse numbers in other bases
test calls-3.8 {an octal-looking count reads as decimal} -setup {
    lah::kit sky130
} -body {
    pair p -nf 010
    dict get $lah::prims p nf
} -cleanup {
    lah::reset
} -result 10

test calls-3.9 {a hexadecimal count or width fails} -setup {
    lah::kit sky130
} -body {
    list [catch {pair p -nf 0x8} first] $first [catch {pair q -w 0x10} second] $second
} -cleanup {
    lah::reset
} -match glob -result {1 {*-nf must be a whole number*0x8'} 1 {*-w must be a decimal number*0x10'}}

# refuse a missing, unknown or unpaired option
test calls-4.1 {each required option of a pair is asked for by name} -setup {
    lah::kit sky130
} -body {
    lmap option {-dev -w -l -nf -pattern -dummies} {
        catch {pair_without p $option} message
        string match "lah::pair p: option $option is required" $message
    }
} -result {1 1 1 1 1 1}

test calls-4.2 {an unknown option fails and lists the known ones} -setup {
    lah::kit sky130
} -body {
    pair p -width 1
} -returnCodes error -match glob -result {lah::pair p: unknown option '-width'; known: -dev -w -l -nf -pattern -dummies}

test calls-4.3 {an option without its dash fails} -setup {
    lah::kit sky130
} -body {
    lah::pair p dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1
} -returnCodes error -match glob -result {*unknown option 'dev'*}

test calls-4.4 {an odd option list fails} -setup {
    lah::kit sky130
} -body {
    lah::pair p -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies
} -returnCodes error -match glob -result {lah::pair p: options come in pairs*}

test calls-4.5 {a guard with an unknown option fails} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -ring ntap -well vdd
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: unknown option '-well'; known: -ring -net -shield}

test calls-4.6 {a guard with an odd option list fails} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -ring
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: options come in pairs*}

test calls-4.9 {an option given twice fails} -setup {
    lah::kit sky130
} -body {
    lah::pair p -dev pfet_01v8 -w 1 -w 2 -l 0.5 -nf 4 -pattern ABBA -dummies 1
} -returnCodes error -match glob -result {lah::pair p: option -w is given twice}

# refuse a duplicate or badly formed name
test calls-5.1 {a second pair of the same name fails} -setup {
    lah::kit sky130
    pair p
} -body {
    pair p
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::pair p: a primitive named 'p' exists already}

test calls-5.2 {an upper-case name fails} -setup {
    lah::kit sky130
} -body {
    pair Input
} -returnCodes error -match glob -result {lah::pair Input: a primitive name must start with a lower-case letter*}

test calls-5.3 {a name with a leading digit fails} -setup {
    lah::kit sky130
} -body {
    pair 2in
} -returnCodes error -match glob -result {lah::pair 2in: a primitive name must start with a lower-case letter*}

test calls-5.4 {a name with a dash fails} -setup {
    lah::kit sky130
} -body {
    pair in-pair
} -returnCodes error -match glob -result {*a primitive name must start with a lower-case letter and hold only a-z, 0-9 and _}

test calls-5.5 {a name of lower case, digits and underscores is accepted} -setup {
    lah::kit sky130
} -body {
    pair in_pair2
} -cleanup {
    lah::reset
} -result in_pair2

# record nothing of a refused call
test calls-5.6 {a refused pair leaves the list as it was} -setup {
    lah::kit sky130
    pair p
} -body {
    catch {pair q -nf 0}
    list [dict keys $lah::prims] $lah::order
} -cleanup {
    lah::reset
} -result {p p}

test calls-5.7 {a good pair is recorded in the order of the calls} -setup {
    lah::kit sg13g2
} -body {
    pair second
    pair first -dev nfet_01v8
    list [dict keys $lah::prims] $lah::order
} -cleanup {
    lah::reset
} -result {{second first} {second first}}

# hold fingers and lengths to the kit's minimum
test calls-6.1 {sky130 refuses a 0.415 um finger, naming the least it draws} -setup {
    lah::kit sky130
} -body {
    pair p -w 0.415
} -returnCodes error -match glob -result {lah::pair p: finger width 0.415 um is below 0.42 um, the least the kit draws for sky130_fd_pr__pfet_01v8}

test calls-6.2 {sky130 accepts a finger of exactly 0.42 um} -body {
    accepted sky130 pfet_01v8 -w {0.42 0.425 0.43}
} -result {0.42 0.43}

test calls-6.3 {sg13g2 refuses a 0.145 um finger} -setup {
    lah::kit sg13g2
} -body {
    pair p -w 0.145
} -returnCodes error -match glob -result {*finger width 0.145 um is below 0.15 um*sg13_lv_pmos}

test calls-6.4 {sg13g2 accepts a finger of exactly 0.15 um} -body {
    accepted sg13g2 pfet_01v8 -w {0.15}
} -result 0.15

test calls-6.5 {sky130 refuses a 0.145 um length on pfet_01v8} -setup {
    lah::kit sky130
} -body {
    pair p -l 0.145
} -returnCodes error -match glob -result {lah::pair p: length 0.145 um is below 0.15 um, the least the kit draws for sky130_fd_pr__pfet_01v8}

test calls-6.6 {sky130 accepts a length of exactly 0.15 um on pfet_01v8} -body {
    accepted sky130 pfet_01v8 -l {0.15}
} -result 0.15

test calls-6.7 {sky130 refuses a 0.345 um length on pfet_01v8_lvt} -setup {
    lah::kit sky130
} -body {
    pair p -dev pfet_01v8_lvt -l 0.345
} -returnCodes error -match glob -result {*length 0.345 um is below 0.35 um*sky130_fd_pr__pfet_01v8_lvt}

test calls-6.8 {sky130 accepts a length of exactly 0.35 um on pfet_01v8_lvt} -body {
    accepted sky130 pfet_01v8_lvt -l {0.15 0.345 0.35}
} -result 0.35

test calls-6.9 {sg13g2 refuses a 0.125 um length} -setup {
    lah::kit sg13g2
} -body {
    pair p -l 0.125
} -returnCodes error -match glob -result {*length 0.125 um is below 0.13 um*sg13_lv_pmos}

test calls-6.10 {sg13g2 accepts a length of exactly 0.13 um} -body {
    accepted sg13g2 pfet_01v8 -l {0.13}
} -result 0.13

# hold narrow sg13g2 fingers to 10 nm
test calls-6.11 {sg13g2 refuses a 0.295 um finger} -setup {
    lah::kit sg13g2
} -body {
    pair p -w 0.295
} -returnCodes error -match glob -result {lah::pair p: a finger of 0.295 um is under 0.3 um and no multiple of 10 nm*}

test calls-6.12 {sg13g2 accepts fingers of 0.29, 0.3 and 0.305 um} -body {
    accepted sg13g2 nfet_01v8 -w {0.29 0.295 0.3 0.305}
} -result {0.29 0.3 0.305}

# hold sky130 sizes to 10 nm, which magic's generator draws
test calls-6.13 {sky130 refuses a 0.425 um finger, which its generator draws 0.43 um wide} -setup {
    lah::kit sky130
} -body {
    pair p -dev nfet_01v8 -w 0.425
} -returnCodes error -match glob -result {lah::pair p: finger width 0.425 um is no multiple of 10 nm; *}

test calls-6.14 {sky130 refuses a 0.505 um length} -setup {
    lah::kit sky130
} -body {
    pair p -dev nfet_01v8 -l 0.505
} -returnCodes error -match glob -result {lah::pair p: length 0.505 um is no multiple of 10 nm; *}

test calls-6.15 {sg13g2 accepts a 0.505 um length and a 0.425 um finger} -body {
    list [accepted sg13g2 nfet_01v8 -l {0.505}] [accepted sg13g2 nfet_01v8 -w {0.425}]
} -result {0.505 0.425}

# refuse a guard without its pair
test calls-7.1 {a guard on no primitive fails} -setup {
    lah::kit sky130
} -body {
    lah::guard q -ring ntap
} -returnCodes error -match glob -result {lah::guard q: no primitive named 'q' was defined before its guard}

# refuse a missing or unknown ring
test calls-7.2 {a guard without -ring fails} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -net vdd
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: option -ring is required}

test calls-7.3 {a ring that is neither ntap nor ptap fails} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -ring xtap
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: -ring must be ntap or ptap, got 'xtap'}

# refuse a ring that cannot tie the well
test calls-7.4 {a ptap ring around a PMOS pair fails} -setup {
    lah::kit sky130
    pair p -dev pfet_01v8
} -body {
    lah::guard p -ring ptap
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: a pmos primitive sits in a well that only a ntap ring can tie, not ptap}

test calls-7.5 {an ntap ring around an NMOS pair fails} -setup {
    lah::kit sg13g2
    pair p -dev nfet_01v8
} -body {
    lah::guard p -ring ntap
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: a nmos primitive sits in a well that only a ptap ring can tie, not ntap}

test calls-7.6 {a refused ring leaves the pair free for a right one} -setup {
    lah::kit sky130
    pair p
} -body {
    catch {lah::guard p -ring ptap}
    set before [dict exists $lah::prims p ring]
    lah::guard p -ring ntap
    list $before [dict get $lah::prims p ring type]
} -cleanup {
    lah::reset
} -result {0 ntap}

# refuse a second guard
test calls-7.7 {a second guard on the same pair fails} -setup {
    lah::kit sky130
    pair p
    lah::guard p -ring ntap
} -body {
    lah::guard p -ring ntap -net avdd
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: primitive 'p' has a guard ring already}

# refuse a shield that cannot work
test calls-7.8 {a shield with a ptap ring fails} -setup {
    lah::kit sky130
    pair p -dev nfet_01v8
} -body {
    lah::guard p -ring ptap -shield vdd
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: a ptap ring already taps the substrate*}

test calls-7.9 {a shield on the default ring net fails} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -ring ntap -shield vdd
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: the shield ring must be on another net than the guard ring's vdd}

test calls-7.10 {a shield on a named ring net fails} -setup {
    lah::kit sg13g2
    pair p
} -body {
    lah::guard p -ring ntap -net avdd -shield avdd
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {*shield ring must be on another net than the guard ring's avdd}

test calls-7.11 {a shield on another net is recorded} -setup {
    lah::kit sg13g2
    pair p
} -body {
    lah::guard p -ring ntap -shield vss
    dict get $lah::prims p ring shield
} -cleanup {
    lah::reset
} -result vss

# refuse a ring net that is a terminal
test calls-8.1 {-net da fails as a terminal of the pair} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -ring ntap -net da
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: -net da is a terminal of the pair itself}

test calls-8.2 {each drain and gate is refused as ring or shield net} -setup {
    lah::kit sky130
    pair p
} -body {
    set result {}
    foreach option {-net -shield} {
        foreach net {da db ga gb} {
            catch {lah::guard p -ring ntap $option $net} message
            lappend result [string match "*$option $net is a terminal of*" $message]
        }
    }
    return $result
} -cleanup {
    lah::reset
} -result {1 1 1 1 1 1 1 1}

test calls-8.3 {an upper-case ring net fails} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -ring ntap -net VDD
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: -net must be a net name of a-z, 0-9 and _, got 'VDD'}

test calls-8.4 {a ring on net tail is accepted} -setup {
    lah::kit sky130
    pair p
} -body {
    lah::guard p -ring ntap -net tail
    dict get $lah::prims p ring net
} -cleanup {
    lah::reset
} -result tail

test calls-8.5 {a ring on the source net s is accepted} -setup {
    lah::kit sg13g2
    pair p
} -body {
    lah::guard p -ring ntap -net s
    dict get $lah::prims p ring net
} -cleanup {
    lah::reset
} -result s

test calls-8.6 {a ring on s adds no second port s} -setup {
    lah::kit sg13g2
    pair p
    lah::guard p -ring ntap -net s
} -body {
    lah::ports p
} -cleanup {
    lah::reset
} -result {da db ga gb s}

# refuse a ring on the rail that would forward-bias its well
test calls-8.9 {an ntap ring on vss fails} -setup {
    lah::kit sky130
    pair p -dev pfet_01v8
} -body {
    lah::guard p -ring ntap -net vss
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: an ntap ring on vss would forward-bias*}

test calls-8.10 {a ptap ring on vdd fails} -setup {
    lah::kit sg13g2
    pair p -dev nfet_01v8
} -body {
    lah::guard p -ring ptap -net vdd
} -cleanup {
    lah::reset
} -returnCodes error -match glob -result {lah::guard p: a ptap ring on vdd would forward-bias*}

test calls-8.11 {a guard on no primitive says so before asking for -ring} -setup {
    lah::kit sky130
} -body {
    lah::guard q -net tail
} -returnCodes error -match glob -result {*no primitive named 'q'*}

# tie rings to vdd or vss unless told
test calls-8.7 {an ntap ring defaults to vdd} -setup {
    lah::kit sky130
    pair p -dev pfet_01v8
} -body {
    lah::guard p -ring ntap
    dict get $lah::prims p ring net
} -cleanup {
    lah::reset
} -result vdd

test calls-8.8 {a ptap ring defaults to vss} -setup {
    lah::kit sky130
    pair p -dev nfet_01v8
} -body {
    lah::guard p -ring ptap
    dict get $lah::prims p ring net
} -cleanup {
    lah::reset
} -result vss

# write nothing for a list with a bad call
set bad_calls {
    unknown_device {lah::pair out -dev nodevice -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1}
        {unknown device 'nodevice'}
    off_grid {lah::pair out -dev pfet_01v8 -w 4.0025 -l 0.5 -nf 4 -pattern ABBA -dummies 1}
        {off the kit's 5 nm grid}
    no_fingers {lah::pair out -dev pfet_01v8 -w 1 -l 0.5 -nf 0 -pattern ABBA -dummies 1}
        {-nf must be a whole number}
    narrow_finger {lah::pair out -dev pfet_01v8 -w 0.1 -l 0.5 -nf 4 -pattern ABBA -dummies 1}
        {finger width 0.1 um is below}
    off_centre {lah::pair out -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern AB -dummies 1}
        {centroid of A*must agree}
    unknown_option {lah::pair out -dev pfet_01v8 -width 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1}
        {unknown option '-width'}
    duplicate_name {lah::pair in -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1}
        {exists already}
    wrong_ring {lah::pair out -dev nfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1
        lah::guard out -ring ntap}
        {only a ptap ring can tie}
    second_guard {lah::guard in -ring ntap -net avdd}
        {has a guard ring already}
    lone_guard {lah::guard out -ring ntap}
        {no primitive named 'out'}
    drain_ring {lah::pair out -dev nfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1
        lah::guard out -ring ptap -net da}
        {-net da is a terminal of}
}
set number 0
foreach kit {sky130 sg13g2} {
    foreach {case call reason} $bad_calls {
        incr number
        test calls-9.$number "$kit: a good call then $case writes nothing" -body {
            build $kit calls_$case [list $good_pair $good_guard $call]
        } -cleanup {
            lah::reset
        } -match glob -result [list 1 "lah::*$reason*" {}]
    }
}

# refuse a pair left without a guard
test calls-10.1 {sky130: a pair without a guard fails about its well} -body {
    build sky130 calls_no_guard [list $good_pair]
} -cleanup {
    lah::reset
} -match glob -result {1 {lah::build: pair in has no guard ring, so nothing ties its well} {}}

test calls-10.2 {sg13g2: a guarded pair then an unguarded one fails} -body {
    build sg13g2 calls_second_unguarded [list $good_pair $good_guard \
        {lah::pair out -dev nfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1}]
} -cleanup {
    lah::reset
} -match glob -result {1 {*pair out has no guard ring*well*} {}}

# refuse a list that is missing or empty
test calls-10.3 {a missing call list fails} -body {
    lah::kit sg13g2
    set folder [file join $scratch missing]
    list [catch {lah::build [file join $scratch no_such_calls.tcl] $folder} message] \
        $message [file exists $folder]
} -match glob -result {1 {lah::build: cannot read call list *no_such_calls.tcl} 0}

test calls-10.4 {a call list without calls fails} -body {
    build sg13g2 calls_empty {{# no calls}}
} -cleanup {
    lah::reset
} -match glob -result {1 {lah::build: the call list defines no primitive} {}}

removeDirectory calls_scratch
cleanupTests
