namespace eval gorgeloops::graph {
    namespace path {::gorgeloops ::gorgeloops::netlist}
    variable held_default {vdd vss en iout}
}

proc gorgeloops::graph::piece_base {net} {
    if {[regexp {^(.*\.)?([^.]+?)__[^.]*$} $net -> path base]} {
        return $path$base
    }
    return $net
}

proc gorgeloops::graph::is_held {net held} {
    return [expr {$net eq "0" || $net in $held}]
}

# node of every net after the merges, with held nets on ground
proc gorgeloops::graph::merge_nets {devices held} {
    set parent [dict create]
    set nets {}
    foreach device $devices {
        dict for {terminal net} [lindex $device 2] {
            lappend nets $net
        }
    }
    set nets [lsort -unique $nets]
    foreach net $nets {
        dict set parent $net $net
    }
    set pairs {}
    foreach net $nets {
        set base [piece_base $net]
        if {$base ne $net} {
            lappend pairs [list $net $base]
        }
        if {[is_held $base $held]} {
            lappend pairs [list $net 0]
        }
    }
    foreach device $devices {
        if {[lindex $device 1] eq "wire"} {
            lappend pairs [dict values [lindex $device 2]]
        }
    }
    foreach pair $pairs {
        lassign $pair a b
        foreach side {a b} {
            if {![dict exists $parent [set $side]]} {
                dict set parent [set $side] [set $side]
            }
        }
        set a [find parent $a]
        set b [find parent $b]
        if {$a ne $b} {
            dict set parent $a $b
        }
    }

    # ground, else the member that sorts first
    set members [dict create]
    foreach net [dict keys $parent] {
        dict lappend members [find parent $net] $net
    }
    set node [dict create]
    dict for {root group} $members {
        set name [expr {"0" in $group ? "0" : [lindex [lsort $group] 0]}]
        foreach net $group {
            dict set node $net $name
        }
    }
    return $node
}

proc gorgeloops::graph::find {parentName net} {
    upvar 1 $parentName parent
    set root $net
    while {[dict get $parent $root] ne $root} {
        set root [dict get $parent $root]
    }
    while {$net ne $root} {
        set next [dict get $parent $net]
        dict set parent $net $root
        set net $next
    }
    return $root
}

# drain and source of extracted MOS devices from the schematic
proc gorgeloops::graph::orient {devices schematic held} {
    set lookup [dict create]
    foreach device $schematic {
        lassign $device name class nets
        if {$class ne "mos"} {
            continue
        }
        set model [lindex $device 4]
        set drain [lookup_net [dict get $nets d]]
        set source [lookup_net [dict get $nets s]]
        set key [list $model [lookup_net [dict get $nets g]] [lsort [list $drain $source]]]
        dict lappend lookup $key [list $drain $source]
    }

    set result {}
    foreach device $devices {
        lassign $device name class nets where
        if {$class eq "mos"} {
            set drain [lookup_net [dict get $nets d]]
            set source [lookup_net [dict get $nets s]]
            set skip [expr {$drain eq $source || ([is_held $drain $held] && [is_held $source $held])}]
            if {!$skip} {
                set key [list [lindex $device 4] [lookup_net [dict get $nets g]] [lsort [list $drain $source]]]
                if {![dict exists $lookup $key]} {
                    fail "$where: $name has no schematic device of the same model, gate and diffusion nets"
                }
                set ways [lsort -unique [dict get $lookup $key]]
                if {[llength $ways] > 1} {
                    fail "$where: the schematic devices of $name disagree on its drain and source"
                }
                if {[lindex $ways 0 0] ne $drain} {
                    set swapped [dict get $nets s]
                    dict set nets s [dict get $nets d]
                    dict set nets d $swapped
                    lset device 2 $nets
                }
            }
        }
        lappend result $device
    }
    return $result
}

proc gorgeloops::graph::lookup_net {net} {
    return [string map {. _ / _} [piece_base $net]]
}

# graph: dict "from to weight" -> sorted list of kind:device
proc gorgeloops::graph::graph {devices node} {
    set edges [dict create]
    foreach device $devices {
        lassign $device name class nets
        set at [dict create]
        dict for {terminal net} $nets {
            dict set at $terminal [dict get $node $net]
        }
        set list {}
        switch -- $class {
            mos - bipolar {
                if {$class eq "mos"} {
                    lassign [dict values $at] d g s
                } else {
                    set d [dict get $at c]
                    set g [dict get $at b]
                    set s [dict get $at e]
                }
                if {$d eq $s && $class eq "mos"} {
                    continue
                }
                if {$g eq $d} {
                    lappend list [list $g $s 0 diode] [list $s $g 0 diode]
                } else {
                    lappend list [list $g $d 1 control] [list $g $s 0 control] [list $s $d 2 channel]
                }
            }
            resistor {
                lassign [dict values $at] a b
                lappend list [list $a $b 0 resistive] [list $b $a 0 resistive]
            }
            diode {
                lassign [dict values $at] a k
                lappend list [list $a $k 0 diode] [list $k $a 0 diode]
            }
        }
        foreach edge $list {
            lassign $edge from to weight kind
            if {$from eq "0" || $to eq "0"} {
                continue
            }
            dict lappend edges [list $from $to $weight] "$kind:$name"
        }
    }
    set result [dict create]
    foreach key [lsort [dict keys $edges]] {
        dict set result $key [lsort -unique [dict get $edges $key]]
    }
    return $result
}

# the circuit graph of a file
proc gorgeloops::graph::circuit {path options} {
    variable held_default
    set held $held_default
    if {[dict exists $options fixed]} {
        set held {}
        foreach word [split [string tolower [dict get $options fixed]] ", \t"] {
            if {$word ne ""} {
                lappend held $word
            }
        }
    }
    set netlist [parse $path]
    set name [choose $netlist [expr {[dict exists $options subckt] ? [dict get $options subckt] : ""}]]
    set devices [flatten $netlist $name]
    if {[dict exists $options schematic]} {
        set reference [parse [dict get $options schematic]]
        if {$name ne "" && ![dict exists $reference subckts $name]} {
            fail "[file tail [dict get $options schematic]] has no subcircuit $name"
        }
        set devices [orient $devices [flatten $reference $name] $held]
    }
    if {[dict exists $options fixed]} {
        set used {}
        foreach device $devices {
            lappend used {*}[dict values [lindex $device 2]]
        }
        foreach net $held {
            if {$net ni $used} {
                puts stderr "gorgeloops: note: the held net $net is on no device"
            }
        }
    }
    set node [merge_nets $devices $held]
    return [graph $devices $node]
}
