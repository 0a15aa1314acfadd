# Wiring capacitance check

# Run as "tclsh benches/wiring_cap.tcl ?-tech FILE? NETLIST RECORD ?NET ...?"
# from the project's root, with the extracted netlist of a routed block and
# its block record, after "signoff run". It sums each net's capacitors in the
# netlist, estimates them by hand from the block's drawn shapes and the
# capacitance table of the Magic tech file of the record's kit, and exits 1
# when a ratio is out of bounds, 2 on an input it cannot read.

set tool wiring_cap
set here [file dirname [file normalize [info script]]]
source [file join $here array_common.tcl]

# The estimate leaves out the fringe from an edge onto the layer below and
# treats an edge that faces a neighbour as fully shielded, which puts it 11 to
# 15 % below Magic's figures on the VGA's nets on SKY130, and from 3 % above to
# 9 % below on SG13G2. 0.67 to 1.5 passes that and fails a net with half or
# twice the estimate.
set lowest 0.67
set highest 1.5

set default_nets {vfb vout vinn}

# Each kit gives its Magic tech file under PDK_ROOT, Magic's type names for
# each conductor and for the layers under a wire, its conductors from the
# bottom, and what its netlist holds of the devices. SG13G2's thin-oxide
# diffusion stands for all of its diffusion, and its table takes a gate for
# poly, so a gate's area adds to the capacitance of its net.
set kits {
    sky130 {
        tech {sky130A libs.tech magic sky130A.tech}
        conductors {*poly poly allli li allm1 m1 allm2 m2 allm3 m3 allm4 m4 allm5 m5}
        lowers {allpolynonres poly allactive active allactivenonfet active}
        stack {active poly li m1 m2 m3 m4 m5}
        devices "Transistor junctions (ad, as, pd, ps) and gates are model parameters, so the netlist and the estimate both leave them out."
    }
    sg13g2 {
        tech {ihp-sg13g2 libs.tech magic ihp-sg13g2.tech}
        conductors {allpoly poly allm1 m1 allm2 m2 allm3 m3 allm4 m4 allm5 m5 allm6 tm1 allm7 tm2}
        lowers {alldifflvnonfet active}
        stack {active poly m1 m2 m3 m4 m5 tm1 tm2}
        devices "Transistor junctions (ad, as, pd, ps) and gates are model parameters, so the estimate leaves them out. The netlist leaves out the junctions but holds each gate's area as poly over the substrate."
    }
}

# read a tech file as path, number and text of each line, with its includes
# in place
proc tech_lines {path {including {}}} {
    if {[file normalize $path] in $including} {
        return -code error "$path includes itself"
    }
    lappend including [file normalize $path]
    if {[catch {read_text $path} text]} {
        return -code error "cannot read $path: $text"
    }
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        if {[lindex $fields 0] ne "include" || [llength $fields] != 2} {
            lappend lines [list $path $number $line]
            continue
        }

        # find the file as Magic does, beside this one and with .tech added
        set name [lindex $fields 1]
        if {[file extension $name] ne ".tech"} {
            append name .tech
        }
        lappend lines {*}[tech_lines [file join [file dirname $path] $name] $including]
    }
    return $lines
}

