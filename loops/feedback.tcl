namespace eval gorgeloops::feedback {
    namespace path {::gorgeloops ::gorgeloops::cycles}
    variable max_default 100000
    variable conduction {channel diode resistive}
}

# positive feedback loops of a graph: {nodes weight edges} with edges {from to weight devices}
proc gorgeloops::feedback::positive_loops {edges limit} {
    check_limit $limit
    dict for {key devices} $edges {
        lassign $key from to weight
        foreach node [list $from $to] {
            if {![info exists succ($node)]} {
                set succ($node) {}
            }
        }
        lappend succ($from) $to
    }

    # A component whose edges all have weight 0 holds no positive loop, and a
    # mesh of resistors holds enough cycles to stall the search, so it is left out.
    set number 0
    foreach component [components [lsort [array names succ]] succ] {
        incr number
        foreach node $component {
            set part($node) $number
        }
    }
    foreach key [dict keys $edges] {
        lassign $key from to weight
        if {$weight > 0 && $from ne $to && $part($from) == $part($to)} {
            set live($part($from)) 1
        }
    }
    set successors [dict create]
    foreach key [dict keys $edges] {
        lassign $key from to weight
        if {$from ne $to && $part($from) == $part($to) && [info exists live($part($from))]} {
            dict lappend successors $from $to
            dict lappend weights [list $from $to] $weight
        }
    }
    if {![info exists weights]} {
        return {}
    }
    set ::gorgeloops::feedback::search [dict create count 0 limit $limit loops {} edges $edges weights $weights]
    simple_cycles $successors ::gorgeloops::feedback::visit
    set loops [dict get $::gorgeloops::feedback::search loops]
    unset ::gorgeloops::feedback::search

    set keyed {}
    foreach loop $loops {
        lappend keyed [list [join [lindex $loop 0] " "] [lindex $loop 1] $loop]
    }
    set result {}
    foreach item [lsort -index 0 [lsort -index 1 -integer $keyed]] {
        lappend result [lindex $item 2]
    }
    return $result
}

proc gorgeloops::feedback::check_limit {limit} {
    if {![regexp {^[0-9]+$} $limit]} {
        fail "--max-loops needs a whole number, not $limit"
    }
}

proc gorgeloops::feedback::visit {cycle} {
    variable search
    set length [llength $cycle]
    if {$length < 2} {
        return
    }

    # from the node that sorts first
    set first [lsearch -exact $cycle [lindex [lsort $cycle] 0]]
    set cycle [concat [lrange $cycle $first end] [lrange $cycle 0 $first-1]]

    set choices {}
    set count 1
    for {set i 0} {$i < $length} {incr i} {
        set pair [list [lindex $cycle $i] [lindex $cycle [expr {($i + 1) % $length}]]]
        set list [lsort -integer -unique [dict get $search weights $pair]]
        lappend choices $list
        set count [expr {$count * [llength $list]}]
    }
    dict incr search count $count
    if {[dict get $search count] > [dict get $search limit]} {
        fail "more than [dict get $search limit] loops, raise --max-loops"
    }

    # every choice of parallel edge
    set combinations {{}}
    foreach list $choices {
        set next {}
        foreach combination $combinations {
            foreach weight $list {
                lappend next [list {*}$combination $weight]
            }
        }
        set combinations $next
    }
    foreach combination $combinations {
        set total [tcl::mathop::+ {*}$combination]
        if {$total < 2 || $total % 2} {
            continue
        }
        set loop_edges {}
        for {set i 0} {$i < $length} {incr i} {
            set from [lindex $cycle $i]
            set to [lindex $cycle [expr {($i + 1) % $length}]]
            set weight [lindex $combination $i]
            lappend loop_edges [list $from $to $weight [dict get $search edges [list $from $to $weight]]]
        }
        if {$length == 2} {
            set loop_edges [conduction_filter $loop_edges]
            if {![llength $loop_edges]} {
                continue
            }
        }
        dict lappend search loops [list $cycle $total $loop_edges]
    }
}

