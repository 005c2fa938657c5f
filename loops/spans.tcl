namespace eval gorgeloops::returnmap {
    # the witness capacitor of every sweep deck charges through its resistor
    # only in a dc solution; ngspice's transient operating point starts it
    # from the state of the failed source stepping and runs 10 us, a
    # hundred-thousandth of its time constant, so it stays far below its
    # source there
    variable witness_volts 1000
    variable witness_least 999.999

    # branches that differ, or a map nearer the diagonal than this, for at
    # least span_least, are checked by the closed loop from their starts
    variable band 0.001
    variable span_least 0.02
    variable clearance 0.02
    variable coarse_step 0.02

    # a span that converges only with the 1e12 ohm shunt is dead below
    # ten times the shunt's own leak at 3 V
    variable dead_current 30e-12

    # ngspice runs that one map may take, and those taken
    variable run_limit 40
    variable runs_taken 0
}

proc gorgeloops::returnmap::witness_lines {} {
    variable witness_volts
    return [list "VWITNESS gorge_witness_source 0 $witness_volts" \
        "RWITNESS gorge_witness_source gorge_witness 1k" "CWITNESS gorge_witness 0 1m"]
}

# rows {x value value ...} of a wrdata file of count vectors, written with
# wr_singlescale set
proc gorgeloops::returnmap::sweep_read {path count least} {
    return [read_columns $path [expr {$count + 1}] $least]
}

# points {vx v1 marked current levels} of one branch from rows {vx v1
# witness current ... level ...}: marked where the witness did not charge,
# the largest current of the held ports and the break source, and the
# levels of the start nets
proc gorgeloops::returnmap::branch_points {rows currents} {
    variable witness_least
    set points {}
    foreach row $rows {
        set rest [lassign $row vx v1 witness]
        lappend points [list $vx $v1 [expr {$witness < $witness_least}] [largest [lrange $rest 0 $currents-1]] [lrange $rest $currents end]]
    }
    return [lsort -real -index 0 $points]
}

# the largest magnitude of a list of currents
proc gorgeloops::returnmap::largest {values} {
    set top 0.0
    foreach value $values {
        set top [expr {max($top, abs($value))}]
    }
    return $top
}

# the point of a branch at a sweep place, or nothing
proc gorgeloops::returnmap::point_at {points place} {
    foreach point $points {
        if {abs([lindex $point 0] - $place) < 1e-6} {
            return $point
        }
    }
    return ""
}

# the closed-loop verdict of a crossing counted on its own, printed; 1
# where it is a stable state
proc gorgeloops::returnmap::crossing_verdict {place kind verdict} {
    if {$kind eq "stable" && $verdict eq "away"} {
        fail "the map and the closed loop disagree at $place V: the slope says stable, and the closed loop moves away"
    }
    if {$kind eq "undecided" && $verdict eq "slow"} {
        fail "the crossing at $place V is undecided, and the closed loop moves less than 1 mV in 500 us"
    }
    if {$verdict eq "slow"} {
        puts "crossing $place V slow: under 1 mV in 500 us, stable by its slope"
    } elseif {$verdict eq "nearer"} {
        puts "crossing $place V nearer: the closed loop returns from both sides"
    }
    return [expr {$verdict in {nearer slow}}]
}

proc gorgeloops::returnmap::marked {point} {
    return [expr {[lindex $point 2] eq "1"}]
}

# unmarked points of a branch, as {vx v1}
proc gorgeloops::returnmap::unmarked {points} {
    set kept {}
    foreach point $points {
        if {![marked $point]} {
            lappend kept [lrange $point 0 1]
        }
    }
    return $kept
}

# runs of marked points, as {low high}
proc gorgeloops::returnmap::marked_runs {points} {
    set runs {}
    set open ""
    foreach point [lsort -real -index 0 $points] {
        if {[marked $point]} {
            if {$open eq ""} {
                set open [list [lindex $point 0] [lindex $point 0]]
            } else {
                lset open 1 [lindex $point 0]
            }
        } elseif {$open ne ""} {
            lappend runs $open
            set open ""
        }
    }
    if {$open ne ""} {
        lappend runs $open
    }
    return $runs
}

