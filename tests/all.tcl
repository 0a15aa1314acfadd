# Test runner

# run every suite in its own tclsh, so one crash fails only its file
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap pattern $argv {file join $here $pattern}]
}

foreach path $files {
    puts "== [file tail $path]"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    # take the counts from tcltest's summary line
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skip bad]} {
        incr passed $ok
        incr failed $bad
        if {$status && !$bad} {
            puts "[file tail $path]: exited with an error after its summary"
            incr failed
        }
    } else {
        puts "[file tail $path]: no summary line, counted as one failure"
        incr failed
    }
}

if {![llength $files]} {
    puts "no test files found"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
