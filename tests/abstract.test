# Unit abstract reader tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set reader [file join [file dirname $here] lib lah abstract.py]

# name the scratch folder by process, as other runs may share this directory
set scratch [file normalize [makeDirectory abstract_scratch_[pid]]]

# write boxes of "layer datatype x0 y0 x1 y1" nanometres into a cell
set writer {
import sys
import klayout.db as db

gds, cell_name = sys.argv[1:3]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)
for item in sys.argv[3:]:
    layer, datatype, x0, y0, x1, y1 = (int(value) for value in item.split())
    cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))
layout.write(gds)
}

proc gds {name boxes} {
    set path [file join $::scratch $name.gds]
    exec $::env(PYTHON_EXE) -c $::writer $path unit {*}$boxes 2>@1
    return $path
}

# run the reader
proc reader {gds cell out args} {
    set command [list $::env(PYTHON_EXE) $::reader $gds $cell $out {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind -> status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

# read a drawn unit
proc abstract_of {name boxes} {
    set out [file join $::scratch $name.tcl]
    lassign [reader [gds $name $boxes] unit $out {*}$::layers] status output
    if {$status} {
        error "reading $name exited with $status: $output"
    }
    set handle [open $out]
    set text [read $handle]
    close $handle
    return $text
}

# read a refused unit
proc refusal {name boxes args} {
    if {![llength $args]} {
        set args $::layers
    }
    set out [file join $::scratch $name.tcl]
    lassign [reader [gds $name $boxes] unit $out {*}$args] status output
    return [list [expr {$status != 0}] $output]
}

set layers {diff=1/0 poly=5/0 m1=8/0 nwell=31/0}

# draw the plain unit
set unit {
    diff    {1 0 0 0 1000 2000}
    poly    {5 0 400 -180 600 2500}
    source  {8 0 50 100 250 1900}
    drain   {8 0 650 100 950 1900}
    pad     {8 0 350 2200 650 2450}
    implant {14 0 -300 -250 1300 2300}
    well    {31 0 -600 -600 1600 2900}
}

proc boxes {pieces} {
    return [dict values $pieces]
}

# read terminals, diffusion and poly
test abstract-1.1 {source, drain and gate pad come out in nanometres} -body {
    set abstract [abstract_of plain [boxes $unit]]
    lmap key {s d g} {dict get $abstract $key}
} -result {{50 100 250 1900} {650 100 950 1900} {350 2200 650 2450}}

test abstract-1.2 {diffusion, poly and metal 1 come out as their boxes} -body {
    set abstract [abstract_of plain [boxes $unit]]
    lmap key {diff poly m1} {dict get $abstract $key}
} -result {{0 0 1000 2000} {400 -180 600 2500} {50 100 950 2450}}

# bound the unit, whose implant no layer argument names, as in the builds
test abstract-1.3 {the extent leaves out nwell and takes in the implant} -body {
    set abstract [abstract_of plain [boxes $unit]]
    dict get $abstract ext
} -result {-300 -250 1300 2500}

test abstract-1.4 {the spans cover the named layers but the well} -body {
    set abstract [abstract_of plain [boxes $unit]]
    set span [dict get $abstract span]
    list [lsort [dict keys $span]] [dict get $span diff] [dict get $span poly] [dict get $span m1]
} -result {{diff m1 poly} {0 1000} {400 600} {50 950}}

test abstract-1.5 {the abstract is one dict of the eight keys} -body {
    lsort [dict keys [abstract_of plain [boxes $unit]]]
} -result {d diff ext g m1 poly s span}

# name source and drain by position
test abstract-2.1 {the wide drain drawn left is read as the source} -body {
    set swapped [dict merge $unit {
        source {8 0 650 100 950 1900}
        drain  {8 0 50 100 350 1900}
    }]
    set abstract [abstract_of swapped [boxes $swapped]]
    list [dict get $abstract s] [dict get $abstract d]
} -result {{50 100 350 1900} {650 100 950 1900}}

test abstract-2.2 {a drain that ends lower, which the reader meets first, stays the drain} -body {
    set shorter [dict merge $unit {drain {8 0 650 100 950 1600}}]
    set abstract [abstract_of shorter [boxes $shorter]]
    list [dict get $abstract s] [dict get $abstract d]
} -result {{50 100 250 1900} {650 100 950 1600}}

test abstract-2.3 {the plain unit written drain first keeps its source left} -body {
    set order [list [dict get $unit drain] [dict get $unit source] \
        {*}[boxes [dict remove $unit source drain]]]
    set abstract [abstract_of drain_first $order]
    list [dict get $abstract s] [dict get $abstract d]
} -result {{50 100 250 1900} {650 100 950 1900}}

# refuse unreadable units
test abstract-3.1 {a missing GDS file fails} -body {
    lassign [reader [file join $scratch missing.gds] unit [file join $scratch missing.tcl] {*}$layers] status output
    list [expr {$status != 0}] $output
} -match glob -result {1 {*missing.gds*}}

test abstract-3.2 {a missing cell fails} -body {
    lassign [reader [gds named [boxes $unit]] other [file join $scratch named.tcl] {*}$layers] status output
    list [expr {$status != 0}] $output
} -match glob -result {1 {*abstract: no cell other in *named.gds*}}

test abstract-3.3 {a unit without a gate pad fails} -body {
    refusal padless [boxes [dict remove $unit pad]]
} -match glob -result {1 {*abstract: cell unit has no metal 1 for terminal g*}}

test abstract-3.4 {two gate pads above the diffusion fail} -body {
    refusal two_pads [boxes [dict merge $unit {
        pad    {8 0 100 2200 300 2450}
        second {8 0 700 2200 900 2450}
    }]]
} -match glob -result {1 {*abstract: cell unit has two metal 1 shapes for terminal g*}}

test abstract-3.5 {metal 1 below the diffusion fails} -body {
    refusal below [boxes [dict merge $unit {below {8 0 350 -500 650 -300}}]]
} -match glob -result {1 {*abstract: cell unit has metal 1 below its diffusion*}}

test abstract-3.6 {metal 1 across the gate fails} -body {
    refusal across [boxes [dict merge $unit {across {8 0 300 500 600 1500}}]]
} -match glob -result {1 {*abstract: cell unit has metal 1 across its gate*}}

# refuse garbled layers
test abstract-3.7 {a layer without a datatype fails} -body {
    set good [lindex [refusal garbled [boxes $unit]] 0]
    set bad [lindex [refusal garbled [boxes $unit] diff=1/0 poly=5/0 m1=8 nwell=31/0] 0]
    list $good $bad
} -result {0 1}

test abstract-3.8 {a layer without an equals sign fails} -body {
    set good [lindex [refusal garbled [boxes $unit]] 0]
    set bad [lindex [refusal garbled [boxes $unit] diff=1/0 poly=5/0 m1:8/0 nwell=31/0] 0]
    list $good $bad
} -result {0 1}

cleanupTests
