# VGA bench tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set scratch [makeDirectory vga_benches_scratch]
source [file join [file dirname [file normalize [info script]]] cases vga_bench.tcl]
set benches {gain bw loop thd noise supply offset psrr}
set taps {49 41 33 26 20 15 11}

# give the gain in dB of a tap n units from vin with an ideal op-amp
proc ratio_db {n {units 97}} {
    return [expr {20*log10(($units - $n)/double($n))}]
}

# give the closed-loop gain at f at code 6 with the stand-in's macromodel:
#   H = (86/11) L / (1 + L),  L = beta A(f) N(f),  beta = 11/97,
#   with A and N as in the loop tests
proc closed_loop {f changes} {
    set p [dict merge {a0 1e6 f1 1e15 f2 1e15 f3 1e15 notch_f 1e9 notch_q 1 notch_k 0} $changes]
    set w [expr {2*acos(-1)*$f}]
    set loop [list [expr {[dict get $p a0]*11/97.0}] 0]
    foreach pole {f1 f2 f3} {
        set loop [cdiv $loop [list 1 [expr {$f/[dict get $p $pole]}]]]
    }
    set inductance [expr {1e3/([dict get $p notch_q]*2*acos(-1)*[dict get $p notch_f])}]
    set capacitance [expr {[dict get $p notch_q]/(1e3*2*acos(-1)*[dict get $p notch_f])}]
    set tank [cdiv [list 0 [expr {$w*$inductance}]] [list [expr {1 - $w*$w*$inductance*$capacitance}] 0]]
    set band [cdiv $tank [cadd [list 1e3 0] $tank]]
    set loop [cmul $loop [cadd {1 0} [cmul [list [expr {-[dict get $p notch_k]}] 0] $band]]]
    return [expr {86/11.0*[cabs [cdiv $loop [cadd {1 0} $loop]]]}]
}