# runs of at least span_least where every point lies within the band of the
# diagonal, as {low high}
proc gorgeloops::returnmap::near_runs {points} {
    variable band
    variable span_least
    set runs {}
    set open ""
    foreach point [concat [lsort -real -index 0 $points] {{{} {}}}] {
        lassign $point vx v1
        if {$vx ne "" && abs($v1 - $vx) < $band} {
            if {$open eq ""} {
                set open [list $vx $vx]
            } else {
                lset open 1 $vx
            }
            continue
        }
        if {$open ne "" && [lindex $open 1] - [lindex $open 0] >= $span_least - 1e-9} {
            lappend runs $open
        }
        set open ""
    }
    return $runs
}

# places where two branches swept at the same points differ by more than the band
proc gorgeloops::returnmap::branch_differences {up down} {
    variable band
    set places {}
    foreach point $down {
        lassign $point vx v1
        foreach other $up {
            if {abs([lindex $other 0] - $vx) < 1e-6 && abs([lindex $other 1] - $v1) > $band} {
                lappend places $vx
            }
        }
    }
    return [lsort -real -unique $places]
}

# flags {low high branches reason}, each widened by a coarse step on both
# sides within the sweep, merged where they overlap into spans {low high
# branches reasons}
proc gorgeloops::returnmap::merge_spans {flags low high} {
    variable coarse_step
    set widened {}
    foreach flag $flags {
        lassign $flag from to branches reason
        lappend widened [list [expr {max($low, $from - $coarse_step)}] [expr {min($high, $to + $coarse_step)}] $branches $reason]
    }
    set spans {}
    foreach flag [lsort -real -index 0 $widened] {
        lassign $flag from to branches reason
        if {[llength $spans] && $from <= [dict get [lindex $spans end] high] + 1e-9} {
            set span [lindex $spans end]
            dict set span high [expr {max([dict get $span high], $to)}]
            dict set span branches [lsort -unique [concat [dict get $span branches] $branches]]
            dict set span reasons [lsort -unique [concat [dict get $span reasons] [list $reason]]]
            lset spans end $span
        } else {
            lappend spans [dict create low $from high $to branches [lsort -unique $branches] reasons [list $reason]]
        }
    }
    return $spans
}

# spans of a one-node map from its upward and downward branches and the
# fine windows that could not be used
proc gorgeloops::returnmap::one_node_spans {up down failed low high} {
    set flags {}
    foreach place [branch_differences $up $down] {
        lappend flags [list $place $place {up down} "the branches differ"]
    }
    foreach branch {up down} {
        foreach run [marked_runs [set $branch]] {
            lappend flags [list {*}$run $branch "marked points"]
        }
        foreach run [near_runs [set $branch]] {
            lappend flags [list {*}$run $branch "within 1 mV of the diagonal"]
        }
    }
    foreach window $failed {
        lappend flags [list {*}$window up "a fine window that did not meet the coarse sweep"]
    }
    return [merge_spans $flags $low $high]
}

# a span cut at each crossing inside it whose closed loop moved nearer
proc gorgeloops::returnmap::span_parts {span places} {
    set cuts {}
    foreach place [lsort -real $places] {
        if {$place > [dict get $span low] && $place < [dict get $span high]} {
            lappend cuts $place
        }
    }
    set parts {}
    set from [dict get $span low]
    foreach cut $cuts {
        lappend parts [list $from $cut]
        set from $cut
    }
    lappend parts [list $from [dict get $span high]]
    return $parts
}

# the first, middle and last sweep places of a part that keep the clearance
# from every crossing
proc gorgeloops::returnmap::part_starts {part places crossings} {
    variable clearance
    lassign $part low high
    set kept {}
    foreach place [lsort -real -unique $places] {
        if {$place < $low - 1e-9 || $place > $high + 1e-9} {
            continue
        }
        set clear 1
        foreach crossing $crossings {
            if {abs($place - $crossing) < $clearance - 1e-9} {
                set clear 0
            }
        }
        if {$clear} {
            lappend kept $place
        }
    }
    if {![llength $kept]} {
        return {}
    }
    return [lsort -real -unique [list [lindex $kept 0] [lindex $kept [expr {[llength $kept] / 2}]] [lindex $kept end]]]
}

