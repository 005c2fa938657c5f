namespace eval gorgeloops::returnmap {
    namespace path {::gorgeloops ::gorgeloops::netlist ::gorgeloops::graph ::gorgeloops::feedback}
    # shunt to ground on every node, and then the same again without
    # ngspice's first plain Newton step, in this order, first with ngspice's
    # KLU solver and then with its default one.  The coupling capacitors of
    # an extracted netlist gave the default solver a fill-in that made a
    # closed-loop transient ten times slower, and KLU converged on a mismatch
    # sample where the default solver did not.
    variable strategies {
        {1e15 klu} {1e12 klu} {1e15 {klu noopiter}} {1e12 {klu noopiter}}
        {1e15 {}} {1e12 {}} {1e15 noopiter} {1e12 noopiter}
    }
}

# rows of numbers written by wrdata, each of the count given
proc gorgeloops::returnmap::read_columns {path count least} {
    if {[catch {open $path} handle]} {
        fail "no map $path"
    }
    set rows {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count || [lsearch -not -regexp $words {^[-+0-9.eE]+$}] >= 0
                || [llength [lmap word $words {if {[string is double -strict $word]} continue; set word}]]} {
            close $handle
            fail "unparsed line [file tail $path]:$number: $line"
        }
        lappend rows $words
    }
    close $handle
    if {[llength $rows] < $least} {
        fail "[file tail $path] holds [llength $rows] points"
    }
    return $rows
}

# slope of V1 over Vx by least squares on the points within width of x
proc gorgeloops::returnmap::map_slope {points x width} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point vx v1
        if {abs($vx - $x) <= $width} {
            incr n
            set sx [expr {$sx + $vx}]
            set sy [expr {$sy + $v1}]
            set sxx [expr {$sxx + $vx * $vx}]
            set sxy [expr {$sxy + $vx * $v1}]
        }
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $denominator == 0} {
        fail "no slope at $x"
    }
    return [expr {($n * $sxy - $sx * $sy) / $denominator}]
}

# crossings {{vx slope} ...} of a branch and its steepest slope, from its
# unmarked points {vx v1 ?marked?} alone
proc gorgeloops::returnmap::map_crossings {points} {
    set points [lsort -real -index 0 [unmarked $points]]
    if {[llength $points] < 2} {
        return [list {} 0.0]
    }
    set steepest 0.0
    set previous {}
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] > [lindex $previous 0]} {
            set slope [expr {abs(([lindex $point 1] - [lindex $previous 1]) / ([lindex $point 0] - [lindex $previous 0]))}]
            set steepest [expr {max($steepest, $slope)}]
        }
        set previous $point
    }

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
    # each slope fitted over its group and 5 mV beyond, and at least over
    # the points on either side, where the map there is coarse
    set crossings {}
    foreach group $groups {
        set low [lindex $group 0]
        set high [lindex $group end]
        set centre [expr {($low + $high) / 2.0}]
        set width [expr {($high - $low) / 2.0 + 5e-3}]
        set below ""
        set above ""
        foreach point $points {
            if {[lindex $point 0] < $low} {
                set below [lindex $point 0]
            } elseif {[lindex $point 0] > $high && $above eq ""} {
                set above [lindex $point 0]
            }
        }
        foreach side [list $below $above] {
            if {$side ne ""} {
                set width [expr {max($width, abs($side - $centre) + 1e-9)}]
            }
        }
        lappend crossings [list $centre [map_slope $points $centre $width]]
    }
    return [list $crossings $steepest]
}

# the least distance from the diagonal outside 50 mV of every crossing and
# of every range {low high} excluded, over every point, marked or not, with
# the map taken between points at the edges of each window; empty where no
# point lies outside
proc gorgeloops::returnmap::map_gap {points places excluded} {
    set points [lsort -real -index 0 [lmap point $points {lrange $point 0 1}]]
    set ranges $excluded
    foreach place $places {
        lappend ranges [list $place $place]
    }
    set candidates $points
    foreach range $ranges {
        foreach edge [list [expr {[lindex $range 0] - 0.05 - 1e-9}] [expr {[lindex $range 1] + 0.05 + 1e-9}]] {
            set below {}
            foreach point $points {
                if {[lindex $point 0] <= $edge} {
                    set below $point
                } elseif {$below ne ""} {
                    lassign $below xa va
                    lassign $point xb vb
                    lappend candidates [list $edge [expr {$va + ($vb - $va) * ($edge - $xa) / ($xb - $xa)}]]
                    break
                }
            }
        }
    }
    set gap ""
    foreach point $candidates {
        lassign $point vx v1
        set near 0
        foreach range $ranges {
            if {$vx >= [lindex $range 0] - 0.05 && $vx <= [lindex $range 1] + 0.05} {
                set near 1
            }
        }
        if {!$near && ($gap eq "" || abs($v1 - $vx) < $gap)} {
            set gap [expr {abs($v1 - $vx)}]
        }
    }
    return $gap
}

