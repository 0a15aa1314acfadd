# Package index of lah
package ifneeded lah 0.1 [list source [file join $dir lah.tcl]]