# how a start moved: slow under 1 mV on every node, contrary where a node
# moved 1 mV or more against the sign of its map, with the map otherwise
proc gorgeloops::returnmap::start_motion {deltas signs} {
    set moved 0
    foreach delta $deltas sign $signs {
        if {abs($delta) >= 0.001} {
            set moved 1
            if {$delta * $sign < 0} {
                return contrary
            }
        }
    }
    return [expr {$moved ? "with" : "slow"}]
}

# dead where a start is slow or contrary, or where the end starts of one
# branch moved toward each other; starts {place branch deltas signs}, in
# the order of their places
proc gorgeloops::returnmap::part_verdict {starts} {
    set seen {}
    set dead 0
    foreach start $starts {
        lassign $start place branch deltas signs
        set motion [start_motion $deltas $signs]
        if {$motion ne "with"} {
            set dead 1
        }
        lappend seen "$motion at [join [lmap value $place {format %.3f $value}] {, }] V ($branch)"
    }
    foreach branch {up down} {
        set ends [lmap start $starts {expr {[lindex $start 1] eq $branch ? $start : [continue]}}]
        if {[llength $ends] < 2} {
            continue
        }
        lassign [lindex $ends 0] first - first_deltas
        lassign [lindex $ends end] last - last_deltas
        foreach a $first b $last da $first_deltas db $last_deltas {
            if {abs($b - $a) > 1e-9 && abs($da) >= 0.001 && abs($db) >= 0.001
                    && $da * ($b - $a) > 0 && $db * ($b - $a) < 0} {
                set dead 1
                lappend seen "the end starts of the $branch sweep moved toward each other"
                break
            }
        }
    }
    return [list [expr {$dead ? "dead" : "live"}] $seen]
}

# the verdict on a span part, printed; 1 where it is dead.  A part whose
# closed loop ran only with the 1e12 ohm shunt is dead under the current
# limit and cannot be decided above it.
proc gorgeloops::returnmap::part_judgement {where starts leaky largest} {
    variable dead_current
    if {$leaky} {
        if {$largest >= $dead_current} {
            fail "the span $where cannot be decided: its closed loop converges only with the 1e12 ohm shunt,\
                and its largest branch current is [show_current $largest], not under [show_current $dead_current]"
        }
        set verdict dead
        set seen [list "only the 1e12 ohm shunt lets its closed loop run"]
    } else {
        lassign [part_verdict $starts] verdict seen
    }
    if {$verdict eq "dead"} {
        puts "dead $where, largest branch current [show_current $largest], [join $seen {; }]"
        return 1
    }
    puts "span part $where live, [join $seen {; }]"
    return 0
}

proc gorgeloops::returnmap::show_range {low high} {
    return [format "%.3f to %.3f V" $low $high]
}

proc gorgeloops::returnmap::show_current {amperes} {
    foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA} {
        if {abs($amperes) >= $scale} {
            return [format "%.3g %s" [expr {$amperes / $scale}] $unit]
        }
    }
    return [format "%.3g fA" [expr {$amperes / 1e-15}]]
}

# nets of the cell that a closed-loop start sets, as {open-deck probe,
# closed-deck probe}: every net on a device that is not held, whose name
# ngspice takes in a vector without quoting
proc gorgeloops::returnmap::start_nets {netlist cell ports holds nodes} {
    set lower [lmap port $ports {string tolower $port}]
    set nets {}
    foreach device [flatten [parse $netlist] $cell] {
        foreach net [dict values [lindex $device 2]] {
            if {$net eq "0" || [dict exists $holds $net] || ![regexp {^[a-z0-9_.]+$} $net]} {
                continue
            }
            if {$net in $lower} {
                dict set nets $net [list gorge_port_$net gorge_port_$net]
            } elseif {$net in $nodes} {
                dict set nets $net [list gorge_port_$net xdut.$net]
            } else {
                dict set nets $net [list xdut.$net xdut.$net]
            }
        }
    }
    return [dict values $nets]
}

