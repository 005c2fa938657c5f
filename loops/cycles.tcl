namespace eval gorgeloops::cycles {
    namespace path ::gorgeloops
}

# strongly connected components of the nodes given, Tarjan's method without recursion
proc gorgeloops::cycles::components {nodes succName} {
    upvar 1 $succName succ
    foreach v $nodes {
        set inside($v) 1
    }
    set counter 0
    set result {}
    set stack {}
    foreach root $nodes {
        if {[info exists index($root)]} {
            continue
        }
        set index($root) $counter
        set low($root) $counter
        incr counter
        lappend stack $root
        set open($root) 1
        set work [list [list $root 0]]
        while {[llength $work]} {
            lassign [lindex $work end] v position
            if {$position < [llength $succ($v)]} {
                lset work end 1 [expr {$position + 1}]
                set next [lindex $succ($v) $position]
                if {![info exists inside($next)]} {
                    continue
                }
                if {![info exists index($next)]} {
                    set index($next) $counter
                    set low($next) $counter
                    incr counter
                    lappend stack $next
                    set open($next) 1
                    lappend work [list $next 0]
                } elseif {[info exists open($next)] && $index($next) < $low($v)} {
                    set low($v) $index($next)
                }
                continue
            }
            set work [lreplace $work[set work {}] end end]
            if {[llength $work]} {
                set parent [lindex $work end 0]
                if {$low($v) < $low($parent)} {
                    set low($parent) $low($v)
                }
            }
            if {$low($v) == $index($v)} {
                set component {}
                while 1 {
                    set w [lindex $stack end]
                    set stack [lreplace $stack[set stack {}] end end]
                    unset open($w)
                    lappend component $w
                    if {$w eq $v} {
                        break
                    }
                }
                lappend result $component
            }
        }
    }
    return $result
}

# elementary cycles by Johnson's algorithm; visit is called with each one
proc gorgeloops::cycles::simple_cycles {successors visit} {
    set nodes [lsort [dict keys $successors]]
    foreach v $nodes {
        set succ($v) {}
    }
    dict for {v list} $successors {
        foreach w [lsort -unique $list] {
            if {$w eq $v} {
                {*}$visit [list $v]
            } else {
                if {![info exists succ($w)]} {
                    set succ($w) {}
                    lappend nodes $w
                }
                lappend succ($v) $w
            }
        }
    }
    set nodes [lsort -unique $nodes]

    set pending {}
    foreach component [components $nodes succ] {
        if {[llength $component] > 1} {
            lappend pending [lsort $component]
        }
    }
    while {[llength $pending]} {
        set component [lindex $pending end]
        set pending [lreplace $pending[set pending {}] end end]
        set start [lindex $component 0]
        array unset inside
        foreach v $component {
            set inside($v) 1
        }
        array unset blocked
        array unset closed
        array unset holders
        set blocked($start) 1
        set path [list $start]
        set stack [list [list $start [inner $succ($start) inside]]]
        while {[llength $stack]} {
            lassign [lindex $stack end] this next_nodes
            if {[llength $next_nodes]} {
                set next [lindex $next_nodes end]
                set next_nodes [lrange $next_nodes 0 end-1]
                lset stack end 1 $next_nodes
                if {$next eq $start} {
                    {*}$visit $path
                    foreach v $path {
                        set closed($v) 1
                    }
                } elseif {![info exists blocked($next)]} {
                    lappend path $next
                    lappend stack [list $next [inner $succ($next) inside]]
                    unset -nocomplain closed($next)
                    set blocked($next) 1
                    continue
                }
            }
            if {![llength $next_nodes]} {
                if {[info exists closed($this)]} {
                    unblock $this blocked holders
                } else {
                    foreach w [inner $succ($this) inside] {
                        dict set holders($w) $this 1
                    }
                }
                set stack [lreplace $stack[set stack {}] end end]
                set path [lreplace $path[set path {}] end end]
            }
        }
        foreach part [components [lrange $component 1 end] succ] {
            if {[llength $part] > 1} {
                lappend pending [lsort $part]
            }
        }
    }
}

proc gorgeloops::cycles::inner {list insideName} {
    upvar 1 $insideName inside
    set result {}
    foreach v $list {
        if {[info exists inside($v)]} {
            lappend result $v
        }
    }
    return $result
}

proc gorgeloops::cycles::unblock {node blockedName holdersName} {
    upvar 1 $blockedName blocked $holdersName holders
    set stack [list $node]
    while {[llength $stack]} {
        set v [lindex $stack end]
        set stack [lreplace $stack[set stack {}] end end]
        if {[info exists blocked($v)]} {
            unset blocked($v)
            if {[info exists holders($v)]} {
                lappend stack {*}[dict keys $holders($v)]
                unset holders($v)
            }
        }
    }
}