# stable for any node capacitance, a saddle, or left to the transients
proc gorgeloops::returnmap::classify {j11 j12 j21 j22} {
    set determinant [expr {(1 - $j11) * (1 - $j22) - $j12 * $j21}]
    if {$determinant < 0} {
        return saddle
    }
    if {$j11 < 1 && $j22 < 1 && $determinant > 0} {
        return stable
    }
    return undecided
}

# the stable crossing nearest the designed point, or the lowest without one
proc gorgeloops::returnmap::nearest {places design} {
    set best ""
    foreach place [lsort -real $places] {
        if {$best eq "" || ($design ne "" && abs($place - $design) < abs($best - $design))} {
            set best $place
        }
    }
    return $best
}

# simulation

# the netlist with the moved terminals on gorge_x1 (and gorge_x2), the new
# nodes and the break nodes added to the ports of the subcircuit
proc gorgeloops::returnmap::open_netlist {path subckt breaks output} {
    set moved [dict create]
    set extra {}
    set number 0
    foreach item $breaks {
        lassign $item node devices
        incr number
        if {[string first . $node] >= 0} {
            fail "break node $node lies inside an instance; give a flat netlist"
        }
        foreach device $devices {
            if {[string first . $device] >= 0} {
                fail "break node $node moves the gate of $device, inside an instance; give a flat netlist"
            }
            dict set moved [string tolower $device] gorge_x$number
        }
        lappend extra gorge_x$number $node
    }

    set lines {}
    set inside 0
    set done {}
    set added ""
    foreach item [logical_lines $path] {
        lassign $item where text
        set words [tokens $text $where]
        set first [string tolower [lindex $words 0]]
        # capacitors carry nothing in a dc sweep, and the coupling
        # capacitors of an extracted netlist slowed its solver a hundredfold
        if {[string index $first 0] eq "c"} {
            continue
        }
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $subckt} {
            set inside 1
            set ports [lmap word [lrange $words 2 end] {string tolower $word}]
            set added {}
            foreach {new node} $extra {
                lappend added $new
                if {$node ni $ports && $node ni $added} {
                    lappend added $node
                }
            }
            set text "[join $words { }] [join $added { }]"
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [dict exists $moved $first]} {
            set text [join [lreplace $words 2 2 [dict get $moved $first]] " "]
            lappend done $first
        }
        lappend lines $text
    }
    if {$added eq ""} {
        fail "[file tail $path] has no subcircuit $subckt to open"
    }
    if {[llength [lsort -unique $done]] != [dict size $moved]} {
        fail "not every moved device was found in subcircuit $subckt"
    }
    set handle [open $output w]
    puts $handle "* $subckt opened at [join [lmap item $breaks {lindex $item 0}] { and }], written by gorgeloops.tcl"
    puts $handle [join $lines \n]
    close $handle
    return $added
}

# vdd of a header, from its .param line
proc gorgeloops::returnmap::header_vdd {header} {
    if {[catch {open $header} handle]} {
        fail "cannot read the header $header"
    }
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd] || ![string is double -strict $vdd]} {
        fail "the header $header sets no .param vdd"
    }
    return $vdd
}

# top-level instance of the cell with every port held or left on its own net
proc gorgeloops::returnmap::instance_lines {cell ports holds} {
    set nets {}
    set sources {}
    foreach port $ports {
        set key [string tolower $port]
        if {[dict exists $holds $key]} {
            set value [dict get $holds $key]
            if {$value eq "0"} {
                lappend nets 0
            } else {
                lappend nets gorge_hold_$key
                set shown [expr {[string is double -strict $value] ? $value : "{$value}"}]
                lappend sources "VHOLD_$key gorge_hold_$key 0 $shown"
            }
        } else {
            lappend nets gorge_port_$key
        }
    }
    return [list "XDUT [join $nets { }] $cell" {*}$sources]
}

# the sweep source of break node number: Vx follows the swept voltage s up
# from the low limit to the high one and back down, so that one dc analysis
# sweeps up and then down, the way down continuing from the top point
proc gorgeloops::returnmap::sweep_source {number limit} {
    lassign $limit low high
    set span [format %.4f [expr {$high - $low}]]
    set turn [format %.4f [expr {2 * $high - $low}]]
    return [list "VSWEEP$number gorge_sweep$number 0 0" \
        "BX$number gorge_bx$number 0 V = v(gorge_sweep$number) <= $span ? v(gorge_sweep$number) + ($low) : $turn - v(gorge_sweep$number)" \
        "VX$number gorge_x$number gorge_bx$number 0"]
}

# the swept voltage that sets Vx to place on the way up
proc gorgeloops::returnmap::sweep_place {limit place} {
    return [format %.4f [expr {$place - [lindex $limit 0]}]]
}

# grid points with the swept voltage of the first node turned into Vx
proc gorgeloops::returnmap::grid_shift {points low} {
    return [lmap point $points {lset point 0 [expr {[lindex $point 0] + $low}]}]
}