# closed-loop runs from every start {key state}, 5 us and then 50 and 500 us
# for those that moved under 1 mV; dict of key to {deltas shunts}, where
# shunts lists the shunt of every deck that the start ran in
proc gorgeloops::returnmap::span_runs {context starts} {
    variable strategies
    dict with context {}
    # every 1e15 ohm strategy before any 1e12 one, so a 1e12 deck means no other converged
    set order [concat [lsearch -all -inline -index 0 $strategies 1e15] [lsearch -all -inline -index 0 $strategies 1e12]]
    set results [dict create]
    set open $starts
    foreach scale {1 10 100} {
        if {![llength $open]} {
            break
        }
        lassign [closed_loop $folder span_x$scale.sp $header $netlist $cell $ports $holds $nodes \
            [lmap start $open {lindex $start 1}] $scale $order] served pairs
        set still {}
        foreach start $open pair $pairs {
            set key [lindex $start 0]
            set deltas [lmap item $pair {expr {[lindex $item 1] - [lindex $item 0]}}]
            set shunts [expr {[dict exists $results $key] ? [lindex [dict get $results $key] 1] : {}}]
            dict set results $key [list $deltas [concat $shunts [lindex $served 0]]]
            set moved 0.0
            foreach delta $deltas {
                set moved [expr {max($moved, abs($delta))}]
            }
            if {$moved < 0.001} {
                lappend still $start
            }
        }
        set open $still
    }
    return $results
}

