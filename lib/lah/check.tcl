# Layout checks on the built GDS

# hold built cells of the selected kit to their call records
proc lah::check {args} {
    variable kit
    variable table
    variable home
    need_kit lah::check
    set folder build
    if {[lindex $args 0] eq "-build"} {
        if {[llength $args] < 2} {
            error "lah::check: -build needs a folder"
        }
        set folder [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set out [file join $folder $kit]

    # take every cell that has a GDS or a record
    set cells $args
    if {![llength $cells]} {
        set found [lmap path [concat [glob -nocomplain -directory [file join $out gds] *.gds] \
            [glob -nocomplain -directory $out *.lah]] {file rootname [file tail $path]}]
        set cells [lsort -unique $found]
    }
    if {![llength $cells]} {
        error "lah::check: no built cell in $out"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "lah::check: PYTHON_EXE must name a Python with the klayout module"
    }

    # pass the kit's layers and connections
    set layers [list kit=$kit]
    dict for {name pair} [dict get $table check layers] {
        lappend layers $name=$pair
    }
    dict for {name pair} [dict get $table check labels] {
        lappend layers $name.label=$pair
    }
    lappend layers stack=[join [dict get $table check stack] ,] m2_pitch=[dict get $table rules m2_pitch]
    if {[dict exists $table rules tie_reach]} {
        lappend layers tie_reach=[dict get $table rules tie_reach]
    }
    dict for {model pairs} [dict get $table check devices] {
        lappend layers device.$model=[join $pairs +]
    }
    lappend layers {*}[cap_check_arguments]

    set failed {}
    foreach cell $cells {
        set gds [file join $out gds $cell.gds]
        set record [file join $out $cell.lah]
        puts "lah::check: $cell on $kit"
        set missing [lmap path [list $gds $record] {
            if {[file readable $path]} continue
            set path
        }]
        if {[llength $missing]} {
            puts "lah::check: FAIL: $cell: cannot read [join $missing { or }]"
            lappend failed $cell
            continue
        }
        set status [catch {exec $::env(PYTHON_EXE) [file join $home check.py] $gds $record {*}$layers 2>@1} output]
        puts $output
        if {$status} {
            lappend failed $cell
        }
    }
    if {[llength $failed]} {
        error "lah::check: [llength $failed] of [llength $cells] cells failed on $kit: [join $failed {, }]"
    }
    return $cells
}
