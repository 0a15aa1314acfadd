# Gain-code decoder Icarus tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [makeDirectory gain_decoder_scratch]
set bench [file join $here gain_decoder_tb.v]
set rtl [file join $root rtl gain_decoder.v]
set tools {iverilog iverilog vvp vvp}

# find a tool on the PATH, or fail naming it
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        return -code error "missing tool: $name"
    }
    return $path
}

# run a command in the scratch folder, and collect its status and output
proc collect {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output]} {
        set status -1
        if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $::errorCode 2]
        }
    }
    return [dict create status $status output $output]
}

# compile the testbench with a decoder source and run it
proc icarus {source} {
    puts "  icarus on $source"
    set compiler [tool [dict get $::tools iverilog]]
    set runner [tool [dict get $::tools vvp]]
    set program [file join $::scratch gain_decoder.vvp]
    file delete -force $program
    set built [collect {*}$compiler -g2005 -Wall -o $program $source $::bench]
    if {[dict get $built status] != 0} {
        return [dict create status compile output [dict get $built output]]
    }
    return [collect {*}$runner -n $program]
}

# tell pass only for a zero status, eight good codes and the closing line
proc verdict {result} {
    set output [dict get $result output]
    set good [regexp -all -line {^code \d: sel [01]{7}, sel\d high, ok$} $output]
    if {[dict get $result status] == 0 && $good == 8
            && [regexp -line {^gain_decoder: 8 codes passed$} $output]} {
        return pass
    }
    return fail
}

# copy the RTL into a fresh folder and apply a patch of the cases to it
proc patched {patch} {
    set folder [file join $::scratch patched]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy $::rtl [file join $folder rtl]
    set result [collect [tool patch] -d $folder -p1 --no-backup-if-mismatch -i [file join $::cases $patch]]
    if {[dict get $result status] != 0} {
        return -code error "patch $patch did not apply: [dict get $result output]"
    }
    return [file join $folder rtl gain_decoder.v]
}

test gain_decoder-1.1 {the decoder passes the exhaustive test} -body {
    verdict [icarus $rtl]
} -result pass

test gain_decoder-1.2 {every code lights its own select, and code 7 lights sel6} -body {
    set output [dict get [icarus $rtl] output]
    regexp -all -inline -line {^code \d: sel [01]{7}} $output
} -result {{code 0: sel 0000001} {code 1: sel 0000010} {code 2: sel 0000100} {code 3: sel 0001000}\
    {code 4: sel 0010000} {code 5: sel 0100000} {code 6: sel 1000000} {code 7: sel 1000000}}

test gain_decoder-2.1 {a decoder that drops code 7 fails with a non-zero status} -body {
    set result [icarus [patched decoder_bug_code7.patch]]
    list [verdict $result] [expr {[dict get $result status] != 0}] \
        [regexp -line {^code 7: sel 0000000, expected sel6 alone, FAILED$} [dict get $result output]]
} -result {fail 1 1}

test gain_decoder-2.2 {a decoder that reads the code MSB first fails at codes 1, 3, 4 and 6} -body {
    set result [icarus [patched decoder_bug_bit_order.patch]]
    list [verdict $result] [expr {[dict get $result status] != 0}] \
        [regexp -all -inline -line {^code \d(?=: .*FAILED$)} [dict get $result output]]
} -result {fail 1 {{code 1} {code 3} {code 4} {code 6}}}

test gain_decoder-3.1 {a decoder source that does not compile fails} -body {
    set result [icarus [file join $cases decoder_garbled.v]]
    list [verdict $result] [dict get $result status]
} -result {fail compile}

test gain_decoder-3.2 {a missing decoder source fails} -body {
    verdict [icarus [file join $cases no_such_decoder.v]]
} -result fail

test gain_decoder-3.3 {a missing simulator fails the test, naming it} -body {
    set saved $tools
    dict set tools vvp no_such_vvp
    try {
        icarus $rtl
    } finally {
        set tools $saved
    }
} -returnCodes error -result {missing tool: no_such_vvp}

test gain_decoder-3.4 {a missing compiler fails the test, naming it} -body {
    set saved $tools
    dict set tools iverilog no_such_iverilog
    try {
        icarus $rtl
    } finally {
        set tools $saved
    }
} -returnCodes error -result {missing tool: no_such_iverilog}

cleanupTests