# crossings, stable places and gap of a one-node map, after the closed loop
# has confirmed each stable crossing and checked each span
proc gorgeloops::returnmap::one_node_verdict {map context} {
    variable clearance
    dict with context {}
    lassign [lindex $limits 0] low high
    set up [dict get $map up]
    set down [dict get $map down]

    foreach branch {up down} {
        set runs [marked_runs [set $branch]]
        if {[llength $runs]} {
            set count [llength [lsearch -all -index 2 -exact [set $branch] 1]]
            puts "marked $count points of the $branch sweep, reached only through ngspice's transient operating point:\
                [join [lmap run $runs {show_range {*}$run}] {, }]"
        }
    }
    set spans [one_node_spans $up $down [dict get $map failed] $low $high]

    # crossings of the upward branch, and of the downward one inside a span
    lassign [map_crossings $up] found steepest
    if {$steepest < 0.01} {
        puts "map of [lindex $nodes 0] flat, slope under 0.01 over the whole sweep"
    }
    set crossings [lmap crossing $found {list {*}$crossing up}]
    foreach crossing [lindex [map_crossings $down] 0] {
        lassign $crossing place
        set inside 0
        foreach span $spans {
            if {$place >= [dict get $span low] && $place <= [dict get $span high]} {
                set inside 1
            }
        }
        foreach other $found {
            if {abs([lindex $other 0] - $place) < $clearance} {
                set inside 0
            }
        }
        if {$inside} {
            lappend crossings [list {*}$crossing down]
        }
    }
    set crossings [lsort -real -index 0 $crossings]
    foreach crossing $crossings {
        lassign $crossing place slope branch
        puts [format "crossing %.4f V, slope %.3f, %s (%s sweep)" $place $slope [expr {$slope < 1 ? "stable" : "unstable"}] $branch]
    }

    # the closed loop from both sides of each stable crossing
    set verdicts [lrepeat [llength $crossings] ""]
    set indices {}
    for {set index 0} {$index < [llength $crossings]} {incr index} {
        if {[lindex $crossings $index 1] < 1} {
            lappend indices $index
        }
    }
    if {[llength $indices]} {
        set found_verdicts [confirm $folder $header $netlist $cell $ports $holds $nodes \
            [lmap index $indices {list [lindex $crossings $index 0]}] $vdd]
        foreach index $indices verdict $found_verdicts {
            lset verdicts $index $verdict
        }
    }

    # each span, cut at the crossings that the closed loop confirmed, is
    # checked from the first, middle and last sweep places of each part
    set places [lmap crossing $crossings {lindex $crossing 0}]
    set cuts {}
    foreach crossing $crossings verdict $verdicts {
        if {$verdict eq "nearer"} {
            lappend cuts [lindex $crossing 0]
        }
    }
    set parts {}
    set requests {}
    foreach span $spans {
        puts "span [show_range [dict get $span low] [dict get $span high]] checked by the closed loop:\
            [join [dict get $span reasons] {, }]"
        foreach part [span_parts $span $cuts] {
            set starts [part_starts $part [dict get $map places] $places]
            if {![llength $starts]} {
                fail "the span [show_range {*}$part] has no sweep point 20 mV clear of its crossings, so the closed loop cannot check it"
            }
            lappend parts [dict create range $part branches [dict get $span branches] starts $starts]
            foreach place $starts {
                foreach branch [dict get $span branches] {
                    lappend requests [list $place $branch]
                }
            }
        }
    }
    set dead {}
    if {[llength $parts]} {
        set runs {}
        foreach request [lsort -unique $requests] {
            lassign $request place branch
            set state [dict create]
            foreach item [dict get $map nets] level [lindex [point_at [set $branch] $place] 4] {
                dict set state [lindex $item 1] $level
            }
            dict set state [lindex [node_probes $nodes $ports] 0] $place
            lappend runs [list $request $state]
        }
        if {[catch {span_runs $context $runs} results]} {
            fail "the closed loop cannot decide the span [join [lmap part $parts {show_range {*}[dict get $part range]}] {, }]: $results"
        }
        foreach part $parts {
            lassign [dict get $part range] from to
            set largest 0.0
            foreach branch [dict get $part branches] {
                foreach point [set $branch] {
                    if {[lindex $point 0] >= $from - 1e-9 && [lindex $point 0] <= $to + 1e-9} {
                        set largest [expr {max($largest, [lindex $point 3])}]
                    }
                }
            }
            set starts {}
            set leaky 0
            foreach place [dict get $part starts] {
                foreach branch [dict get $part branches] {
                    lassign [dict get $results [list $place $branch]] deltas shunts
                    if {"1e12" in $shunts} {
                        set leaky 1
                    }
                    set sign [expr {[lindex [point_at [set $branch] $place] 1] - $place}]
                    lappend starts [list $place $branch $deltas $sign]
                }
            }
            if {[part_judgement [show_range $from $to] [lsort -real -index 0 $starts] $leaky $largest]} {
                lappend dead [list $from $to]
            }
        }
    }

    # Two dead parts with no crossing between them are one state: on one
    # node, two stable states need an unstable crossing between them.
    set states {}
    foreach range [lsort -real -index 0 $dead] {
        if {[llength $states]} {
            set between 0
            foreach place $places {
                if {$place >= [lindex $states end end 1] - 1e-9 && $place <= [lindex $range 0] + 1e-9} {
                    set between 1
                }
            }
            if {!$between} {
                puts "one state: the dead spans [show_range {*}[lindex $states end end]] and [show_range {*}$range] hold no crossing between them"
                lset states end end+1 $range
                continue
            }
        }
        lappend states [list $range]
    }

    # slow crossings inside a dead part belong to its state
    set counted {}
    set stable {}
    foreach crossing $crossings verdict $verdicts {
        lassign $crossing place slope
        set within ""
        foreach range $dead {
            if {$place > [lindex $range 0] && $place < [lindex $range 1] && $verdict ne "nearer"} {
                set within $range
            }
        }
        if {$within ne ""} {
            puts [format "crossing %.4f V dead: inside the dead span %s" $place [show_range {*}$within]]
            continue
        }
        lappend counted $place
        if {[crossing_verdict [format %.4f $place] [expr {$slope < 1 ? "stable" : "unstable"}] $verdict]} {
            lappend stable $place
        }
    }
    foreach state $states {
        lassign [lindex $state 0] from
        lassign [lindex $state end] - to
        lappend stable [expr {($from + $to) / 2.0}]
    }
    set gap [map_gap [concat $up $down] $counted $dead]
    if {$gap eq ""} {
        fail "every point lies within 50 mV of a crossing or a dead span"
    }
    return [list [expr {[llength $counted] + [llength $states]}] $stable [expr {$gap * 1000}]]
}

