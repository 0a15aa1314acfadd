# Capacitor array hand cross-check

# Sums the extracted array's capacitance from each bit to the top plate in
# Tcl, each MIM device from its W and L with the kit model's coefficients,
# and compares the worst bit's weight error with the figure that the
# cdac_weights bench gave. It exits 0 on agreement, 1 on disagreement and 2 on
# an input it cannot read.

set tool crosscheck_cdac
source [file join [file dirname [file normalize [info script]]] .. benches array_common.tcl]

# The bench's AC reading and this sum use the same model equations, so they
# differ only by the MIM's series resistance and ngspice's rounding, far below
# 1 %. So 2 % of the larger figure plus 0.0005 percentage points is allowed,
# which catches a factor of 2 from 0.0011 % of full scale up, and a swapped
# sign of a bit's figure from 0.0003 % up.
set relative 0.02
set absolute 0.0005

# each kit's MIM device, the file of its typical coefficients and its model file
set mims {
    sky130 {
        model sky130_fd_pr__cap_mim_m3_1
        parameters sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
        equations sky130A/libs.tech/combined/continuous/models_capacitors.spice
    }
    sg13g2 {
        model cap_cmim
        parameters ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
        equations ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib
    }
}

# read a kit file, or the text of one subcircuit in it
proc kit_text {path {subcircuit ""}} {
    if {[catch {read_text $path} text]} {
        fail "cannot read the kit's model file: $text" 2
    }
    if {$subcircuit eq ""} {
        return $text
    }
    if {![regexp -nocase -indices "\\.subckt\\s+$subcircuit\\s" $text start]} {
        fail "the kit's model file $path holds no subcircuit $subcircuit" 2
    }
    set text [string range $text [lindex $start 0] end]
    return [string range $text 0 [string first .ends [string tolower $text]]]
}

# find one pattern in a kit text and return its captures
proc find_in {text pattern where} {
    set found [regexp -inline -nocase -- $pattern $text]
    if {![llength $found]} {
        fail "$where holds no match for $pattern, so its MIM model is not the one this check knows" 2
    }
    return [lrange $found 1 end]
}

# read a kit's MIM coefficients as F/um2 of area, F/um of perimeter and um of side growth
proc coefficients {kit} {
    set root [environment PDK_ROOT 2]
    dict with ::mims $kit {}
    set parameters [file join $root $parameters]
    set equations [file join $root $equations]
    set values [kit_text $parameters]
    set device [kit_text $equations $model]
    if {$kit eq "sky130"} {
        # signoff's header sets corner_factor to 1, and the nominal corner's factor term is 0
        set pattern {\.param\s+%s\s*=\s*\{([-+.0-9e]+)\+corner_factor\*([-+.0-9e]+)\}}
        lassign [find_in $values [format $pattern sw_cap_mim_ca] $parameters] base step
        set area [expr {$base + $step}]
        lassign [find_in $values [format $pattern sw_cap_mim_dw] $parameters] base step
        set growth [expr {($base + $step) * 1e6}]

        # hold the model to C = ca (w + dw) (l + dw), with no perimeter term
        foreach pattern {
            {wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}}
            {lc\s*=\s*\{l\+sw_cap_mim_dw\*1e6\}}
            {carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*}
            {\nc1\s+c0\s+c1\s+c\s*=\s*\{carea\}\s}
        } {
            find_in $device $pattern "$model in $equations"
        }
        return [list $area 0.0 $growth]
    }

    # the typical section sets the area coefficient, the model the perimeter one
    lassign [find_in $values {\.lib\s+cap_typ\s+\.param\s+cap_carea\s*=\s*([-+.0-9e]+)\s} $parameters] area
    set pattern {\.model\s+cmim_core\s+C\s*\([^)]*\sCJ=cap_carea\s+CJSW=([-+.0-9e]+)\)}
    lassign [find_in [kit_text $equations] $pattern $equations] perimeter
    find_in $device {\n\s*C1\s+1\s+MINUS\s+cmim_core\s+l=l/sf\s+w=w/sf\s+scale=1\s} "$model in $equations"
    return [list $area $perimeter 0.0]
}