# points {x1 row v1 v2} of a nested sweep, the row counted where x1 starts again
proc gorgeloops::returnmap::grid_read {path} {
    set points {}
    set row 0
    set last ""
    foreach words [read_columns $path 4 9] {
        lassign $words x1 v1 - v2
        if {$last ne "" && $x1 < $last} {
            incr row
        }
        set last $x1
        lappend points [list $x1 $row $v1 $v2]
    }
    return $points
}

# break nodes (1, 2) whose own map has a slope under 0.01 over the whole grid
proc gorgeloops::returnmap::grid_flat {points step2} {
    set steepest(1) 0.0
    set steepest(2) 0.0
    set last ""
    foreach point $points {
        lassign $point x1 row v1 v2
        if {$last ne "" && [lindex $last 1] == $row && $x1 != [lindex $last 0]} {
            set slope [expr {abs(($v1 - [lindex $last 2]) / ($x1 - [lindex $last 0]))}]
            set steepest(1) [expr {max($steepest(1), $slope)}]
        }
        set key [format %.6f $x1]
        if {[info exists above($key)]} {
            lassign $above($key) previous w2
            set slope [expr {abs(($v2 - $w2) / (($row - $previous) * $step2))}]
            set steepest(2) [expr {max($steepest(2), $slope)}]
        }
        set above($key) [list $row $v2]
        set last $point
    }
    set flat {}
    foreach node {1 2} {
        if {$steepest($node) < 0.01} {
            lappend flat $node
        }
    }
    return $flat
}

# approximate crossings of a two-node map: zeros of v1 - x1 along each row,
# followed from row to row until v2 - x2 changes sign; rows start at x2 = origin
proc gorgeloops::returnmap::grid_crossings {points origin step2} {
    set rows {}
    foreach point $points {
        dict lappend rows [lindex $point 1] $point
    }
    set zeros [dict create]
    dict for {row list} $rows {
        set x2 [expr {$origin + $row * $step2}]
        set found {}
        set previous {}
        foreach point $list {
            lassign $point x1 - v1 v2
            set f [expr {$v1 - $x1}]
            if {$previous ne ""} {
                lassign $previous px pf pv2
                if {($pf < 0) != ($f < 0)} {
                    set t [expr {$pf / ($pf - $f)}]
                    set zx [expr {$px + ($x1 - $px) * $t}]
                    set zv2 [expr {$pv2 + ($v2 - $pv2) * $t}]
                    lappend found [list $zx [expr {$zv2 - $x2}]]
                }
            }
            set previous [list $x1 $f $v2]
        }
        dict set zeros $row $found
    }
    set crossings {}
    set rows [lsort -integer [dict keys $zeros]]
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        set here [dict get $zeros $row]
        set there [dict get $zeros $next]
        if {[llength $here] != [llength $there]} {
            continue
        }
        foreach a $here b $there {
            lassign $a ax ag
            lassign $b bx bg
            if {($ag < 0) != ($bg < 0)} {
                set t [expr {$ag / ($ag - $bg)}]
                lappend crossings [list [expr {$ax + ($bx - $ax) * $t}] [expr {$origin + ($row + $t) * $step2}]]
            }
        }
    }
    return $crossings
}

# the point of a local grid (rows start at x2 = origin) nearest to returning
# both inputs, and the slope matrix there by differences over one step
proc gorgeloops::returnmap::grid_place {points origin step} {
    set best ""
    foreach point $points {
        lassign $point x1 row v1 v2
        set column [expr {int(round(($x1 - [lindex $points 0 0]) / $step))}]
        set at($column,$row) [list $x1 [expr {$origin + $row * $step}] $v1 $v2]
        # the sum breaks ties, which a flat map of one node leaves along its axis
        set e1 [expr {abs($v1 - $x1)}]
        set e2 [expr {abs($v2 - ($origin + $row * $step))}]
        set distance [list [expr {max($e1, $e2)}] [expr {$e1 + $e2}]]
        if {$best eq "" || [lindex $distance 0] < [lindex $best 0]
                || ([lindex $distance 0] == [lindex $best 0] && [lindex $distance 1] < [lindex $best 1])} {
            set best $distance
            set place [list $column $row]
        }
    }
    lassign $place column row
    set slopes {}
    foreach {dc dr} {1 0 0 1} {
        set low [list [expr {$column - $dc}] [expr {$row - $dr}]]
        set high [list [expr {$column + $dc}] [expr {$row + $dr}]]
        if {![info exists at([join $low ,])]} {
            set low $place
        }
        if {![info exists at([join $high ,])]} {
            set high $place
        }
        if {$low eq $high} {
            fail "the local grid near the crossing has no neighbour for a slope"
        }
        set a $at([join $low ,])
        set b $at([join $high ,])
        set run [expr {$dc ? [lindex $b 0] - [lindex $a 0] : [lindex $b 1] - [lindex $a 1]}]
        lappend slopes [expr {([lindex $b 2] - [lindex $a 2]) / $run}] [expr {([lindex $b 3] - [lindex $a 3]) / $run}]
    }
    lassign $slopes j11 j21 j12 j22
    lassign $at($column,$row) x1 x2
    return [list $x1 $x2 $j11 $j12 $j21 $j22]
}

