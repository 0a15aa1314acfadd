# Back-end shape tests

package require tcltest
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set library [file join [file dirname $here] lib]
lappend auto_path $library
package require lah
set scratch [file normalize [makeDirectory shapes_scratch_[pid]]]

source [file join $library lah klayout.tcl]

# measure units and rings drawn by the SG13G2 back end; lengths in nm
set sg13g2_probe {
import os
import sys
import pya
sys.path.insert(0, library)
import sg13g2

M1 = (8, 0)
CONT = (6, 0)


def region(cell, layout, pair):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def off_grid(cell, layout):
    count = 0
    for index in layout.layer_indexes():
        for polygon in pya.Region(cell.begin_shapes_rec(index)).each():
            count += sum(1 for point in polygon.each_point_hull() if point.x % 5 or point.y % 5)
    return count


def gap(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return round((dx * dx + dy * dy) ** 0.5)


with open(request) as handle:
    lines = [line.split() for line in handle if line.strip()]
for fields in lines:
    layout = sg13g2.new_layout()
    if fields[0] == "unit":
        pcell, w, l = fields[1], int(fields[2]), int(fields[3])
        cell = sg13g2.unit_cell(layout, "unit", pcell, w, l)
        diff_top = region(cell, layout, (1, 0)).bbox().top
        pieces = [polygon.bbox() for polygon in region(cell, layout, M1).each()]
        head = [box for box in pieces if box.bottom > diff_top]
        rest = [box for box in pieces if box.bottom <= diff_top]
        if len(head) != 1 or len(rest) != 2:
            print(f"unit {w} {l} heads {len(head)} others {len(rest)}")
            continue
        space = min(gap(head[0], box) for box in rest)
        print(f"unit {w} {l} space {space} offgrid {off_grid(cell, layout)}")
    else:
        width, height = int(fields[1]), int(fields[2])
        cell = layout.create_cell("ring")
        sg13g2.ring(cell, layout, fields[0], (0, 0, width, height), 400, 300)
        cuts = region(cell, layout, CONT)
        close = cuts.space_check(180).count()
        print(f"{fields[0]} {width} {height} cuts {cuts.count()} close {close} offgrid {off_grid(cell, layout)}")
}

proc sg13g2_probe {lines} {
    set request [makeFile [join $lines \n] sg13g2_request.txt $::scratch]
    set script [makeFile $::sg13g2_probe sg13g2_probe.py $::scratch]
    set output [lah::klayout::run $script request $request library [file join $::library lah]]
    return [lsearch -all -inline -regexp [split $output \n] {^(unit|ptap|ntap) }]
}

# hold each drawn SG13G2 unit's gate contact clear of its source and drain metal
set units {{nmos 5000 130} {nmos 5000 150} {pmos 150 130} {nmos 2000 155} {pmos 4000 500} {nmos 2580 925}}
set measured [sg13g2_probe [lmap unit $units {concat unit $unit}]]
set index 0
foreach unit $units line $measured {
    lassign $unit pcell w l
    incr index
    test shapes-1.$index "sg13g2 $pcell $w by $l nm: the gate contact's metal clears the source and drain by 180 nm, on the grid" -body {
        lassign $line -> -> -> key space key2 offgrid
        list [expr {$space >= 180}] $offgrid
    } -result {1 0}
}

# hold SG13G2 ring cuts apart at the corners and on the grid
set rings {{ptap 11045 5010} {ntap 7345 6005} {ptap 23010 9985} {ntap 5005 5005} {ptap 13995 4325} {ptap 3000 3000} {ntap 3500 3100}}
set measured [sg13g2_probe $rings]
set index 0
foreach ring $rings line $measured {
    incr index
    test shapes-2.$index "sg13g2 [lindex $ring 0] ring [lindex $ring 1] by [lindex $ring 2] nm: no two cuts closer than 180 nm, all on the grid" -body {
        lassign $line -> -> -> -> cuts -> close -> offgrid
        list [expr {$cuts > 0}] $close $offgrid
    } -result {1 0 0}
}

# draw SKY130 rings in magic and measure their cuts
set sky130_draw {
lappend auto_path [file dirname $::env(LAH_LIBRARY)]
package require lah
lah::kit sky130
source [file join $lah::home magic.tcl]
foreach {name type x0 y0 x1 y1} $::env(LAH_RINGS) {
    ::magic::load $name
    lah::magic::ring $type [list $x0 $y0 $x1 $y1]
    ::magic::save [file join $::env(LAH_OUT) $name]
    ::magic::gds write [file join $::env(LAH_OUT) $name.gds]
}
quit -noprompt
}

set sky130_measure {
import sys
import klayout.db as db

for gds in sys.argv[1:]:
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    result = [gds]
    for name, pair, space in (("licon", (66, 44), 170), ("mcon", (67, 44), 190)):
        index = layout.find_layer(*pair)
        cuts = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        result += [name, cuts.count(), cuts.space_check(space).count()]
    tap = db.Region(cell.begin_shapes_rec(layout.find_layer(65, 44))).bbox()
    result += ["tap", tap.left, tap.bottom, tap.right, tap.top]
    print(" ".join(str(item) for item in result))
}

set rings {
    ring1 ptap 0 0 11045 5010
    ring2 ntap 0 0 7345 6010
    ring3 ptap -2005 -3000 21005 6990
    ring4 ntap 0 0 5010 5010
    ring5 ptap 0 0 14000 4320
    ring6 ntap -1545 -5370 33655 5010
}
set out [file normalize [makeDirectory sky130_rings $scratch]]
set script [makeFile $sky130_draw sky130_draw.tcl $scratch]
set env(LAH_LIBRARY) [file join $library lah]
set env(LAH_RINGS) $rings
set env(LAH_OUT) $out
exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script </dev/null 2>@1
set measured [split [exec $env(PYTHON_EXE) -c $sky130_measure {*}[lmap {name type x0 y0 x1 y1} $rings {file join $out $name.gds}] 2>@1] \n]
set index 0
foreach {name type x0 y0 x1 y1} $rings line $measured {
    incr index
    test shapes-3.$index "sky130 $type ring from $x0 $y0 to $x1 $y1 nm: licon and mcon keep their spacing at the corners, and the ring lies where asked" -body {
        lassign $line -> -> licons close_licon -> mcons close_mcon -> left bottom right top
        list [expr {$licons > 0 && $mcons > 0}] $close_licon $close_mcon [list $left $bottom $right $top]
    } -result [list 1 0 0 [list $x0 $y0 $x1 $y1]]
}

# fail the SG13G2 back end loudly, since klayout exits 0 on a refusal
lah::kit sg13g2
set folder [file normalize [makeDirectory klayout_failures $scratch]]

test shapes-4.1 {sg13g2: a unit of a PCell the kit lacks fails with the probe's reason} -body {
    lah::klayout::unit {device {pcell nopcell model nopcell} w 1000 l 500} $folder
} -returnCodes error -match glob -result {*the kit has no PCell nopcell*}

test shapes-4.2 {sg13g2: a garbled probe request fails with its line} -body {
    set request [makeFile "lah_unit nmos 1000\n" garbled.request $folder]
    lah::klayout::run [file join $library lah probe.py] request $request folder $folder
} -returnCodes error -match glob -result {*probe: bad request line lah_unit nmos 1000*}

test shapes-4.3 {sg13g2: a cell drawn from a PCell the kit lacks fails and leaves no GDS} -setup {
    lah::pair bad -dev nfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 0
    lah::guard bad -ring ptap
    dict set lah::prims bad device pcell nopcell
    set gds [file join $folder gds]
    file mkdir $gds
    close [open [file join $gds bad.gds] w]
} -body {
    set plan {name bad units {} rects {} vias {} rings {} labels {} well {}}
    list [catch {lah::klayout::draw $plan lah_unit $gds} message] \
        [string match {*the kit has no PCell nopcell*} $message] [file exists [file join $gds bad.gds]]
} -cleanup {
    lah::reset
} -result {1 1 0}

# keep the PCell library's scratch files apart from other runs
test shapes-5.1 {sg13g2: each klayout run has a temporary folder of its own, removed after} -body {
    set script [makeFile "import tempfile\nprint('temporary', tempfile.gettempdir())\n" temporary.py $scratch]
    set output [lah::klayout::run $script]
    regexp {temporary (\S+)} $output -> folder
    list [string match "*/lah_klayout_[pid]" $folder] [file exists $folder]
} -result {1 0}

cleanupTests