# give a side in micrometres, whether Magic wrote it in um or in metres
proc micrometres {text} {
    set value [parse_value $text]
    # no MIM side is under 1 um, nor any over 1 mm
    return [expr {$value < 1e-3 ? $value * 1e6 : $value}]
}

# check the arguments
lassign [crosscheck_arguments crosscheck_cdac.tcl weight_err_pct_fs BIT _err_pct_fs] netlist record given
set cell [file rootname [file tail $record]]
report "summing $cell of $netlist against record $record"

# read the record, the kit's coefficients and the cell
if {[catch {read_array $record} array]} {
    fail "record $record: $array" 2
}
dict with array {}
require_items $given weight_err_pct_fs _err_pct_fs $bits bit
lassign [coefficients $kit] area perimeter growth
set model [dict get $mims $kit model]
report [format "%s: %g F/um2, %g F/um of perimeter, sides grown by %g um" $model $area $perimeter $growth]
lassign [checked_cell $netlist $cell 2] ports contents
require_ports $netlist $cell $ports [concat $top [dict keys $bits]] 2

# sum every capacitor between a bit's net and the top net
set nets [string tolower [concat $top [dict keys $bits]]]
set top [string tolower $top]
foreach net [dict keys $bits] {
    dict set capacitance [string tolower $net] 0.0
}
set devices 0
set elements 0
foreach statement $contents {
    lassign $statement number line
    set fields [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index $line 0]]
    if {$kind eq "r"} {
        continue
    }
    if {$kind eq "x"} {
        if {[catch {instance $fields} parts]} {
            fail "netlist line $number: $parts: $line" 2
        }
        lassign $parts nodes name parameters
        if {$name ne $model || [llength $nodes] != 2} {
            fail "netlist line $number: device $name is not the kit's two-terminal $model: $line" 2
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            fail "netlist line $number: a MIM device needs w and l: $line" 2
        }
        if {[catch {
            set width [expr {[micrometres [dict get $parameters w]] + $growth}]
            set length [expr {[micrometres [dict get $parameters l]] + $growth}]
        } message]} {
            fail "netlist line $number: $message: $line" 2
        }
        set farads [expr {$area * $width * $length + 2 * $perimeter * ($width + $length)}]
        incr devices
    } elseif {$kind eq "c"} {
        if {[catch {element_value $fields {c value}} parts]} {
            fail "netlist line $number: $parts: $line" 2
        }
        lassign $parts nodes farads
        incr elements
    } else {
        fail "netlist line $number: only capacitors, MIM devices and resistors are read: $line" 2
    }

    # count it where it joins the top plate to one bit
    set owners [lmap node $nodes {owner $node $nets}]
    set bit [lsearch -inline -exact -not $owners $top]
    if {$top in $owners && $bit ne "" && $bit in [dict keys $capacitance]} {
        dict set capacitance $bit [expr {[dict get $capacitance $bit] + $farads}]
    }
}
report "$devices devices of $model and $elements capacitors"
if {!$devices && !$elements} {
    fail "subcircuit $cell holds no capacitor" 2
}

# work out each bit's weight error as the bench does
set total 0.0
set units 0
dict for {net count} $bits {
    set farads [dict get $capacitance [string tolower $net]]
    if {$farads <= 0} {
        fail "bit $net has no capacitance to the top plate $top" 2
    }
    set total [expr {$total + $farads}]
    incr units $count
}
set worst 0.0
set computed [dict create]
dict for {net count} $bits {
    set farads [dict get $capacitance [string tolower $net]]
    set error [expr {($farads / $total - double($count) / $units) * 100.0}]
    puts [format "%s: %d units, %.6f fF to %s, error %+.6f %% of full scale" \
        $net $count [expr {$farads * 1e15}] $top $error]
    dict set computed ${net}_err_pct_fs $error
    set worst [expr {max($worst, abs($error))}]
}
dict set computed weight_err_pct_fs $worst
puts [format "weight_err_pct_fs: computed %.6f %% of full scale" $worst]

# compare every given figure within the tolerance
exit [compare_figures $given $computed $relative $absolute]