proc gorgeloops::returnmap::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# A deck whose first operating point or sweep fails is run again with a
# smaller shunt to ground on every node. The shunt leaks V/R from each node, so
# the largest that converges is kept and named in the output. Where both fail,
# both run again without the first plain Newton step, which on some mismatch
# samples leaves the operating point of the first sweep point unreachable.
# Returns the number of the strategy that served, from first on, and the log.
# With aborts, a dc sweep that stops at a point it cannot solve is no error.
proc gorgeloops::returnmap::run_shunted {folder deck lines {first 0} {aborts 0} {order ""}} {
    variable strategies
    variable runs_taken
    variable run_limit
    if {$order eq ""} {
        set order $strategies
    }
    set control [lsearch -exact $lines .control]
    foreach strategy [lrange $order $first end] {
        lassign $strategy shunt option
        if {[incr runs_taken] > $run_limit} {
            fail "the map needs more than $run_limit ngspice runs, the most that one map may take"
        }
        set written $lines
        if {$option ne ""} {
            set written [linsert $lines $control ".option $option"]
        }
        # the optran command sets the first Newton step again, so it follows the strategy
        set iteration [expr {"noopiter" in $option ? 0 : 1}]
        write_file [file join $folder $deck] [string map [list @SHUNT@ $shunt @OPITER@ $iteration] [join $written \n]]
        if {![catch {::gorgeloops::ngspice::run $folder $deck $aborts} text]} {
            puts "$deck converged with rshunt $shunt ohm[expr {$option eq "" ? "" : " and $option"}]"
            return [list $first $text]
        }
        incr first
    }
    fail $text
}

# starts of the closed-loop runs of a crossing: 20 mV to either side, and
# only inward for a node within 20 mV of a rail, where a start clamped to the
# rail would begin on the crossing itself
proc gorgeloops::returnmap::starts {crossing vdd} {
    set runs {}
    foreach side {1 -1} {
        set run {}
        foreach place $crossing {
            set direction $side
            if {$place < 0.02} {
                set direction 1
            } elseif {$place > $vdd - 0.02} {
                set direction -1
            }
            lappend run [expr {$place + 0.02 * $direction}]
        }
        if {$run ni $runs} {
            lappend runs $run
        }
    }
    return $runs
}

# closed-loop transients of 5 us times $scale from the starts of each
# crossing: for each crossing, its runs as {start end} of every node
proc gorgeloops::returnmap::transients {folder header netlist cell ports holds nodes crossings vdd scale} {
    set runs {}
    foreach crossing $crossings {
        foreach start [starts $crossing $vdd] {
            set levels [dict create]
            foreach level $start probe [node_probes $nodes $ports] {
                dict set levels $probe $level
            }
            lappend runs $levels
        }
    }
    set results [lindex [closed_loop $folder closed_x$scale.sp $header $netlist $cell $ports $holds $nodes $runs $scale] 1]
    set grouped {}
    foreach crossing $crossings {
        set count [llength [starts $crossing $vdd]]
        lappend grouped [lrange $results 0 $count-1]
        set results [lrange $results $count end]
    }
    return $grouped
}

# the closed-loop probes of the break nodes
proc gorgeloops::returnmap::node_probes {nodes ports} {
    set lower [lmap port $ports {string tolower $port}]
    return [lmap node $nodes {expr {$node in $lower ? "gorge_port_$node" : "xdut.$node"}}]
}