# crossings, stable places and gap of a two-node map, after the closed loop
# has confirmed or decided each crossing and checked each span, a set of
# flagged grid points joined side by side
proc gorgeloops::returnmap::two_node_verdict {context probes currents sweep} {
    variable band
    variable clearance
    dict with context {}
    lassign $limits first second
    set low1 [lindex $first 0]
    set low2 [lindex $second 0]
    set nets [start_nets $netlist $cell $ports $holds $nodes]
    set map [two_node_map $folder $base $probes $currents $nets $limits $sweep]
    set step1 [dict get $map step]
    foreach branch {up down} {
        set marked_keys {}
        foreach point [dict get $map $branch] {
            lassign $point x1 row
            set key [list [expr {int(round(($x1 - $low1) / $step1))}] $row]
            set grid($branch,$key) $point
            if {[lindex $point 4]} {
                lappend marked_keys $key
            }
        }
        if {[llength $marked_keys]} {
            puts "marked [llength $marked_keys] points of the $branch sweep, reached only through ngspice's transient operating point:\
                [join [lmap group [grid_components $marked_keys $marked_keys] {grid_box $group $low1 $step1 $low2}] {, }]"
        }
    }

    # flagged grid points
    set flags [dict create]
    foreach name [array names grid up,*] {
        set key [string range $name 3 end]
        foreach branch {up down} {
            if {![info exists grid($branch,$key)]} {
                continue
            }
            lassign $grid($branch,$key) x1 row v1 v2 marked
            set x2 [expr {$low2 + $row * 0.02}]
            if {$marked} {
                dict lappend flags $key [list $branch "marked points"]
            }
            if {max(abs($v1 - $x1), abs($v2 - $x2)) < $band} {
                lassign $key column
                foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
                    set other [list [expr {$column + $dc}] [expr {$row + $dr}]]
                    if {[info exists grid($branch,$other)]} {
                        lassign $grid($branch,$other) y1 - w1 w2
                        if {max(abs($w1 - $y1), abs($w2 - ($low2 + ($row + $dr) * 0.02))) < $band} {
                            dict lappend flags $key [list $branch "within 1 mV of the diagonal"]
                            break
                        }
                    }
                }
            }
        }
        if {[info exists grid(down,$key)]} {
            lassign $grid(up,$key) - - a1 a2
            lassign $grid(down,$key) - - b1 b2
            if {max(abs($a1 - $b1), abs($a2 - $b2)) > $band} {
                dict lappend flags $key [list {up down} "the branches differ"]
            }
        }
    }

    # crossings, confirmed or decided by the closed loop
    set crossings [dict get $map crossings]
    set kinds [dict get $map kinds]
    set verdicts [lrepeat [llength $crossings] ""]
    set indices {}
    for {set index 0} {$index < [llength $crossings]} {incr index} {
        if {[lindex $kinds $index] in {stable undecided}} {
            lappend indices $index
        }
    }
    if {[llength $indices]} {
        set found [confirm $folder $header $netlist $cell $ports $holds $nodes [lmap index $indices {lindex $crossings $index}] $vdd]
        foreach index $indices verdict $found {
            lset verdicts $index $verdict
        }
    }

    # spans, each flagged point widened by its side neighbours and cut
    # around every crossing that moved nearer
    set spans [grid_components [dict keys $flags] [array names grid up,*]]
    set parts {}
    set requests {}
    foreach span $spans {
        set branches {}
        set reasons {}
        foreach key $span {
            if {[dict exists $flags $key]} {
                foreach item [dict get $flags $key] {
                    lappend branches {*}[lindex $item 0]
                    lappend reasons [lindex $item 1]
                }
            }
        }
        set branches [lsort -unique $branches]
        puts "span [grid_box $span $low1 $step1 $low2] checked by the closed loop:\
            [join [lsort -unique $reasons] {, }]"
        set kept {}
        foreach key $span {
            set near 0
            foreach crossing $crossings verdict $verdicts {
                if {$verdict eq "nearer" && [grid_distance $grid(up,$key) $crossing $low2] < $clearance} {
                    set near 1
                }
            }
            if {!$near} {
                lappend kept $key
            }
        }
        foreach part [grid_components $kept $kept] {
            set clear {}
            foreach key [lsort -integer -index 1 [lsort -integer -index 0 $part]] {
                set far 1
                foreach crossing $crossings {
                    if {[grid_distance $grid(up,$key) $crossing $low2] < $clearance - 1e-9} {
                        set far 0
                    }
                }
                if {$far} {
                    lappend clear $key
                }
            }
            if {![llength $clear]} {
                fail "the span [grid_box $part $low1 $step1 $low2] has no grid point 20 mV clear of its crossings, so the closed loop cannot check it"
            }
            # the ends in sweep order, and the point nearest the centre of the part
            set sum1 0.0
            set sum2 0.0
            foreach key $clear {
                lassign $key column row
                set sum1 [expr {$sum1 + $column}]
                set sum2 [expr {$sum2 + $row}]
            }
            set centre [list [expr {$sum1 / [llength $clear]}] [expr {$sum2 / [llength $clear]}]]
            set middle [lindex $clear 0]
            foreach key $clear {
                if {hypot([lindex $key 0] - [lindex $centre 0], [lindex $key 1] - [lindex $centre 1])
                        < hypot([lindex $middle 0] - [lindex $centre 0], [lindex $middle 1] - [lindex $centre 1])} {
                    set middle $key
                }
            }
            set starts [list [lindex $clear 0]]
            foreach key [list $middle [lindex $clear end]] {
                if {$key ni $starts} {
                    lappend starts $key
                }
            }
            lappend parts [dict create keys $part branches $branches starts $starts]
            foreach key $starts {
                foreach branch $branches {
                    if {[info exists grid($branch,$key)]} {
                        lappend requests [list $key $branch]
                    }
                }
            }
        }
    }

    set dead {}
    if {[llength $parts]} {
        set requests [lsort -unique $requests]
        set states [grid_states $context $map $requests $nets]
        if {[catch {span_runs $context [lmap request $requests {list $request [dict get $states $request]}]} results]} {
            fail "the closed loop cannot decide the span [join [lmap part $parts {grid_box [dict get $part keys] $low1 $step1 $low2}] {; }]: $results"
        }
        foreach part $parts {
            set largest 0.0
            foreach key [dict get $part keys] {
                foreach branch [dict get $part branches] {
                    if {[info exists grid($branch,$key)]} {
                        set largest [expr {max($largest, [lindex $grid($branch,$key) 5])}]
                    }
                }
            }
            set starts {}
            set leaky 0
            foreach key [dict get $part starts] {
                foreach branch [dict get $part branches] {
                    if {![dict exists $results [list $key $branch]]} {
                        continue
                    }
                    lassign [dict get $results [list $key $branch]] deltas shunts
                    if {"1e12" in $shunts} {
                        set leaky 1
                    }
                    lassign $grid($branch,$key) x1 row v1 v2
                    set x2 [expr {$low2 + $row * 0.02}]
                    lappend starts [list [list $x1 $x2] $branch $deltas [list [expr {$v1 - $x1}] [expr {$v2 - $x2}]]]
                }
            }
            set where [grid_box [dict get $part keys] $low1 $step1 $low2]
            if {[part_judgement $where $starts $leaky $largest]} {
                lappend dead [dict get $part keys]
            }
        }
    }

    # crossings inside a dead part belong to its state
    set counted {}
    set stable {}
    foreach crossing $crossings kind $kinds verdict $verdicts {
        set place [join [lmap value $crossing {format %.4f $value}] {, }]
        set within 0
        if {$verdict ne "nearer"} {
            foreach keys $dead {
                foreach key $keys {
                    if {[grid_distance $grid(up,$key) $crossing $low2] <= 0.02 + 1e-9} {
                        set within 1
                    }
                }
            }
        }
        if {$within} {
            puts "crossing $place V dead: inside a dead span"
            continue
        }
        lappend counted $crossing
        if {[crossing_verdict $place $kind $verdict]} {
            lappend stable [lindex $crossing 0]
        }
    }
    foreach keys $dead {
        lassign $grid(up,[lindex $keys [expr {[llength $keys] / 2}]]) x1
        lappend stable $x1
    }

    # least distance from the diagonal outside 50 mV of every crossing and dead span
    set excluded [dict create]
    foreach keys $dead {
        foreach key $keys {
            lassign $key column row
            for {set dc -3} {$dc <= 3} {incr dc} {
                for {set dr -3} {$dr <= 3} {incr dr} {
                    dict set excluded [list [expr {$column + $dc}] [expr {$row + $dr}]] 1
                }
            }
        }
    }
    set gap ""
    foreach name [array names grid] {
        set key [lindex [split $name ,] 1]
        lassign $grid($name) x1 row v1 v2
        set x2 [expr {$low2 + $row * 0.02}]
        set near [dict exists $excluded $key]
        foreach crossing $counted {
            if {abs($x1 - [lindex $crossing 0]) <= 0.05 && abs($x2 - [lindex $crossing 1]) <= 0.05} {
                set near 1
            }
        }
        set distance [expr {max(abs($v1 - $x1), abs($v2 - $x2))}]
        if {!$near && ($gap eq "" || $distance < $gap)} {
            set gap $distance
        }
    }
    if {$gap eq ""} {
        fail "every point lies within 50 mV of a crossing or a dead span"
    }
    return [list [expr {[llength $counted] + [llength $dead]}] $stable [expr {$gap * 1000}]]
}