# give the first frequency in MHz where the gain falls 3 dB below its value
# at 10 kHz, from a fine scan refined by bisection
proc hand_f3db {changes} {
    set target [expr {[closed_loop 1e4 $changes]*10**(-3/20.0)}]
    set previous 1e4
    for {set step 1} {$step <= 12000} {incr step} {
        set f [expr {1e4*10**(6.0*$step/12000)}]
        if {[closed_loop $f $changes] < $target} {
            set low $previous
            set high $f
            for {set round 0} {$round < 60} {incr round} {
                set middle [expr {sqrt($low*$high)}]
                if {[closed_loop $middle $changes] < $target} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return [expr {$low/1e6}]
        }
        set previous $f
    }
    error "the hand gain never falls 3 dB"
}

# give a copy of the gates stand-in with one text replaced
proc decoder {name from to {source ""}} {
    if {$source eq ""} {
        set source $::gates
    }
    set text [read_text $source]
    if {[string first $from $text] < 0} {
        error "the decoder stand-in holds no \"$from\""
    }
    set path [file join $::scratch decoders $name.sp]
    write_text $path [string map [list $from $to] $text]
    return $path
}

set ideal [standin ideal {}]
set ideal_decks [decks ideal $ideal]

# a stand-in on which every bench finds a figure
set working [standin working {a0 1e5 f1 1e3 f2 150e6 kps 1m}]
set working_decks [decks working $working]

test vga_benches-1.1 {the steps of the ideal stand-in are the resistor ratios' steps} -body {
    set result [simulate $ideal_decks gain]
    set expected {}
    for {set code 1} {$code < 7} {incr code} {
        lappend expected [expr {[ratio_db [lindex $taps $code]] - [ratio_db [lindex $taps $code-1]]}]
    }
    set steps [figures $result step1_db step2_db step3_db step4_db step5_db step6_db]
    report "hand steps $expected, bench $steps"
    list [within 1e-4 [lmap n $taps {ratio_db $n}] [figures $result g0_db g1_db g2_db g3_db g4_db g5_db g6_db]] \
        [within 1e-4 $expected $steps]
} -result {1 1}

# The unit from 12 to 13 units above vin is 1.5 units long, so taps 15 and up
# sit 15.5, 20.5 ... units from vin with 82, 76 ... units above them:
# step 6 = 20 log10(86.5/11) - 20 log10(82/15.5) = 3.443 dB.
test vga_benches-1.2 {one unit 50 % longer between taps 11 and 15 gives the hand step 6} -body {
    set text [read_text $ideal]
    set line "R13 u12 u13 {ru}"
    if {[string first $line $text] < 0} {
        error "the stand-in has no line $line"
    }
    set netlist [file join $scratch cells long_unit.sp]
    write_text $netlist [string map [list $line "R13 u12 u13 {1.5*ru}"] $text]
    set step6 [lindex [figures [simulate [decks long_unit $netlist] gain] step6_db] 0]
    set hand [expr {20*log10(86.5/11) - 20*log10(82/15.5)}]
    report "hand step 6 $hand dB, bench $step6 dB"
    list [within 1e-4 $hand $step6] [expr {$step6 > 3.3}]
} -result {1 1}

# One pole at 1 kHz and a0 = 1e5 put the closed-loop pole at
# 1 kHz x (1 + 1e5 x 11/97) = 11.34 MHz, and the 3 dB point just below it.
test vga_benches-2.1 {one pole gives the hand bandwidth} -body {
    set changes {a0 1e5 f1 1e3}
    set hand [hand_f3db $changes]
    lassign [figures [simulate [decks one_pole [standin one_pole $changes]] bw] f3db_mhz] f3db_mhz
    report "hand $hand MHz, bench $f3db_mhz MHz"
    within [expr {0.005*$hand}] $hand $f3db_mhz
} -result 1

test vga_benches-2.2 {a response that peaks before it falls gives the fall, not the peak} -body {
    set changes {a0 1e5 f1 1e3 f2 8e6}
    set hand [hand_f3db $changes]
    set peak [expr {20*log10([closed_loop 6e6 $changes]/[closed_loop 1e4 $changes])}]
    lassign [figures [simulate [decks peaking [standin peaking $changes]] bw] f3db_mhz] f3db_mhz
    report "peak [format %.2f $peak] dB, hand $hand MHz, bench $f3db_mhz MHz"
    list [expr {$peak > 1}] [within [expr {0.005*$hand}] $hand $f3db_mhz]
} -result {1 1}

# A notch at 3 MHz dips the closed-loop gain by more than 3 dB well below the
# roll-off near 11 MHz; at 60 MHz it lies above the roll-off.
test vga_benches-2.3 {of two falls the first is taken when it is a notch below the roll-off} -body {
    set changes {a0 1e5 f1 1e3 notch_f 3e6 notch_q 1 notch_k 0.9}
    set hand [hand_f3db $changes]
    lassign [figures [simulate [decks notch_low [standin notch_low $changes]] bw] f3db_mhz] f3db_mhz
    report "hand $hand MHz, bench $f3db_mhz MHz"
    list [expr {$hand < 3}] [within [expr {0.005*$hand}] $hand $f3db_mhz]
} -result {1 1}

test vga_benches-2.4 {of two falls the first is taken when it is the roll-off below a notch} -body {
    set changes {a0 1e5 f1 1e3 notch_f 60e6 notch_q 1 notch_k 0.9}
    set hand [hand_f3db $changes]
    lassign [figures [simulate [decks notch_high [standin notch_high $changes]] bw] f3db_mhz] f3db_mhz
    report "hand $hand MHz, bench $f3db_mhz MHz"
    list [expr {$hand > 10}] [within [expr {0.005*$hand}] $hand $f3db_mhz]
} -result {1 1}

# Referred to vin at code 6 with an ideal op-amp, the 11 units below the tap,
# the 86 above it and the op-amp's input resistor rn give
#   vn^2 = 4kT ru 11 x 97/86 + 4kT rn (97/86)^2, at 300.15 K.
test vga_benches-3.1 {the input noise is the hand figure of the string and the op-amp} -body {
    lassign [figures [simulate [decks noisy [standin noisy {rn 1e3}]] noise] vn_nv] vn_nv
    set four_kt [expr {4*1.380649e-23*300.15}]
    set hand [expr {sqrt($four_kt*104*11*97/86.0 + $four_kt*1e3*(97/86.0)**2)*1e9}]
    report "hand $hand nV/rtHz, bench $vn_nv nV/rtHz"
    within [expr {0.002*$hand}] $hand $vn_nv
} -result 1

test vga_benches-4.1 {the supply current is the cell's current plus ibias} -body {
    lassign [figures [simulate [decks quiet [standin quiet {iq 500u}]] supply] idd_ua] idd_ua
    within 1e-3 510 $idd_ua
} -result 1

# A coupling kps from vdd to the positive input is an input offset of kps x vdd,
# and a supply gain of kps x 97/11 against a signal gain of 86/11.
test vga_benches-5.1 {the offset of a supply coupling is kps times vdd, with its sign} -body {
    set positive [simulate [decks coupled [standin coupled {kps 1m}]] offset]
    set negative [simulate [decks coupled_negative [standin coupled_negative {kps -2m}]] offset]
    list [within 1e-4 1.8 [figures $positive vos_mv]] [within 1e-4 -3.6 [figures $negative vos_mv]]
} -result {1 1}

test vga_benches-5.2 {the supply rejection is the hand ratio of the two gains} -body {
    lassign [figures [simulate [decks coupled [standin coupled {kps 1m}]] psrr] psrr_db] psrr_db
    set hand [expr {20*log10(86/(1e-3*97))}]
    report "hand $hand dB, bench $psrr_db dB"
    within 0.01 $hand $psrr_db
} -result 1

test vga_benches-5.3 {a supply that reaches the output not at all fails the rejection bench} -body {
    voided [simulate $ideal_decks psrr]
} -result 1

test vga_benches-5.4 {an amplifier that never falls 3 dB or crosses 0 dB fails the bandwidth and loop benches} -body {
    list [voided [simulate $ideal_decks bw]] [voided [simulate $ideal_decks loop]]
} -result {1 1}

# Every bench checks the selects after the code is applied. A decoder whose
# selects all stay at 0, as d_cosim holds them at the operating point, must
# stop every bench with its error line and exit 1, either of which voids a
# run in signoff.
test vga_benches-6.1 {selects held low stop every bench} -body {
    set gates_low [decoder held_low "out_high={vdd}" "out_high=0"]
    set cosim_low [decoder held_low_cosim "out_high={vdd}" "out_high=0" $cosim]
    set folder [decks held_low $working -gates $gates_low -cosim $cosim_low]
    lmap bench $benches {stopped [simulate $folder $bench]}
} -result {1 1 1 1 1 1 1 1}

test vga_benches-6.2 {a stand-in with the right decoder runs every bench} -body {
    lmap bench $benches {voided [simulate $working_decks $bench]}
} -result {0 0 0 0 0 0 0 0}

# Read with its bits reversed, code 6 lights sel3 and code 1 lights sel4,
# while code 0 stays code 0.
test vga_benches-6.3 {a decoder with reversed bits stops every bench but loop, at the first wrong code} -body {
    set reversed [file join $cases vga_decoder_reversed.sp]
    set cosim_reversed [decoder reversed_cosim {[c0 c1 c2]} {[c2 c1 c0]} $cosim]
    set folder [decks reversed $working -gates $reversed -cosim $cosim_reversed]
    set results [lmap bench $benches {simulate $folder $bench}]
    list [lmap result $results {stopped $result}] [voided [lindex $results 2]] \
        [regexp -line {^Error: code 1 must raise sel1 alone} [dict get [lindex $results 0] log]] \
        [regexp -line {^Error: code 6 must raise sel6 alone} [dict get [lindex $results 1] log]]
} -result {{1 1 0 1 1 1 1 1} 0 1 1}

test vga_benches-6.4 {a decoder that lights sel5 with sel6 stops the bench} -body {
    set double [decoder double {Aselect5 [b0 n1 b2] s5 and3} {Aselect5 [b1 b2] s5 and2}]
    stopped [simulate [decks double $working -gates $double] bw]
} -result 1

# A select counts as high from 0.9 vdd and as low up to 0.1 vdd.
test vga_benches-7.1 {a high select at 0.89 vdd stops the bench, one at 0.91 vdd does not} -body {
    set weak [decoder weak_high "out_high={vdd}" "out_high={0.89*vdd}"]
    set strong [decoder strong_high "out_high={vdd}" "out_high={0.91*vdd}"]
    list [stopped [simulate [decks weak_high $working -gates $weak] bw]] \
        [voided [simulate [decks strong_high $working -gates $strong] bw]]
} -result {1 0}

test vga_benches-7.2 {low selects at 0.11 vdd stop the bench, at 0.09 vdd they do not} -body {
    set weak [decoder weak_low "out_low=0" "out_low={0.11*vdd}"]
    set strong [decoder strong_low "out_low=0" "out_low={0.09*vdd}"]
    list [stopped [simulate [decks weak_low $working -gates $weak] bw]] \
        [voided [simulate [decks strong_low $working -gates $strong] bw]]
} -result {1 0}

test vga_benches-8.1 {a netlist that is gone when the bench runs fails it} -body {
    set netlist [standin gone {a0 1e5 f1 1e3 f2 150e6 kps 1m}]
    set folder [decks gone $netlist]
    file delete $netlist
    lmap bench $benches {voided [simulate $folder $bench]}
} -result {1 1 1 1 1 1 1 1}

test vga_benches-8.2 {a cell without port vfb fails every bench} -body {
    set text [string map {" vin vout vfb vcm " " vin vout vcm "} [read_text $working]]
    set netlist [file join $scratch cells no_vfb.sp]
    write_text $netlist $text
    set folder [decks no_vfb $netlist]
    lmap bench $benches {voided [simulate $folder $bench]}
} -result {1 1 1 1 1 1 1 1}

test vga_benches-8.3 {a decoder file that is gone when the bench runs fails it} -body {
    set gone [decoder gone_gates "out_low=0" "out_low=0"]
    set folder [decks gone_gates $working -gates $gone]
    file delete $gone
    voided [simulate $folder bw]
} -result 1

# The project's decoders drop in for the stand-ins: the gates as they are,
# and d_cosim in the copy that make rtl writes with the project's root filled
# in, as signoff fills in $ROOT.
test vga_benches-9.1 {the project's decoders run every bench} -body {
    report "make rtl"
    if {[catch {exec make -C $root --no-print-directory rtl 2>@1} output]} {
        error "make rtl failed: $output"
    }
    set folder [decks project_decoders $working -gates [file join $root benches vga decoder_gates.sp] \
        -cosim [file join $root build rtl decoder_cosim.sp]]
    set results [lmap bench $benches {simulate $folder $bench}]
    list [lmap result $results {voided $result}] \
        [regexp {selects at code 6: 0 0 0 0 0 0 1.8 V} [dict get [lindex $results 1] log]] \
        [within 1e-3 0.4 [figures [lindex $results 3] out_vpp]]
} -result {{0 0 0 0 0 0 0 0} 1 1}

removeDirectory vga_benches_scratch
cleanupTests
