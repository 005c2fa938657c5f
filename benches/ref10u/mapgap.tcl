# crossings and gap of a return map written by wrdata (Vx, V1)

proc map_read {path} {
    if {[catch {open $path} handle]} {
        error "no map $path"
    }
    set points {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "unparsed line in $path: $line"
        }
        lappend points $line
    }
    close $handle
    if {[llength $points] < 3} {
        error "$path holds [llength $points] points"
    }
    return $points
}

# slope of V1 over Vx by least squares on the points within width of x
proc map_slope {points x width} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point vx v1
        if {abs($vx - $x) <= $width} {
            incr n
            set sx [expr {$sx + $vx}]; set sy [expr {$sy + $v1}]
            set sxx [expr {$sxx + $vx * $vx}]; set sxy [expr {$sxy + $vx * $v1}]
        }
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $denominator == 0} {
        error "no slope at $x"
    }
    return [expr {($n * $sxy - $sx * $sy) / $denominator}]
}

# returns a dict: crossings {{vx slope} ...}, stable, gap_mv
proc map_judge {points} {
    set changes {}
    set previous {}
    foreach point $points {
        lassign $point vx v1
        set difference [expr {$v1 - $vx}]
        if {$previous ne ""} {
            lassign $previous px pd
            if {($pd < 0) != ($difference < 0)} {
                lappend changes [expr {$px + ($vx - $px) * $pd / ($pd - $difference)}]
            }
        }
        set previous [list $vx $difference]
    }

    # ends of the sweep within 1 mV of the diagonal count too, and the grouping
    # below merges such an end with a sign change beside it
    foreach end [list [lindex $points 0] [lindex $points end]] {
        lassign $end vx v1
        if {abs($v1 - $vx) < 1e-3} {
            lappend changes $vx
        }
    }
    set changes [lsort -real $changes]

    # sign changes within 5 mV of each other are one crossing
    set groups {}
    foreach x $changes {
        if {[llength $groups] && $x - [lindex $groups end end] <= 5e-3} {
            lset groups end end+1 $x
        } else {
            lappend groups [list $x]
        }
    }
    set crossings {}
    set stable 0
    foreach group $groups {
        set low [lindex $group 0]
        set high [lindex $group end]
        set centre [expr {($low + $high) / 2.0}]
        set slope [map_slope $points $centre [expr {($high - $low) / 2.0 + 5e-3}]]
        lappend crossings [list $centre $slope]
        if {$slope < 1} {
            incr stable
        }
    }

    set gap ""
    foreach point $points {
        lassign $point vx v1
        set near 0
        foreach crossing $crossings {
            if {abs($vx - [lindex $crossing 0]) <= 0.05} {
                set near 1
            }
        }
        if {!$near && ($gap eq "" || abs($v1 - $vx) < $gap)} {
            set gap [expr {abs($v1 - $vx)}]
        }
    }
    if {$gap eq ""} {
        error "every point lies within 50 mV of a crossing"
    }
    return [dict create crossings $crossings stable $stable gap_mv [expr {$gap * 1000}]]
}