# groups of grid keys {column row} joined side by side, each key of keys
# widened to its side neighbours among those allowed
proc gorgeloops::returnmap::grid_components {keys allowed} {
    set allowed [lmap item $allowed {expr {[string match *,* $item] ? [lindex [split $item ,] 1] : $item}}]
    set inside [dict create]
    foreach key $allowed {
        dict set inside $key 0
    }
    set chosen [dict create]
    foreach key $keys {
        lassign $key column row
        foreach {dc dr} {0 0 1 0 -1 0 0 1 0 -1} {
            set other [list [expr {$column + $dc}] [expr {$row + $dr}]]
            if {[dict exists $inside $other]} {
                dict set chosen $other 1
            }
        }
    }
    set groups {}
    foreach key [dict keys $chosen] {
        if {[dict get $chosen $key] != 1} {
            continue
        }
        set group {}
        set queue [list $key]
        dict set chosen $key 2
        while {[llength $queue]} {
            set queue [lassign $queue current]
            lappend group $current
            lassign $current column row
            foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
                set other [list [expr {$column + $dc}] [expr {$row + $dr}]]
                if {[dict exists $chosen $other] && [dict get $chosen $other] == 1} {
                    dict set chosen $other 2
                    lappend queue $other
                }
            }
        }
        lappend groups $group
    }
    return $groups
}