# closed-loop transients of 5 us times $scale, one a run, each started by
# .ic on every net that its dict {probe level} names; returns the strategy
# that served and, for each run, {start end} of every break node
proc gorgeloops::returnmap::closed_loop {folder deck header netlist cell ports holds nodes runs scale {order ""}} {
    set lines [list "* closed loop of $cell from its starts, written by gorgeloops.tcl" \
        ".include $header" ".include $netlist" {*}[instance_lines $cell $ports $holds]]
    set probes [lsort [dict keys [lindex $runs 0]]]
    set index 0
    foreach probe $probes {
        incr index
        lappend lines ".param start$index=0" ".ic v($probe)={start$index}"
    }
    set watched [node_probes $nodes $ports]
    lappend lines ".option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-16 rshunt=@SHUNT@" ".control"
    set run 0
    foreach levels $runs {
        incr run
        set index 0
        foreach probe $probes {
            incr index
            lappend lines "alterparam start$index = [dict get $levels $probe]"
        }
        # the step limit of 50 ns resolves settling of tens of ns and keeps a run to 100 steps
        lappend lines "reset" "tran [expr {10 * $scale}]n [expr {5 * $scale}]u 0 [expr {50 * $scale}]n"
        set index 0
        foreach probe $watched {
            incr index
            lappend lines "let first = v($probe)\[0\]" "echo \"start_${run}_$index = \$&first\"" \
                "let last = v($probe)\[length(v($probe)) - 1\]" "echo \"end_${run}_$index = \$&last\""
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"

    # a run that converged but lost the start that .ic set tries the next
    # strategy, as one that failed to converge does
    variable strategies
    if {$order eq ""} {
        set order $strategies
    }
    set from 0
    while {1} {
        lassign [run_shunted $folder $deck $lines $from 0 $order] served text
        if {![catch {closed_runs $text $runs $watched} results]} {
            return [list [lindex $order $served] $results]
        }
        if {$served + 1 >= [llength $order]} {
            fail $results
        }
        puts "$deck: $results, so the next strategy runs"
        set from [expr {$served + 1}]
    }
}

# the {start end} pairs of the closed-loop runs, each checked against the
# start that it was given
proc gorgeloops::returnmap::closed_runs {text runs watched} {
    set results {}
    set run 0
    foreach levels $runs {
        incr run
        set pairs {}
        set index 0
        foreach probe $watched {
            incr index
            foreach name {start end} {
                if {![regexp -line "^${name}_${run}_$index = (\\S+)" $text -> value($name)] || ![string is double -strict $value($name)]} {
                    fail "the closed-loop run $run printed no $name value"
                }
            }
            set wanted [dict get $levels $probe]
            if {abs($value(start) - $wanted) > 0.002} {
                fail "the closed-loop run $run started at $value(start) V, not at $wanted V"
            }
            lappend pairs [list $value(start) $value(end)]
        }
        lappend results $pairs
    }
    return $results
}

# how the closed loop left a crossing: nearer where every run ends nearer
# than it started, away where one ends farther, and slow or drifting (away)
# where no node moved 1 mV
proc gorgeloops::returnmap::motion {crossing runs} {
    set moved 0.0
    set away 0
    set nearer 1
    foreach run $runs {
        set before 0.0
        set after 0.0
        foreach place $crossing pair $run {
            lassign $pair start end
            set before [expr {max($before, abs($start - $place))}]
            set after [expr {max($after, abs($end - $place))}]
            set moved [expr {max($moved, abs($end - $start))}]
        }
        if {$after > $before} {
            set away 1
        }
        if {$after >= $before} {
            set nearer 0
        }
    }
    if {$moved < 0.001} {
        return [expr {$away ? "drifting" : "slow"}]
    }
    if {$away} {
        return away
    }
    return [expr {$nearer ? "nearer" : "slow"}]
}

# motion of each crossing, from runs of 5 us, and 50 and 500 us for those
# that moved less than 1 mV
proc gorgeloops::returnmap::confirm {folder header netlist cell ports holds nodes crossings vdd} {
    set verdicts [lrepeat [llength $crossings] slow]
    set open {}
    for {set index 0} {$index < [llength $crossings]} {incr index} {
        lappend open $index
    }
    foreach scale {1 10 100} {
        if {![llength $open]} {
            break
        }
        set runs [transients $folder $header $netlist $cell $ports $holds $nodes \
            [lmap index $open {lindex $crossings $index}] $vdd $scale]
        set still {}
        foreach index $open crossing_runs $runs {
            set verdict [motion [lindex $crossings $index] $crossing_runs]
            lset verdicts $index $verdict
            if {$verdict in {slow drifting}} {
                lappend still $index
            }
        }
        set open $still
    }

    # a drift away that stays under 1 mV at the longest run is still away
    return [lmap verdict $verdicts {expr {$verdict eq "drifting" ? "away" : $verdict}}]
}

# sweep limits of each break node: 50 mV past both rails at a gate, and the
# rails at an npn base, whose junction an ideal source would drive far forward
proc gorgeloops::returnmap::sweep_limits {netlist cell breaks vdd} {
    set classes [dict create]
    foreach device [flatten [parse $netlist] $cell] {
        dict set classes [lindex $device 0] [lindex $device 1]
    }
    set limits {}
    foreach item $breaks {
        set base 0
        foreach device [lindex $item 1] {
            if {[dict exists $classes $device] && [dict get $classes $device] eq "bipolar"} {
                set base 1
            }
        }
        if {$base} {
            lappend limits [list 0.0 [format %.4f $vdd]]
        } else {
            lappend limits [list -0.05 [format %.4f [expr {$vdd + 0.05}]]]
        }
    }
    return $limits
}

# spans of a coarse map where it changes sign or comes within $near of the
# diagonal, each between two coarse points, and around each point nearer
# the diagonal than both its neighbours, where the gap may lie between points
proc gorgeloops::returnmap::refine_windows {points near} {
    set points [lsort -real -index 0 $points]
    set spans {}
    set count [llength $points]
    for {set index 0} {$index + 1 < $count} {incr index} {
        lassign [lindex $points $index] x1 v1
        lassign [lindex $points $index+1] x2 v2
        set d1 [expr {$v1 - $x1}]
        set d2 [expr {$v2 - $x2}]
        if {($d1 < 0) != ($d2 < 0) || abs($d1) < $near || abs($d2) < $near} {
            lappend spans [list $x1 $x2]
        }
        if {$index > 0} {
            lassign [lindex $points $index-1] x0 v0
            set d0 [expr {$v0 - $x0}]
            if {abs($d1) <= abs($d0) && abs($d1) <= abs($d2)} {
                lappend spans [list $x0 $x2]
            }
        }
    }
    set windows {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {[llength $windows] && [lindex $windows end 1] >= $low} {
            lset windows end 1 [expr {max([lindex $windows end 1], $high)}]
        } else {
            lappend windows $span
        }
    }
    return $windows
}

# the coarse points outside every window and the fine points inside them
proc gorgeloops::returnmap::merge_points {coarse windows fine} {
    set points $fine
    foreach point $coarse {
        set x [lindex $point 0]
        set inside 0
        foreach window $windows {
            lassign $window low high
            if {$x >= $low - 1e-9 && $x <= $high + 1e-9} {
                set inside 1
            }
        }
        if {!$inside} {
            lappend points $point
        }
    }
    return [lsort -real -index 0 $points]
}

# branches of a one-node map, swept up and then down in one ngspice run at
# 20 mV (1 mV for "full"), the upward branch refined at 1 mV wherever it
# comes within 20 mV of the diagonal or changes sign.  Returns a dict of
# up, down, the fine windows that could not be used, the sweep places, the
# step and the strategy that served.
proc gorgeloops::returnmap::one_node_map {folder base probes currents nets limits sweep} {
    lassign [lindex $limits 0] low high
    set step [expr {$sweep eq "full" ? 0.001 : 0.02}]
    set probes [list v(gorge_x1) {*}$probes {*}[lmap item $nets {format v(%s) [lindex $item 0]}]]
    set count [llength $probes]
    set span [sweep_place [lindex $limits 0] $high]
    set wanted [expr {int(round($span / $step)) + 1}]

    # Every strategy is tried first with ngspice's transient operating point
    # off, and only where each stops on the way up, again with it on.  A
    # point that only the transient operating point reaches costs seconds on
    # an extracted netlist and is marked, where the next shunt often solves
    # it.  A sweep that stops on the way down keeps what it has.
    variable strategies
    set rows {}
    foreach optran [list "optran @OPITER@ 1 1 0 1u 0" ""] {
        set lines [list {*}$base ".control" "set wr_singlescale" {*}[expr {$optran eq "" ? {} : [list $optran]}] \
            "dc vsweep1 0 [expr {2 * $span}] $step" "wrdata map.txt [join $probes { }]" ".endc" ".end"]
        set from 0
        while {$from < [llength $strategies]} {
            file delete [file join $folder map.txt]
            if {[catch {run_shunted $folder map.sp $lines $from 1} result]} {
                break
            }
            set served [lindex $result 0]
            set rows {}
            if {[file exists [file join $folder map.txt]]} {
                set rows [lmap row [sweep_read [file join $folder map.txt] $count 1] {lrange $row 1 end}]
            }
            if {[llength $rows] >= $wanted} {
                break
            }
            puts "map.sp stopped after [llength $rows] points on the way up, so the next strategy runs"
            set from [expr {$served + 1}]
        }
        if {[llength $rows] >= $wanted} {
            break
        }
    }
    if {[llength $rows] < $wanted} {
        fail "no strategy sweeps the map up to its end: $result"
    }
    set up [branch_points [lrange $rows 0 $wanted-1] $currents]
    set down [branch_points [lrange $rows $wanted-1 end] $currents]
    if {[llength $rows] < 2 * $wanted - 1} {
        set stop [lindex [lsort -real -index 0 $down] 0 0]
        puts [format "the downward sweep stopped at %.3f V, at a point that it could not solve, and is taken down to there" $stop]
    }
    set map [dict create up $up down $down failed {} places [lmap point $up {lindex $point 0}] step $step nets $nets]
    if {$sweep eq "full"} {
        return $map
    }

    # windows of marked points alone go to the span check unrefined
    set windows {}
    foreach window [refine_windows $up 0.02] {
        lassign $window from to
        foreach point $up {
            if {[lindex $point 0] >= $from - 1e-9 && [lindex $point 0] <= $to + 1e-9 && ![marked $point]} {
                lappend windows $window
                break
            }
        }
    }
    if {![llength $windows]} {
        return $map
    }

    set lines [list {*}$base ".control" "set wr_singlescale"]
    set number 0
    foreach window $windows {
        incr number
        file delete [file join $folder fine$number.txt]
        lappend lines "dc vsweep1 [sweep_place [lindex $limits 0] [lindex $window 0]] [sweep_place [lindex $limits 0] [lindex $window 1]] 0.001"\
            "wrdata fine$number.txt [join $probes { }]"
    }
    lappend lines ".endc" ".end"
    run_shunted $folder fine.sp $lines $served 1
    lassign [fine_points $folder $windows $up $count $currents] fine good failed
    dict set map up [merge_points $up $good $fine]
    dict set map failed $failed
    return $map
}

# points of the fine windows that ran through and meet the upward coarse
# points at both ends, those windows, and the windows that did not
proc gorgeloops::returnmap::fine_points {folder windows coarse count currents} {
    variable band
    set fine {}
    set good {}
    set failed {}
    set index 0
    foreach window $windows {
        incr index
        lassign $window from to
        set path [file join $folder fine$index.txt]
        set wanted [expr {int(round(($to - $from) / 0.001)) + 1}]
        set points {}
        if {[file exists $path]} {
            set points [branch_points [lmap row [sweep_read $path $count 1] {lrange $row 1 end}] $currents]
        }
        set problem ""
        if {[llength $points] < $wanted} {
            set problem "stopped after [llength $points] of $wanted points"
        } else {
            foreach end [list [lindex $points 0] [lindex $points end]] {
                lassign $end x v1
                foreach point $coarse {
                    if {abs([lindex $point 0] - $x) < 1e-6 && abs([lindex $point 1] - $v1) > $band} {
                        set problem [format "gives %.4f V where the coarse sweep gives %.4f V at %.3f V" $v1 [lindex $point 1] $x]
                    }
                }
            }
        }
        if {$problem ne ""} {
            puts [format "fine window %.3f to %.3f V %s, so it goes to the span check" $from $to $problem]
            lappend failed $window
        } else {
            lappend good $window
            lappend fine {*}$points
        }
    }
    return [list $fine $good $failed]
}

proc gorgeloops::returnmap::run {options} {
    # inputs, from the sign-off command where it runs one
    foreach {key variable} {file SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR} {
        if {![dict exists $options $key] && [info exists ::env($variable)]} {
            dict set options $key $::env($variable)
        }
    }
    foreach key {file header subckt} {
        if {![dict exists $options $key]} {
            fail "returnmap needs [dict get {file "a netlist" header "--header" subckt "--subckt"} $key]"
        }
    }
    set sweep [expr {[dict exists $options sweep] ? [dict get $options sweep] : "refined"}]
    if {$sweep ni {refined full}} {
        fail "--sweep takes refined or full, not $sweep"
    }
    set cell [string tolower [dict get $options subckt]]
    set folder [file normalize [expr {[dict exists $options dir] ? [dict get $options dir] : "returnmap_$cell"}]]
    file mkdir $folder
    set header [file normalize [dict get $options header]]
    set netlist [file normalize [dict get $options file]]
    set vdd [header_vdd $header]
    set holds [dict create vdd vdd vss 0]
    foreach hold [expr {[dict exists $options hold] ? [dict get $options hold] : {}}] {
        if {![regexp {^([^=]+)=(.+)$} $hold -> net value]} {
            fail "--hold needs NET=VALUE, not $hold"
        }
        dict set holds [string tolower $net] $value
    }
    if {![dict exists $options fixed]} {
        dict set options fixed [join [dict keys $holds] ,]
    }

    # loops and break nodes
    set edges [circuit $netlist $options]
    set loops [positive_loops $edges [dict get $options max-loops]]
    if {![llength $loops]} {
        fail "$cell has no positive loop, so there is nothing to break"
    }
    set breaks [break_nodes $loops $edges]
    if {[llength $breaks] > 2} {
        fail "$cell needs [llength $breaks] break nodes ([join [lmap item $breaks {lindex $item 0}] {, }]), and a map of three or more is not proven"
    }
    foreach item $breaks {
        lassign $item node devices
        if {![llength $devices]} {
            fail "break node $node moves no terminal"
        }
        puts "break node $node: [join $devices { }]"
    }
    set nodes [lmap item $breaks {lindex $item 0}]
    set limits [sweep_limits $netlist $cell $breaks $vdd]

    # the opened netlist and its sweep
    set ports [dict get [parse $netlist] subckts $cell ports]
    open_netlist $netlist $cell $breaks [file join $folder open.spice]
    set top_ports $ports
    set number 0
    foreach node $nodes {
        incr number
        lappend top_ports gorge_x$number
        if {$node ni $ports} {
            lappend top_ports $node
        }
    }
    set instance [instance_lines $cell $top_ports $holds]
    set instance [string map [list gorge_port_gorge_x gorge_x] $instance]
    set probes {}
    foreach node $nodes {
        lappend probes "v(gorge_port_$node)"
    }
    set base [list "* return map of $cell opened at [join $nodes { and }], written by gorgeloops.tcl" \
        ".include $header" ".include [file join $folder open.spice]" {*}$instance]
    set number 0
    set currents {}
    foreach node $nodes {
        incr number
        lappend base {*}[sweep_source $number [lindex $limits $number-1]] "FX$number gorge_port_$node 0 VX$number -1"
        lappend currents i(vx$number)
    }
    foreach line $instance {
        if {[regexp {^(VHOLD_\S+)} $line -> source]} {
            lappend currents "i([string tolower $source])"
        }
    }
    lappend base {*}[witness_lines]
    # 200 Newton steps a point, where the default 50 sent a 20 mV step in the
    # dead region to gmin stepping and made the coarse sweep ten times slower
    lappend base ".option reltol=1e-5 vntol=1e-8 abstol=1e-16 itl2=200 rshunt=@SHUNT@"
    set context [dict create folder $folder header $header netlist $netlist cell $cell ports $ports \
        holds $holds nodes $nodes vdd $vdd base $base limits $limits]

    variable runs_taken
    set runs_taken 0
    if {[llength $nodes] == 1} {
        set nets [start_nets $netlist $cell $ports $holds $nodes]
        set map [one_node_map $folder $base [list {*}$probes v(gorge_witness) {*}$currents] [llength $currents] $nets $limits $sweep]
        lassign [one_node_verdict $map $context] crossings stable gap
    } else {
        lassign [two_node_verdict $context [list {*}$probes v(gorge_witness) {*}$currents] [llength $currents] $sweep] crossings stable gap
    }

    puts "crossings = $crossings"
    puts "stable_crossings = [llength $stable]"
    if {[llength $stable]} {
        set design ""
        if {[dict exists $options design]} {
            set design [expr [string map [list vdd $vdd] [dict get $options design]]]
        }
        puts [format "op_v = %.4f" [nearest $stable $design]]
    }
    puts [format "gap_mv = %.2f" $gap]
    puts "ngspice runs = $runs_taken"
}

# the map with two break nodes: 20 mV steps on both (2 mV on the first for
# "full"), the first node swept up and back down in each row, then a local
# sweep of 1 mV steps around each approximate crossing.  Returns a dict of
# the upward and downward grids, points {x1 row v1 v2 marked current
# levels}, and the crossings with their kinds.
proc gorgeloops::returnmap::two_node_map {folder base probes currents nets limits sweep} {
    lassign $limits first second
    lassign $first low1 high1
    lassign $second low2 high2
    set step1 [expr {$sweep eq "full" ? 0.002 : 0.02}]
    set span1 [sweep_place $first $high1]
    set pair [lrange $probes 0 1]
    set probes [list v(gorge_x1) {*}$probes]
    set served [lindex [run_shunted $folder map.sp [list {*}$base ".control" "set wr_singlescale" \
        "dc vsweep1 0 [expr {2 * $span1}] $step1 vsweep2 0 [sweep_place $second $high2] 0.02" \
        "wrdata map.txt [join $probes { }]" ".endc" ".end"]] 0]
    set up {}
    set down {}
    set row 0
    set last ""
    foreach item [sweep_read [file join $folder map.txt] [llength $probes] 9] {
        set rest [lassign $item swept x1 v1 v2 witness]
        if {$last ne "" && $swept < $last} {
            incr row
        }
        set last $swept
        set point [list $x1 $row $v1 $v2 [expr {$witness < $gorgeloops::returnmap::witness_least}] [largest [lrange $rest 0 $currents-1]]]
        if {$swept <= $span1 + 1e-9} {
            lappend up $point
        }
        if {$swept >= $span1 - 1e-9} {
            lappend down $point
        }
    }
    set coarse [lmap point $up {lrange $point 0 3}]
    foreach node [grid_flat $coarse 0.02] {
        puts "map of break node $node flat, slope under 0.01 over the whole sweep"
    }
    set guesses [grid_crossings [lmap point $up {expr {[lindex $point 4] ? [continue] : [lrange $point 0 3]}}] $low2 0.02]

    # each guess placed by a local sweep of 1 mV steps
    set lines [list {*}$base ".control"]
    set windows {}
    set number 0
    foreach guess $guesses {
        incr number
        set window {}
        foreach value $guess limit $limits {
            lassign $limit low high
            lappend window [expr {max($low, round($value * 1000 - 10) / 1000.0)}] \
                [expr {min($high, round($value * 1000 + 10) / 1000.0)}]
        }
        lassign $window from1 to1 from2 to2
        lappend windows $from2
        lappend lines "dc vsweep1 [sweep_place $first $from1] [sweep_place $first $to1] 0.001\
            vsweep2 [sweep_place $second $from2] [sweep_place $second $to2] 0.001" "wrdata local$number.txt [join $pair { }]"
    }
    lappend lines ".endc" ".end"
    set crossings {}
    set kinds {}
    if {[llength $guesses]} {
        run_shunted $folder local.sp $lines
        set number 0
        foreach from2 $windows {
            incr number
            lassign [grid_place [grid_shift [grid_read [file join $folder local$number.txt]] $low1] $from2 0.001] c1 c2 j11 j12 j21 j22
            set place [list [expr {round($c1 * 1000) / 1000.0}] [expr {round($c2 * 1000) / 1000.0}]]
            set kind [classify $j11 $j12 $j21 $j22]
            puts [format "crossing %.3f V, %.3f V, slopes %.3f %.3f %.3f %.3f, %s" {*}$place $j11 $j12 $j21 $j22 \
                [dict get {stable stable saddle "unstable (a saddle)" undecided "undecided by its slopes"} $kind]]
            lappend crossings $place
            lappend kinds $kind
        }
    }

    return [dict create up $up down $down crossings $crossings kinds $kinds step $step1 nets $nets strategy $served]
}