# read the nominal capacitances of Magic's extract section as table lines
proc read_coefficients {path kit} {
    set conductors [dict get $::kits $kit conductors]
    set lowers [dict merge $conductors [dict get $::kits $kit lowers]]
    set stack [dict get $::kits $kit stack]
    set table {}
    set inside 0
    set nominal 1
    foreach entry [tech_lines $path] {
        lassign $entry file number line
        set fields [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        set keyword [lindex $fields 0]
        if {!$inside} {
            set inside [expr {$keyword eq "extract" && [llength $fields] == 1}]
            continue
        }
        if {$keyword eq "end"} {
            break
        }

        # take the lines of the plain style, which the variants () and * hold
        if {$keyword eq "variants"} {
            set names [split [lindex $fields 1] ,]
            set nominal [expr {"*" in $names || "()" in $names}]
            continue
        }
        if {!$nominal || $keyword ni {defaultareacap defaultperimeter defaultsidewall defaultoverlap}} {
            continue
        }
        set layer [expr {[dict exists $conductors [lindex $fields 1]] ? [dict get $conductors [lindex $fields 1]] : ""}]
        if {$layer eq ""} {
            continue
        }
        switch $keyword {
            defaultareacap - defaultperimeter {
                set key [list [expr {$keyword eq "defaultareacap" ? "area" : "perimeter"}] $layer]
                set values [lrange $fields 3 end]
                set count 1
            }
            defaultsidewall {
                set key [list sidewall $layer]
                set values [lrange $fields 3 end]
                if {[llength $values] == 1} {
                    lappend values 0
                }
                set count 2
            }
            defaultoverlap {
                set lower [lindex $fields 3]
                if {![dict exists $lowers $lower]} {
                    continue
                }
                set key [list overlap $layer [dict get $lowers $lower]]
                set values [lrange $fields 5 end]
                set count 1
            }
        }

        # allow a negative sidewall offset, which SG13G2 gives, but no negative capacitance
        if {[llength $values] != $count || [llength [lmap value $values {
                if {[string is double -strict $value]} continue
                set value
            }]] || [lindex $values 0] < 0} {
            return -code error "$file line $number is garbled: [string trim $line]"
        }
        if {[dict exists $table $key] && [dict get $table $key] ne $values} {
            return -code error "$file line $number gives [join $key { }] a second value: [string trim $line]"
        }
        dict set table $key $values
    }
    if {!$inside} {
        return -code error "$path has no extract section"
    }

    # require every coefficient that the estimate uses
    set missing {}
    foreach layer [lrange $stack 1 end] {
        foreach kind {area perimeter sidewall} {
            if {![dict exists $table [list $kind $layer]]} {
                lappend missing "$kind of $layer"
            }
        }
        foreach lower [lrange $stack 0 [lsearch $stack $layer]-1] {
            if {"$layer $lower" ne "poly active" && ![dict exists $table [list overlap $layer $lower]]} {
                lappend missing "overlap of $layer over $lower"
            }
        }
    }
    if {[llength $missing]} {
        return -code error "$path gives no [join $missing {, }]"
    }
    return [join [lmap {key values} $table {concat $key $values}] \n]
}

# sum every capacitor on each net, counting NET and its pieces NET__*
proc net_totals {body nets} {
    set totals [dict create]
    set pieces [dict create]
    foreach net $nets {
        dict set totals $net 0.0
        dict set pieces $net {}
    }
    foreach statement $body {
        lassign $statement number line
        if {[string tolower [string index $line 0]] ne "c"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[catch {element_value $fields {c value}} element]} {
            return -code error "netlist line $number: $element: $line"
        }
        lassign $element nodes value
        if {$value <= 0} {
            return -code error "netlist line $number: the capacitor is not positive: $line"
        }

        # count a capacitor between two pieces of one net once
        set touched {}
        foreach node $nodes {
            set net [owner $node $nets]
            if {$net eq ""} {
                continue
            }
            if {$node ni [dict get $pieces $net]} {
                dict lappend pieces $net $node
            }
            if {$net ni $touched} {
                lappend touched $net
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
        }
    }
    return [list $totals $pieces]
}

# find a point on a net that is no port, at the pin of a transistor on it
# The schematic names a device of primitive P as XP or XP_ROLE, and the
# primitive's record gives the port of each terminal and the pin of each port.
proc pin_point {net schematic folder places} {
    set terminals {drain gate source}
    foreach statement $schematic {
        lassign $statement number line
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [string index $line 0]] ne "x" || [catch {instance $fields} parts]} {
            continue
        }
        set position [lsearch -exact [lrange [lindex $parts 0] 0 2] $net]
        if {$position < 0} {
            continue
        }
        set name [string range [string tolower [lindex $fields 0]] 1 end]
        dict for {prim place} $places {
            if {$name eq $prim} {
                set role M
            } elseif {[string match ${prim}_* $name]} {
                set role [string toupper [string range $name [string length $prim]+1 end]]
            } else {
                continue
            }
            set record [dict get $place record]
            set lines [read_record [file join $folder $record]]
            foreach entry [record_lines $lines role] {
                lassign $entry - words
                if {[lindex $words 1] ne $role || [llength $words] != 6} {
                    continue
                }
                lassign [lrange $words 2 4] gate drain source
                set port [set [lindex $terminals $position]]
                foreach pin [record_lines $lines pin] {
                    lassign $pin - words
                    lassign $words - name layer - x0 y0 x1 y1
                    if {$name eq $port && [llength $words] == 8} {
                        lassign [dict get $place offset] x y
                        return [list $prim $port $layer [expr {($x0 + $x1) / 2 + $x}] [expr {($y0 + $y1) / 2 + $y}]]
                    }
                }
                return -code error "record $record has no pin $port for the $role [lindex $terminals $position] on $net"
            }
        }
    }
    return -code error "net $net is no port and no terminal of a transistor of a placed primitive"
}

