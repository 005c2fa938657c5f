lappend auto_path [file join [pwd] lib]
package require gorgebias

load rppd_trio
lassign [gorgebias::rppd_array 0 0 1 3 3 {A B C} 2] x1 y1 x2 y2
gorgebias::ring_sub $x1 $y1 $x2 $y2
gds write build/gds/rppd_trio.gds
quit -noprompt