# a length-2 loop keeps only device pairs of which one is not a conduction path
proc gorgeloops::feedback::conduction_filter {loop_edges} {
    variable conduction
    set controls {}
    foreach edge $loop_edges {
        set any 0
        foreach device [lindex $edge 3] {
            if {[lindex [split $device :] 0] ni $conduction} {
                set any 1
            }
        }
        lappend controls $any
    }
    if {![lindex $controls 0] && ![lindex $controls 1]} {
        return {}
    }
    set result {}
    foreach edge $loop_edges other [lreverse $controls] {
        set kept {}
        foreach device [lindex $edge 3] {
            if {$other || [lindex [split $device :] 0] ni $conduction} {
                lappend kept $device
            }
        }
        lset edge 3 $kept
        lappend result $edge
    }
    return $result
}

# output

proc gorgeloops::feedback::device_names {list} {
    set names {}
    foreach device $list {
        lappend names [join [lrange [split $device :] 1 end] :]
    }
    return [lsort $names]
}

proc gorgeloops::feedback::format_loops {loops} {
    set lines {}
    set number 0
    foreach loop $loops {
        lassign $loop nodes weight loop_edges
        lappend lines "loop [incr number] weight $weight: [join $nodes { }]"
        foreach edge $loop_edges {
            lassign $edge from to edge_weight devices
            lappend lines "  $from $to weight $edge_weight: [join [device_names $devices] { }]"
        }
    }
    lappend lines "positive_loops = [llength $loops]"
    return [join $lines \n]
}

proc gorgeloops::feedback::format_graph {edges} {
    set lines {}
    dict for {key devices} $edges {
        lappend lines "edge [join $key { }] [join $devices { }]"
    }
    return [join $lines \n]
}

# loop lists

# loop headers of a list written by the loops command, without their numbers
proc gorgeloops::feedback::read_list {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    set headers {}
    set total ""
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[regexp {^loop (\d+) weight (\d+): (\S.*)$} $line -> index weight nodes]} {
            if {$index != [llength $headers] + 1 || $total ne ""} {
                fail "[file tail $path]:$number: loop $index out of order"
            }
            lappend headers "weight $weight: [string map {. _ / _} $nodes]"
        } elseif {[regexp {^  \S+ \S+ weight \d+: \S} $line]} {
            if {![llength $headers] || $total ne ""} {
                fail "[file tail $path]:$number: an edge outside a loop"
            }
        } elseif {[regexp {^positive_loops = (\d+)$} $line -> count] && $total eq ""} {
            set total $count
        } else {
            fail "[file tail $path]:$number: unparsed line: $line"
        }
    }
    if {$total eq ""} {
        fail "[file tail $path] has no positive_loops line"
    }
    if {$total != [llength $headers]} {
        fail "[file tail $path] lists [llength $headers] loops but counts $total"
    }
    return $headers
}

# new and missing loops of a list against the expected one
proc gorgeloops::feedback::compare {expected actual} {
    set want [read_list $expected]
    set have [read_list $actual]
    set lines {}
    foreach header $have {
        if {$header ni $want} {
            lappend lines "new loop, $header"
        }
    }
    foreach header $want {
        if {$header ni $have} {
            lappend lines "missing loop, $header"
        }
    }
    return $lines
}

# break nodes

# break nodes until every loop is open: {node devices} with the devices whose
# gate or base moves to the new node
proc gorgeloops::feedback::break_nodes {loops edges} {
    set open {}
    for {set index 0} {$index < [llength $loops]} {incr index} {
        lappend open $index
    }
    set breaks {}
    while {[llength $open]} {
        array unset through
        array unset closed
        array unset moved
        foreach index $open {
            foreach edge [lindex $loops $index 2] {
                lassign $edge from to weight
                lappend through($from) $index
                foreach device [dict get $edges [list $from $to $weight]] {
                    set colon [string first : $device]
                    if {[string range $device 0 $colon-1] eq "control"} {
                        lappend moved($from) [string range $device $colon+1 end]
                    } else {
                        set closed($from) 1
                    }
                }
            }
        }

        # the node on most loops, the name first among equals
        set best ""
        foreach node [lsort [array names through]] {
            if {![info exists closed($node)] && ($best eq "" || [llength $through($node)] > [llength $through($best)])} {
                set best $node
            }
        }
        if {$best eq ""} {
            set left {}
            foreach index $open {
                lappend left "weight [lindex $loops $index 1]: [join [lindex $loops $index 0] { }]"
            }
            fail "no break node opens these loops: [join $left {; }]"
        }
        lappend breaks [list $best [lsort -unique $moved($best)]]
        set still {}
        foreach index $open {
            if {$index ni $through($best)} {
                lappend still $index
            }
        }
        set open $still
    }
    return $breaks
}
