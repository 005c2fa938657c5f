# draws build/gds/$CELL.gds from layout/$CELL.tcl
lappend auto_path [file join [pwd] lib]
package require gorgebias

set cell $env(CELL)
load $cell
source [file join layout $cell.tcl]
gds write [file join build gds $cell.gds]
quit -noprompt