# read the options and arguments
set tech ""
if {[lindex $argv 0] eq "-tech"} {
    set tech [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    fail "usage: tclsh wiring_cap.tcl ?-tech FILE? NETLIST RECORD ?NET ...?" 2
}
set nets [lmap net [lrange $argv 2 end] {string tolower $net}]
if {![llength $nets]} {
    set nets $default_nets
}
lassign $argv netlist record
foreach net $nets {
    if {![net_name $net]} {
        fail "\"$net\" is no net name" 2
    }
}

# read the block record
if {[catch {read_record $record} lines] || [catch {record_kit $lines} kit]
        || [catch {record_line $lines block} block]} {
    fail "record $record: [expr {[info exists block] ? $block : [info exists kit] ? $kit : $lines}]" 2
}
set cell [lindex $block 1 1]
set folder [file dirname $record]
set places [dict create]
foreach entry [record_lines $lines place] {
    lassign $entry number words
    lassign $words - prim path x y
    if {[llength $words] != 9 || ![string is integer -strict $x] || ![string is integer -strict $y]} {
        fail "record $record line $number is no place PRIM RECORD X Y X0 Y0 X1 Y1: $words" 2
    }
    dict set places $prim [dict create record $path offset [list $x $y]]
}
set layout [file join $folder gds $cell.gds]
report "reading $netlist and $layout of block $cell"

# sum the extracted capacitors
if {[catch {read_cell $netlist $cell} found]} {
    fail $found 2
}
lassign $found ports body
if {[catch {net_totals $body $nets} sums]} {
    fail $sums 2
}
lassign $sums extracted pieces
foreach net $nets {
    if {![llength [dict get $pieces $net]]} {
        fail "netlist $netlist has no capacitor on net $net" 2
    }
}

# read Magic's capacitances
if {$tech eq ""} {
    set tech [file join [environment PDK_ROOT 2] {*}[dict get $kits $kit tech]]
}
report "reading the capacitances of $kit in $tech"
if {[catch {read_coefficients $tech $kit} table]} {
    fail $table 2
}

# find each net in the layout, a port by its label and another net at a pin
set requests {}
foreach net $nets {
    if {$net in $ports} {
        lappend requests $net
        continue
    }
    if {[catch {lindex [record_line $lines call] 1} call] || [set position [lsearch -exact $call -netlist]] < 0} {
        fail "record $record: no call names the schematic" 2
    }
    set schematic [file join $folder [lindex $call $position+1]]
    if {[catch {read_text $schematic} text] || [catch {statements $text} statements]
            || [catch {pin_point $net $statements $folder $places} point]} {
        fail "schematic $schematic: [expr {[info exists point] ? $point : [info exists statements] ? $statements : $text}]" 2
    }
    lassign $point prim port layer x y
    report "finding $net at pin $port of $prim"
    lappend requests $net:$layer:$x:$y
}

# measure each net's shapes
report "tracing [join $nets {, }] in $layout"
set python [environment PYTHON_EXE 2]
if {[catch {exec $python [file join $here wiring_cap.py] $kit $layout $cell {*}$requests << $table 2>@stderr} output]} {
    fail "the shapes could not be measured: $output" 2
}
set estimate [dict create]
set rows {}
foreach line [split [string trim $output] \n] {
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields key net layer
    set numbers [lrange $fields 3 end]
    if {$key ne "layer" || $net ni $nets || [llength $numbers] != 7
            || [llength [lmap value $numbers {if {[string is double -strict $value]} continue; set value}]]} {
        fail "unreadable line from the shape measurement: $line" 2
    }
    lappend rows $fields
    set parts [tcl::mathop::+ {*}[lrange $numbers 3 end]]
    dict set estimate $net [expr {([dict exists $estimate $net] ? [dict get $estimate $net] : 0.0) + $parts}]
}

# print each net's shapes and their parts of the estimate
puts "Extracted: every capacitor of the netlist with a node on the net, to the substrate, the wells and other nets."
puts [dict get $kits $kit devices]
puts ""
puts [format "%-6s %-5s %10s %10s %9s %9s %9s %9s %9s" net layer area_um2 perim_um facing_um ground_fF overlap_fF fringe_fF side_fF]
foreach row $rows {
    puts [format "%-6s %-5s %10.2f %10.2f %9.2f %9.3f %9.3f %9.3f %9.3f" {*}[lrange $row 1 end]]
}
puts ""

# compare the sums with the estimates, the worst ratio the one furthest from 1
puts [format "%-6s %7s %13s %12s %7s" net pieces extracted_fF estimate_fF ratio]
set failed {}
set worst ""
foreach net $nets {
    if {![dict exists $estimate $net]} {
        fail "the shape measurement gave no figure for $net" 2
    }
    set sum [expr {[dict get $extracted $net] * 1e15}]
    set hand [dict get $estimate $net]
    set ratio [expr {$sum / $hand}]
    puts [format "%-6s %7d %13.3f %12.3f %7.3f" $net [llength [dict get $pieces $net]] $sum $hand $ratio]
    if {$ratio < $lowest || $ratio > $highest} {
        lappend failed $net
    }
    if {$worst eq "" || abs(log($ratio)) > abs(log($worst_ratio))} {
        set worst $net
        set worst_ratio $ratio
    }
}
puts ""
foreach net $nets {
    puts [format "%s_extracted_ff = %.4f" $net [expr {[dict get $extracted $net] * 1e15}]]
    puts [format "%s_estimate_ff = %.4f" $net [dict get $estimate $net]]
}
puts [format "worst_ratio = %.4f" $worst_ratio]
puts "worst_net = $worst"
if {[llength $failed]} {
    report "FAIL: the ratio of [join $failed {, }] lies outside $lowest to $highest"
    exit 1
}
report "every ratio lies within $lowest to $highest"
