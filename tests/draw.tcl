# runs one drawing call in a fresh cell and reports whether it was refused
lappend auto_path [file join $env(GORGEBIAS_ROOT) lib]
package require gorgebias

load $env(GORGEBIAS_CELL)
if {[catch {eval $env(GORGEBIAS_CALL)} message]} {
    puts "RESULT refused: $message"
} else {
    puts "RESULT drawn: $message"
    if {[info exists env(GORGEBIAS_GDS)]} {
        gds write $env(GORGEBIAS_GDS)
    }
    # save renames the cell after the path, so it comes last
    if {[info exists env(GORGEBIAS_MAG)]} {
        save $env(GORGEBIAS_MAG)
    }
}
quit -noprompt