# the larger distance on either node from a grid point to a place {x1 x2}
proc gorgeloops::returnmap::grid_distance {point place low2} {
    lassign $point x1 row
    return [expr {max(abs($x1 - [lindex $place 0]), abs($low2 + $row * 0.02 - [lindex $place 1]))}]
}

# the box of a set of grid keys, on both nodes
proc gorgeloops::returnmap::grid_box {keys low1 step1 low2} {
    set columns [lsort -integer [lmap key $keys {lindex $key 0}]]
    set rows [lsort -integer [lmap key $keys {lindex $key 1}]]
    return [format "%.3f to %.3f V by %.3f to %.3f V" [expr {$low1 + [lindex $columns 0] * $step1}] [expr {$low1 + [lindex $columns end] * $step1}] \
        [expr {$low2 + [lindex $rows 0] * 0.02}] [expr {$low2 + [lindex $rows end] * 0.02}]]
}

# the state of every net at each start {key branch} of a two-node map, from
# a fresh sweep of its row alone, which follows the branch as the nested
# sweep did but without the rows before it; dict of start to a dict
# {closed-deck probe level}
proc gorgeloops::returnmap::grid_states {context map requests nets} {
    dict with context {}
    lassign $limits first second
    set step1 [dict get $map step]
    set span1 [sweep_place $first [lindex $first 1]]
    set probes [lmap item $nets {format v(%s) [lindex $item 0]}]
    set lines [list {*}$base ".control"]
    set number 0
    foreach request $requests {
        lassign $request key branch
        lassign $key column row
        incr number
        set swept [format %.4f [expr {$branch eq "up" ? $column * $step1 : 2 * $span1 - $column * $step1}]]
        lappend lines "reset" "set wr_singlescale" "alter vsweep2 = [format %.4f [expr {$row * 0.02}]]" "dc vsweep1 0 $swept $step1" \
            "wrdata state$number.txt [join $probes { }]"
    }
    lappend lines ".endc" ".end"
    run_shunted $folder states.sp $lines [dict get $map strategy]
    set states [dict create]
    set number 0
    foreach request $requests {
        lassign $request key branch
        lassign $key column row
        incr number
        set levels [lrange [lindex [sweep_read [file join $folder state$number.txt] [llength $probes] 1] end] 1 end]
        set state [dict create]
        foreach item $nets level $levels {
            dict set state [lindex $item 1] $level
        }
        set place [list [expr {[lindex $first 0] + $column * $step1}] [expr {[lindex $second 0] + $row * 0.02}]]
        foreach probe [node_probes $nodes $ports] value $place {
            dict set state $probe $value
        }
        dict set states $request $state
    }
    return $states
}
