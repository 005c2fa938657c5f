lappend auto_path [file join [pwd] lib]
package require gorgebias

load ring_sub_test
lassign [gorgebias::rppd_array 0 0 0.5 2 1 {R} 0] x1 y1 x2 y2
gorgebias::ring_sub [expr {$x1 - 2.0}] $y1 [expr {$x2 + 2.0}] $y2 1.0
gds write build/gds/ring_sub_test.gds
quit -noprompt
