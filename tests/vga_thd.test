# VGA distortion bench tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set scratch [makeDirectory vga_thd_scratch]
source [file join [file dirname [file normalize [info script]]] cases vga_bench.tcl]
set tone [file join $cases vga_tone.sp]

# run the distortion deck on a stand-in
proc distortion {name changes {source ""}} {
    set netlist [standin $name $changes $source]
    return [simulate [decks $name $netlist] thd]
}

# The thd deck sums harmonics 2 to 9 of ten periods against the fundamental,
# in the second of its two runs. ngspice's fourier command takes the same
# harmonics from the last period alone, so a copy of the deck that also runs
# fourier on the same waveforms gives a second figure.
test vga_thd-1.1 {the bench agrees with ngspice's fourier on one distorted waveform} -body {
    set netlist [standin distorted {a0 1e5 f1 1e3 f2 150e6 k2 0.5 k3 3}]
    set folder [decks distorted $netlist]
    set deck [file join $folder thd.sp]
    set text [read_text $deck]
    if {![regsub -line {^\s*linearize v\(vout\)$} $text "fourier 1meg v(vout)\n&" text]} {
        error "the thd deck has no linearize line"
    }
    write_text $deck $text
    set result [simulate $folder thd]
    set found [regexp -all -inline {THD: ([0-9.eE+-]+) %} [dict get $result log]]
    if {[llength $found] != 4} {
        error "fourier printed no THD for each run:\n[dict get $result log]"
    }
    set percent [lindex $found end]
    set fourier [expr {20*log10($percent/100)}]
    lassign [figures $result thd_dbc] thd_dbc
    report "fourier [format %.3f $fourier] dBc, bench $thd_dbc dBc"
    list [expr {$fourier < -30}] [within 0.2 $fourier $thd_dbc]
} -result {1 1}

# A tone of 0.2 V with a third harmonic of 0.2 V x 10^(-50/20) gives -50 dBc.
test vga_thd-1.2 {a tone with a third harmonic at -50 dBc reads -50 dBc within 0.05 dB, at 0.4 Vpp} -body {
    set third [expr {0.2*10**(-50/20.0)}]
    lassign [figures [distortion third [list a3 $third] $tone] thd_dbc out_vpp] thd_dbc out_vpp
    report "bench $thd_dbc dBc at $out_vpp Vpp"
    list [within 0.05 -50 $thd_dbc] [within 1e-4 0.4 $out_vpp]
} -result {1 1}

# A second harmonic at -40 dBc and a third at -50 dBc add up to
# 10 log10(10^-4 + 10^-5) = -39.586 dBc.
test vga_thd-1.3 {a tone with a second and a third harmonic gives their power sum} -body {
    set second [expr {0.2*10**(-40/20.0)}]
    set third [expr {0.2*10**(-50/20.0)}]
    lassign [figures [distortion both [list a2 $second a3 $third] $tone] thd_dbc] thd_dbc
    report "bench $thd_dbc dBc"
    within 0.05 [expr {10*log10(1e-4 + 1e-5)}] $thd_dbc
} -result 1

test vga_thd-1.4 {a pure tone reads below -120 dBc} -body {
    lassign [figures [distortion pure {a2 0 a3 0} $tone] thd_dbc] thd_dbc
    report "bench $thd_dbc dBc"
    expr {$thd_dbc < -120}
} -result 1

# The input amplitude is 0.2 V x 11 / 86, so a linear amplifier of gain
# 86/11 gives 0.4 Vpp at the output.
test vga_thd-2.1 {a linear amplifier of the resistor ratio swings 0.4 Vpp with no distortion} -body {
    lassign [figures [distortion linear {}] thd_dbc out_vpp] thd_dbc out_vpp
    report "bench $thd_dbc dBc at $out_vpp Vpp"
    list [expr {$thd_dbc < -120}] [within 1e-4 0.4 $out_vpp]
} -result {1 1}

removeDirectory vga_thd_scratch
cleanupTests
