# Current mirror call tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lah
set scratch [makeDirectory mirror_scratch_[pid]]

# call a mirror that is good on both kits, with some options replaced
proc mirror {name args} {
    set flags [lsearch -all -inline -exact $args -centroid]
    set options [dict merge {-dev nfet_01v8 -ratio 1:4 -l 1} [lsearch -all -inline -not -exact $args -centroid]]
    return [lah::mirror $name {*}$options {*}$flags]
}

# take a centred mirror's row, and whether reference and output share a centroid
proc arranged {kit ratio} {
    lah::kit $kit
    try {
        lah::mirror m -dev nfet_01v8 -ratio $ratio -l 1 -centroid
        set row [dict get $lah::prims m row]
    } finally {
        lah::reset
    }
    lassign [lah::centroids $row {R O}] reference output
    return [list $row [expr {$reference == $output}]]
}

# tell a refused call by its message, and an accepted one by its row
proc tried {args} {
    lah::kit sg13g2
    try {
        if {[catch {lah::mirror m {*}$args} message]} {
            return $message
        }
        return [dict get $lah::prims m row]
    } finally {
        lah::reset
    }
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

set good_pair {lah::pair in -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1}
set good_guard {lah::guard in -ring ntap}

# arrange units about one centroid
test mirror-1.1 {1:4 is drawn O O R O O about one centroid} -body {
    list [arranged sg13g2 1:4] [arranged sky130 1:4]
} -result {{OOROO 1} {OOROO 1}}

test mirror-1.2 {2:2 is drawn R O O R about one centroid} -body {
    list [arranged sg13g2 2:2] [arranged sky130 2:2]
} -result {{ROOR 1} {ROOR 1}}

test mirror-1.3 {2:4 and 4:2 share one centroid} -body {
    list [arranged sg13g2 2:4] [arranged sg13g2 4:2]
} -result {{OROORO 1} {RORROR 1}}

test mirror-1.4 {4:4 and 2:6 spread the fewer units over each half} -body {
    list [arranged sky130 4:4] [arranged sky130 2:6]
} -result {{ROROOROR 1} {OOROOROO 1}}

test mirror-1.5 {every ratio up to 12:12 without two odd counts is a palindrome of K R and M O} -body {
    set problems {}
    for {set k 1} {$k <= 12} {incr k} {
        for {set m 1} {$m <= 12} {incr m} {
            if {$k % 2 && $m % 2} {
                continue
            }
            lassign [arranged sg13g2 $k:$m] row shared
            if {$row ne [string reverse $row] || !$shared \
                || [regexp -all R $row] != $k || [regexp -all O $row] != $m} {
                lappend problems "$k:$m gives $row"
            }
        }
    }
    return $problems
} -result {}

# refuse ratios with no common centroid
test mirror-2.1 {1:1 is refused, with 2:2 and lah::pair offered} -body {
    tried -dev nfet_01v8 -ratio 1:1 -l 1 -centroid
} -match glob -result {lah::mirror m: ratio 1:1 cannot share one centroid in a row, because with an odd number of units on both sides *; ask for 2:2, or build a 1:1 pair with lah::pair}

test mirror-2.2 {1:3 is refused, with 2:6 offered} -body {
    tried -dev nfet_01v8 -ratio 1:3 -l 1 -centroid
} -match glob -result {lah::mirror m: ratio 1:3 cannot share one centroid in a row, because *; ask for 2:6}

test mirror-2.3 {3:5 is refused, with 6:10 offered} -body {
    tried -dev pfet_01v8 -ratio 3:5 -l 1 -centroid
} -match glob -result {lah::mirror m: ratio 3:5 cannot share one centroid in a row, because *; ask for 6:10}

set number 0
foreach kit {sky130 sg13g2} {
    foreach ratio {1:1 1:3 3:5} {
        incr number
        test mirror-2.[expr {3 + $number}] "$kit: a good pair then a $ratio mirror with -centroid writes nothing" -body {
            build $kit odd_[string map {: _} $ratio] [list $good_pair $good_guard \
                "lah::mirror tail -dev nfet_01v8 -ratio $ratio -l 1 -centroid" \
                "lah::guard tail -ring ptap"]
        } -cleanup {
            lah::reset
        } -match glob -result [list 1 "lah::mirror tail: ratio $ratio cannot share one centroid*" {}]
    }
}

# refuse a garbled ratio
test mirror-3.1 {a ratio written with a dash is refused} -body {
    tried -dev nfet_01v8 -ratio 1-4 -l 1
} -result {lah::mirror m: -ratio must be two whole numbers of units as K:M, such as 1:4, got '1-4'}

test mirror-3.2 {no reference units are refused} -body {
    tried -dev nfet_01v8 -ratio 0:4 -l 1
} -result {lah::mirror m: the reference units of -ratio must be a whole number from 1 to 256, got '0'}

test mirror-3.3 {no output units are refused} -body {
    tried -dev nfet_01v8 -ratio 4:0 -l 1 -centroid
} -result {lah::mirror m: the output units of -ratio must be a whole number from 1 to 256, got '0'}

test mirror-3.4 {letters are refused} -body {
    tried -dev nfet_01v8 -ratio a:b -l 1
} -match glob -result {*-ratio must be two whole numbers of units as K:M*got 'a:b'}

test mirror-3.5 {three numbers are refused} -body {
    tried -dev nfet_01v8 -ratio 1:4:2 -l 1
} -match glob -result {*-ratio must be two whole numbers*got '1:4:2'}

test mirror-3.6 {a missing ratio is asked for} -body {
    tried -dev nfet_01v8 -l 1 -centroid
} -result {lah::mirror m: option -ratio is required}

test mirror-3.7 {256 units pass and 257 fail} -body {
    list [string length [tried -dev nfet_01v8 -ratio 256:1 -l 1]] [tried -dev nfet_01v8 -ratio 1:257 -l 1]
} -result {257 {lah::mirror m: the output units of -ratio must be a whole number from 1 to 256, got '257'}}

test mirror-3.8 {a signed or fractional count is refused} -body {
    list [tried -dev nfet_01v8 -ratio -1:4 -l 1] [tried -dev nfet_01v8 -ratio 1.5:4 -l 1]
} -match glob -result {{*-ratio must be two whole numbers*'-1:4'} {*-ratio must be two whole numbers*'1.5:4'}}

# put units in order without -centroid
test mirror-4.1 {without -centroid 1:4 is R O O O O} -body {
    tried -dev nfet_01v8 -ratio 1:4 -l 1
} -result ROOOO

test mirror-4.2 {without -centroid 1:1 and 3:5 are accepted in order} -body {
    list [tried -dev nfet_01v8 -ratio 1:1 -l 1] [tried -dev pfet_01v8 -ratio 3:5 -l 1]
} -result {RO RRROOOOO}

# read the options as the pair does
test mirror-5.1 {-w defaults to 1 um and -dummies to 1} -setup {
    lah::kit sky130
} -body {
    mirror m
    dict with lah::prims m {
        list $w $l $dummies $centroid
    }
} -cleanup {
    lah::reset
} -result {1000 1000 1 0}

test mirror-5.2 {the record holds exactly the keys of a mirror} -setup {
    lah::kit sg13g2
} -body {
    mirror m -ratio 1:4 -w 2 -dummies 2 -centroid
    set keys [dict keys [dict get $lah::prims m]]
    lah::guard m -ring ptap
    set prim [dict get $lah::prims m]
    list $keys [dict get $prim type] [dict get $prim ratio] [dict get $prim centroid] \
        [dict get $prim row] [dict get $prim w] [dict get $prim device model] [lsort [dict keys $prim]]
} -cleanup {
    lah::reset
} -result {{type call device w l ratio centroid dummies row} mirror {1 4} 1 OOROO 2000 sg13_lv_nmos {call centroid device dummies l ratio ring row type w}}

test mirror-5.3 {the call holds every option, with -centroid as 0 or 1} -setup {
    lah::kit sg13g2
} -body {
    mirror m -centroid
    mirror n
    list [dict get $lah::prims m call] [dict get $lah::prims n call centroid]
} -cleanup {
    lah::reset
} -result {{dev nfet_01v8 ratio 1:4 l 1 w 1 dummies 1 centroid 1} 0}

test mirror-5.4 {W and L are held to the kit as for the pair} -setup {
    lah::kit sky130
} -body {
    list [catch {mirror m -w 0.41} first] $first [catch {mirror m -l 0.145} second] $second \
        [catch {mirror m -l 0.505} third] $third [catch {mirror m -w 4.0025} fourth] $fourth
} -cleanup {
    lah::reset
} -match glob -result {1 {lah::mirror m: finger width 0.41 um is below 0.42 um*} 1 {lah::mirror m: length 0.145 um is below 0.15 um*} 1 {lah::mirror m: length 0.505 um is no multiple of 10 nm*} 1 {lah::mirror m: -w 4.0025 um is off the kit's 5 nm grid}}

test mirror-5.5 {dummies run from 0 to 16} -setup {
    lah::kit sg13g2
} -body {
    mirror m -dummies 0
    mirror n -dummies 16
    list [catch {mirror p -dummies 17} message] $message
} -cleanup {
    lah::reset
} -result {1 {lah::mirror p: -dummies must be a whole number from 0 to 16, got '17'}}

test mirror-5.6 {-centroid takes no value and may be given once} -setup {
    lah::kit sg13g2
} -body {
    list [catch {lah::mirror m -dev nfet_01v8 -ratio 1:4 -l 1 -centroid 1} first] $first \
        [catch {lah::mirror m -dev nfet_01v8 -centroid -ratio 1:4 -l 1 -centroid} second] $second
} -cleanup {
    lah::reset
} -match glob -result {1 {lah::mirror m: options come in pairs, except -centroid, which take no value, got *} 1 {lah::mirror m: option -centroid is given twice}}

test mirror-5.7 {an unknown option lists the known ones} -setup {
    lah::kit sg13g2
} -body {
    mirror m -nf 4
} -returnCodes error -result {lah::mirror m: unknown option '-nf'; known: -dev -ratio -l -w -dummies -centroid}

test mirror-5.8 {each required option is asked for by name} -setup {
    lah::kit sky130
} -body {
    lmap option {-dev -ratio -l} {
        catch {lah::mirror m {*}[dict remove {-dev nfet_01v8 -ratio 1:4 -l 1} $option]} message
        string equal "lah::mirror m: option $option is required" $message
    }
} -result {1 1 1}

test mirror-5.9 {a mirror and a pair may not share a name} -setup {
    lah::kit sky130
    mirror tail
} -body {
    lah::pair tail -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1
} -cleanup {
    lah::reset
} -returnCodes error -result {lah::pair tail: a primitive named 'tail' exists already}

# write the schematic from the call
test mirror-6.1 {sg13g2: the schematic of a 1:4 mirror} -setup {
    lah::kit sg13g2
    mirror tail -dev sg13_lv_nmos -ratio 1:4 -l 1 -centroid
    lah::guard tail -ring ptap
} -body {
    lah::schematic tail
} -cleanup {
    lah::reset
} -result {* tail: lah mirror written by lah::schematic from its call
.subckt tail ref out s vss
Xtail_ref ref ref s vss sg13_lv_nmos w=1u l=1u ng=1 m=1
Xtail_out out ref s vss sg13_lv_nmos w=1u l=1u ng=1 m=4
.ends tail
}

test mirror-6.2 {sky130: the schematic of a 1:4 mirror} -setup {
    lah::kit sky130
    mirror tail -dev sg13_lv_nmos -ratio 1:4 -l 1 -centroid
    lah::guard tail -ring ptap
} -body {
    lah::schematic tail
} -cleanup {
    lah::reset
} -result {* tail: lah mirror written by lah::schematic from its call
.subckt tail ref out s vss
Xtail_ref ref ref s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
Xtail_out out ref s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4
.ends tail
}

test mirror-6.3 {a PMOS mirror on a ring on s has its body on s} -setup {
    lah::kit sky130
    mirror load -dev pfet_01v8 -ratio 2:2 -w 2 -l 0.5 -centroid
    lah::guard load -ring ntap -net s
} -body {
    lah::schematic load
} -cleanup {
    lah::reset
} -result {* load: lah mirror written by lah::schematic from its call
.subckt load ref out s
Xload_ref ref ref s s sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2
Xload_out out ref s s sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2
.ends load
}

# name the ports
test mirror-7.1 {a mirror's ports are ref, out, s and the ring net} -setup {
    lah::kit sg13g2
    mirror tail
    lah::guard tail -ring ptap
} -body {
    lah::ports tail
} -cleanup {
    lah::reset
} -result {ref out s vss}

test mirror-7.2 {a ring on s adds no port and a shield adds one} -setup {
    lah::kit sg13g2
    mirror load -dev pfet_01v8 -ratio 2:2 -centroid
    lah::guard load -ring ntap -net s
    mirror bias -dev pfet_01v8 -ratio 2:2 -centroid
    lah::guard bias -ring ntap -shield vss
} -body {
    list [lah::ports load] [lah::ports bias]
} -cleanup {
    lah::reset
} -result {{ref out s} {ref out s vdd vss}}

# refuse a ring on a net of the mirror itself
test mirror-8.1 {ref and out are refused as ring or shield net} -setup {
    lah::kit sky130
    mirror m -dev pfet_01v8
} -body {
    set result {}
    foreach option {-net -shield} {
        foreach net {ref out} {
            catch {lah::guard m -ring ntap $option $net} message
            lappend result $message
        }
    }
    return $result
} -cleanup {
    lah::reset
} -result {{lah::guard m: -net ref is a terminal of the mirror itself} {lah::guard m: -net out is a terminal of the mirror itself} {lah::guard m: -shield ref is a terminal of the mirror itself} {lah::guard m: -shield out is a terminal of the mirror itself}}

test mirror-8.2 {a pair's own nets are free for a mirror's ring, and the mirror's for a pair's} -setup {
    lah::kit sky130
    mirror m
    lah::pair p -dev pfet_01v8 -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 1
} -body {
    lah::guard m -ring ptap -net da
    lah::guard p -ring ntap -net ref
    list [dict get $lah::prims m ring net] [dict get $lah::prims p ring net]
} -cleanup {
    lah::reset
} -result {da ref}

test mirror-8.3 {the ring must suit the mirror's well} -setup {
    lah::kit sg13g2
    mirror m -dev nfet_01v8
} -body {
    lah::guard m -ring ntap
} -cleanup {
    lah::reset
} -returnCodes error -result {lah::guard m: a nmos primitive sits in a well that only a ptap ring can tie, not ntap}

# refuse a mirror left without a guard
test mirror-9.1 {sky130: a mirror without a guard fails about its well and writes nothing} -body {
    build sky130 no_guard [list $good_pair $good_guard {lah::mirror tail -dev nfet_01v8 -ratio 2:2 -l 1 -centroid}]
} -cleanup {
    lah::reset
} -result {1 {lah::build: mirror tail has no guard ring, so nothing ties its well} {}}

test mirror-9.2 {sg13g2: a garbled ratio after good calls writes nothing} -body {
    build sg13g2 garbled [list $good_pair $good_guard {lah::mirror tail -dev nfet_01v8 -ratio 1-4 -l 1}]
} -cleanup {
    lah::reset
} -match glob -result {1 {lah::mirror tail: -ratio must be two whole numbers*} {}}

removeDirectory mirror_scratch_[pid]
cleanupTests
