# fake_ngspice.tcl CASE -b DECK: answers the return map's decks from the map
# that CASE describes, in place of ngspice, for tests of the rules that
# judge a map.  CASE defines proc up and proc down (V1 of each branch at
# Vx), marked (1 where a point of a branch is taken as reached through the
# transient operating point), current (the largest branch current at Vx),
# move (how far the closed loop moves from a start in 5 us times a scale,
# with a shunt), and fails (1 where a deck with that shunt does not converge).

lassign $argv case - deck
source $case
set handle [open $deck]
set lines [split [read $handle] \n]
close $handle

set shunt ""
foreach line $lines {
    regexp {rshunt=(\S+)} $line -> shunt
}
set kind [expr {[string match "closed_*" [file tail $deck]] ? "closed" : [string match "span_*" [file tail $deck]] ? "span" : "sweep"}]
if {[fails $kind $shunt]} {
    puts stderr "Error: the fake circuit does not converge with rshunt $shunt"
    exit 1
}

# a sweep deck of two break nodes: the nested sweep, the local windows and
# the rows of the span starts, the case giving the two maps from up2 and
# down2 as {V1 V2} at {x1 x2}
if {$kind eq "sweep" && [lsearch -glob $lines "BX2 *"] >= 0} {
    foreach line $lines {
        if {[regexp {^BX(\d) \S+ 0 V = v\(gorge_sweep\d\) <= (\S+) \? v\(gorge_sweep\d\) \+ \((\S+)\) : (\S+) -} $line -> node span low turn]} {
            set limit($node) [list $span $low $turn]
        }
    }
    set single 0
    set held 0.0
    proc place {node swept} {
        lassign $::limit($node) span low turn
        return [expr {$swept <= $span + 1e-9 ? $low + $swept : $turn - $swept}]
    }
    foreach line $lines {
        if {$line eq "set wr_singlescale"} {
            set single 1
        } elseif {[regexp {^alter vsweep2 = (\S+)$} $line -> held]} {
        } elseif {[regexp {^dc vsweep1 (\S+) (\S+) (\S+)(?: vsweep2 (\S+) (\S+) (\S+))?\s*$} $line -> from1 to1 step1 from2 to2 step2]} {
            if {$from2 eq ""} {
                set from2 $held
                set to2 $held
                set step2 1
            }
            set rows {}
            set count2 [expr {int(round(($to2 - $from2) / $step2)) + 1}]
            set count1 [expr {int(round(($to1 - $from1) / $step1)) + 1}]
            for {set row 0} {$row < $count2} {incr row} {
                set swept2 [expr {$from2 + $row * $step2}]
                for {set column 0} {$column < $count1} {incr column} {
                    set swept1 [expr {$from1 + $column * $step1}]
                    set branch [expr {$swept1 <= [lindex $limit(1) 0] + 1e-9 ? "up" : "down"}]
                    lappend rows [list $swept1 [place 1 $swept1] [place 2 $swept2] $branch]
                }
            }
        } elseif {[regexp {^wrdata (\S+) (.*)$} $line -> file probes]} {
            set handle [open [file join [file dirname $deck] $file] w]
            foreach row $rows {
                lassign $row swept x1 x2 branch
                lassign [${branch}2 $x1 $x2] v1 v2
                set values [list $swept]
                set ports 0
                foreach probe $probes {
                    if {$probe eq "v(gorge_x1)"} {
                        set value $x1
                    } elseif {[string match v(gorge_port_* $probe] && $ports < 2} {
                        set value [expr {[incr ports] == 1 ? $v1 : $v2}]
                    } elseif {$probe eq "v(gorge_witness)"} {
                        set value [expr {[marked2 $branch $x1 $x2] ? 50.0 : 1000.0}]
                    } elseif {[string match i(* $probe]} {
                        set value [current2 $x1 $x2]
                    } else {
                        set value 1.0
                    }
                    if {$single} {
                        lappend values $value
                    } else {
                        lappend values $value $swept
                    }
                }
                puts $handle [join [expr {$single ? $values : [lrange $values 0 end-1]}] " "]
            }
            close $handle
        }
    }
    exit 0
}

# a sweep deck: rows of s, then each probe, as wrdata writes them with wr_singlescale
if {$kind eq "sweep"} {
    foreach line $lines {
        regexp {^BX1 \S+ 0 V = v\(gorge_sweep1\) <= (\S+) \? v\(gorge_sweep1\) \+ \((\S+)\) : (\S+) -} $line -> span low turn
    }
    set fine [expr {[lsearch -glob $lines "optran*"] >= 0}]
    set aborted 0
    foreach line $lines {
        if {[regexp {^dc vsweep1 (\S+) (\S+) (\S+)$} $line -> from to step]} {
            set rows {}
            set count [expr {int(round(($to - $from) / $step)) + 1}]
            for {set index 0} {$index < $count} {incr index} {
                set swept [expr {$from + $index * $step}]
                set branch [expr {$swept <= $span + 1e-9 ? "up" : "down"}]
                set vx [expr {$branch eq "up" ? $low + $swept : $turn - $swept}]
                # the fine sweep runs without the transient operating point and stops
                if {$fine && [marked $branch $vx]} {
                    set aborted 1
                    break
                }
                lappend rows [list $swept $vx $branch]
            }
        }
        if {[regexp {^wrdata (\S+) (.*)$} $line -> file probes]} {
            set handle [open [file join [file dirname $deck] $file] w]
            foreach row $rows {
                lassign $row swept vx branch
                set values [list $swept]
                set first 1
                foreach probe $probes {
                    if {$probe eq "v(gorge_x1)"} {
                        lappend values $vx
                    } elseif {[string match v(gorge_port_* $probe] && $first} {
                        set first 0
                        lappend values [$branch $vx]
                    } elseif {$probe eq "v(gorge_witness)"} {
                        lappend values [expr {[marked $branch $vx] ? 50.0 : 1000.0}]
                    } elseif {[string match i(* $probe]} {
                        lappend values [current $vx]
                    } else {
                        lappend values 1.0
                    }
                }
                puts $handle [join $values " "]
            }
            close $handle
        }
    }
    if {$aborted} {
        puts "dc simulation(s) aborted"
        exit 1
    }
    exit 0
}

# a closed-loop deck: each run starts where its alterparam lines set the
# watched node and ends where the case moves it
foreach line $lines {
    if {[regexp {^\.ic v\((\S+)\)=\{start(\d+)\}$} $line -> probe number]} {
        set parameter($probe) $number
    }
}
set run 0
set watched {}
foreach line $lines {
    if {[regexp {^let first = v\((\S+)\)\[0\]$} $line -> probe] && $probe ni $watched} {
        lappend watched $probe
    }
}
foreach line $lines {
    if {[regexp {^alterparam start(\d+) = (\S+)$} $line -> number value]} {
        set level($number) $value
    } elseif {[regexp {^tran \S+ (\S+)u} $line -> length]} {
        set scale [expr {$length / 5.0}]
    } elseif {[regexp {^let first = v\((\S+)\)\[0\]$} $line -> probe]} {
        set start $level($parameter($probe))
    } elseif {[regexp {^echo "start_(\d+)_(\d+) =} $line -> run index]} {
        if {[llength $watched] == 1} {
            set moved [move $start $scale $shunt]
        } else {
            set starts [lmap probe $watched {set level($parameter($probe))}]
            set moved [lindex [move2 $starts $scale $shunt] $index-1]
        }
        puts "start_${run}_$index = $start"
        puts "end_${run}_$index = [expr {$start + $moved}]"
    }
}
