# VGA small-signal model

# The sizing script sources this file. The loop is broken at vfb: a test
# source drives the string from vfb, the string feeds the inverting input
# through the closed switch, and the op-amp's output carries the load and the
# string's input admittance. Every node of the op-amp and every unit of the
# string is kept, so every pole and zero is in the loop gain.

namespace eval vga {}

# complex numbers as {re im}
proc vga::c {re {im 0.0}} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc vga::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc vga::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc vga::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc vga::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "vga::div: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc vga::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc vga::phase {a} {
    lassign $a re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# solve a dense complex system by Gaussian elimination with pivoting
proc vga::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[magnitude [lindex $matrix $i $k]] > [magnitude [lindex $matrix $pivot $k]]} {
                set pivot $i
            }
        }
        if {[magnitude [lindex $matrix $pivot $k]] == 0} {
            error "vga::solve: singular matrix at row $k"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [div [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [sub [lindex $matrix $i $j] [mul $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [sub [lindex $vector $i] [mul $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $n [c 0]]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [sub $sum [mul [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [div $sum [lindex $matrix $i $i]]
    }
    return $result
}

# multiply two chain matrices {A B C D}
proc vga::chain {m n} {
    lassign $m a b c d
    lassign $n e f g h
    return [list [add [mul $a $e] [mul $b $g]] [add [mul $a $f] [mul $b $h]] \
        [add [mul $c $e] [mul $d $g]] [add [mul $c $f] [mul $d $h]]]
}

# chain matrix of a string of units, with shunt admittances at some nodes
#
# Each unit is a pi of half its capacitance, its resistance and the other
# half. The chain runs from node "from" to node "to" (from > to), and shunts
# is a dict of node to admittance, for the nodes strictly between.
proc vga::string_chain {s ohms farads from to shunts} {
    set half [mul $s [c [expr {$farads / 2.0}]]]
    set unit [list [c 1] [c 0] $half [c 1]]
    set unit [chain $unit [list [c 1] [c $ohms] [c 0] [c 1]]]
    set unit [chain $unit [list [c 1] [c 0] $half [c 1]]]
    set matrix [list [c 1] [c 0] [c 0] [c 1]]
    for {set node $from} {$node > $to} {incr node -1} {
        if {$node != $from && [dict exists $shunts $node]} {
            set matrix [chain $matrix [list [c 1] [c 0] [dict get $shunts $node] [c 1]]]
        }
        set matrix [chain $matrix $unit]
    }
    return $matrix
}

# feedback network at one frequency: vinn over vfb, and the admittance at vfb
#
# The string has units of ohms and farads, N units from vin (node 0, AC
# ground) to vfb (node N). The closed switch at tap "tap" joins it through
# ron to the inverting input, which carries cin. Every open switch puts
# coff on its tap.
proc vga::feedback {s net} {
    set total [dict get $net units]
    set tap [dict get $net tap]
    set shunts {}
    foreach other [dict get $net taps] {
        if {$other != $tap} {
            dict set shunts $other [mul $s [c [dict get $net coff]]]
        }
    }
    set ohms [dict get $net ohms]
    set farads [dict get $net farads]
    lassign [string_chain $s $ohms $farads $tap 0 $shunts] a b c d
    set below [div $d $b]
    set input [add [c [dict get $net ron]] [div [c 1] [mul $s [c [dict get $net cin]]]]]
    set branch [div [c 1] $input]
    set load [add $below $branch]
    lassign [string_chain $s $ohms $farads $total $tap $shunts] a b c d
    set tap_over_vfb [div [c 1] [add $a [mul $b $load]]]
    set admittance [div [add $c [mul $d $load]] [add $a [mul $b $load]]]
    set vinn [mul $tap_over_vfb [div [c 1] [mul $input [mul $s [c [dict get $net cin]]]]]]
    return [list $vinn $admittance]
}

# op-amp at one frequency: vout for a unit voltage at the inverting input
#
# Nodes: tail, da (mirror input), x1 (first-stage output), cz (between Rz and
# Cc) and vout. Each device is a dict of gm, gds and the node capacitances.
proc vga::opamp {s amp load} {
    set gm1 [dict get $amp gm1]
    set gds1 [dict get $amp gds1]
    set gdst [dict get $amp gds_tail]
    set gml [dict get $amp gm_load]
    set gdsl [dict get $amp gds_load]
    set gm2 [dict get $amp gm2]
    set gds2 [dict get $amp gds2]
    set gdss [dict get $amp gds_source]
    set rz [dict get $amp rz]
    set cc [dict get $amp cc]

    set n 5
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        lappend matrix [lrepeat $n [c 0]]
    }
    set vector [lrepeat $n [c 0]]
    lassign {0 1 2 3 4} t a x z o

    # stamp a conductance or admittance between two nodes (-1 is ground)
    set stamp {{i j y} {
        upvar matrix matrix
        if {$i >= 0} { lset matrix $i $i [vga::add [lindex $matrix $i $i] $y] }
        if {$j >= 0} { lset matrix $j $j [vga::add [lindex $matrix $j $j] $y] }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [vga::sub [lindex $matrix $i $j] $y]
            lset matrix $j $i [vga::sub [lindex $matrix $j $i] $y]
        }
    }}
    # stamp a transconductance: current gm (vp - vn) from node "from" to node "into"
    set source {{from into p q gm} {
        upvar matrix matrix
        foreach {node sign} [list $from 1 $into -1] {
            if {$node < 0} { continue }
            if {$p >= 0} { lset matrix $node $p [vga::add [lindex $matrix $node $p] [vga::c [expr {$sign * $gm}]]] }
            if {$q >= 0} { lset matrix $node $q [vga::sub [lindex $matrix $node $q] [vga::c [expr {$sign * $gm}]]] }
        }
    }}

    # input pair: A has its gate on the inverting input, B on vcm (AC ground)
    apply $source $t $a $t -1 $gm1
    apply $stamp $t $a [c $gds1]
    apply $source $t $x $t -1 $gm1
    apply $stamp $t $x [c $gds1]
    set vector [lreplace $vector $t $t [c [expr {$gm1}]]]
    set vector [lreplace $vector $a $a [c [expr {-$gm1}]]]
    apply $stamp $t -1 [c $gdst]

    # mirror load and second stage
    apply $stamp $a -1 [c [expr {$gml + $gdsl}]]
    apply $source $x -1 $a -1 $gml
    apply $stamp $x -1 [c $gdsl]
    apply $source $o -1 $x -1 $gm2
    apply $stamp $o -1 [c [expr {$gds2 + $gdss}]]

    # compensation, node capacitances and the output load
    apply $stamp $x $z [c [expr {1.0 / $rz}]]
    apply $stamp $z $o [mul $s [c $cc]]
    foreach {node key} [list $t c_tail $a c_da $x c_x1 $o c_out] {
        apply $stamp $node -1 [mul $s [c [dict get $amp $key]]]
    }
    apply $stamp $o -1 $load
    apply $stamp $x $o [mul $s [c [dict get $amp c_x1_out]]]

    return [lindex [solve $matrix $vector] $o]
}

# loop gain at one frequency, positive real at DC for negative feedback
proc vga::loop_gain {frequency amp net} {
    set s [c 0 [expr {2 * acos(-1) * $frequency}]]
    lassign [feedback $s $net] vinn admittance
    set load [add [mul $s [c [dict get $amp c_load]]] $admittance]
    set vout [opamp $s $amp $load]
    return [mul [c -1] [mul $vout $vinn]]
}

# unity-gain frequency and phase margin from a logarithmic sweep
proc vga::margin {amp net {start 1e3} {stop 1e10} {per_decade 40}} {
    set previous {}
    set unwrapped 0.0
    set last_phase {}
    set steps [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$start * pow(10.0, double($k) / $per_decade)}]
        set gain [loop_gain $f $amp $net]
        set phase [phase $gain]
        if {$last_phase ne ""} {
            set jump [expr {$phase - $last_phase}]
            set unwrapped [expr {$unwrapped + $jump - 360.0 * round($jump / 360.0)}]
        } else {
            set unwrapped $phase
        }
        set last_phase $phase
        set magnitude [magnitude $gain]
        if {$k == 0 && $magnitude <= 1.0} {
            error "vga::margin: the loop gain is [format %.3g $magnitude] at [format %g $f] Hz, below 1 already"
        }
        if {$previous ne "" && $magnitude <= 1.0} {
            lassign $previous f0 m0 p0
            set share [expr {log($m0) / (log($m0) - log($magnitude))}]
            set ugf [expr {$f0 * pow($f / $f0, $share)}]
            set crossing [expr {$p0 + $share * ($unwrapped - $p0)}]
            return [dict create ugf $ugf pm [expr {180.0 + $crossing}] dc [magnitude [loop_gain $start $amp $net]]]
        }
        set previous [list $f $magnitude $unwrapped]
    }
    error "vga::margin: the loop gain stays above 1 up to [format %g $stop] Hz"
}

# closed-loop gain at one frequency, vout over vin
#
# The string feeds the inverting input from both ends, so the gain is
# A a / (1 + T), where a is vinn over vin with vfb held and T the loop gain.
proc vga::closed_gain {frequency amp net} {
    set s [c 0 [expr {2 * acos(-1) * $frequency}]]
    lassign [feedback $s $net] from_vfb admittance
    set total [dict get $net units]
    set mirrored [dict merge $net [list tap [expr {$total - [dict get $net tap]}] \
        taps [lmap tap [dict get $net taps] {expr {$total - $tap}}]]]
    set from_vin [lindex [feedback $s $mirrored] 0]
    set load [add [mul $s [c [dict get $amp c_load]]] $admittance]
    set gain [opamp $s $amp $load]
    set loop [mul [c -1] [mul $gain $from_vfb]]
    return [div [mul $gain $from_vin] [add [c 1] $loop]]
}

# closed-loop -3 dB frequency from the closed-loop gain
proc vga::closed_bandwidth {amp net {start 1e3} {stop 1e10} {per_decade 40}} {
    set low {}
    set steps [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$start * pow(10.0, double($k) / $per_decade)}]
        set gain [magnitude [closed_gain $f $amp $net]]
        if {$low eq ""} {
            set low $gain
        } elseif {$gain < $low / sqrt(2.0)} {
            set share [expr {log($previous / ($low / sqrt(2.0))) / log($previous / $gain)}]
            return [expr {$f / pow(10.0, (1.0 - $share) / $per_decade)}]
        }
        set previous $gain
    }
    error "vga::closed_bandwidth: no -3 dB point below [format %g $stop] Hz"
}
