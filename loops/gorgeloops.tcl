#!/usr/bin/env tclsh
# gorgeloops: the positive feedback loops of a SPICE netlist

namespace eval gorgeloops {
    variable kit [dict create \
        sg13_lv_nmos mos sg13_lv_pmos mos sg13_hv_nmos mos sg13_hv_pmos mos \
        npn13g2 bipolar npn13g2l bipolar npn13g2v bipolar \
        npn13g2_5t bipolar npn13g2l_5t bipolar npn13g2v_5t bipolar pnpmpa bipolar \
        rppd resistor rsil resistor rhigh resistor \
        dantenna diode dpantenna diode schottky_nbl1 diode \
        cap_cmim none cap_rfcmim none \
        ntap1 wire ptap1 wire]
    variable ports [dict create sg13_lv_nmos 4 sg13_lv_pmos 4 sg13_hv_nmos 4 sg13_hv_pmos 4 \
        npn13g2 4 npn13g2l 4 npn13g2v 4 npn13g2_5t 5 npn13g2l_5t 5 npn13g2v_5t 5 pnpmpa 3 \
        rppd 3 rsil 3 rhigh 3 dantenna 2 dpantenna 2 schottky_nbl1 3 \
        cap_cmim 2 cap_rfcmim 3 ntap1 2 ptap1 2]
    variable terminals [dict create mos {d g s} bipolar {c b e} resistor {a b} \
        diode {a k} wire {a b} none {a b}]
    variable ignored {.option .options .opt .temp .op .dc .tran .ac .noise .tf .sens .pz \
        .disto .save .print .plot .probe .meas .measure .nodeset .ic .func .csparam .width \
        .title .lib .endl .param .params}
    variable held_default {vdd vss en iout}
    variable max_default 100000
    variable shunts {1e15 1e12}
    variable conduction {channel diode resistive}
}

proc gorgeloops::fail {message} {
    return -code error -errorcode GORGELOOPS $message
}

# reading

proc gorgeloops::strip_comment {text} {
    if {[regexp -indices {(^|[ \t,])\$|;|//} $text where]} {
        set text [string range $text 0 [lindex $where 0]-1]
    }
    return [string trim $text]
}

proc gorgeloops::tokens {text where} {
    if {![regexp {[\{\}()'"]} $text]} {
        set raw [regexp -all -inline {\S+} $text]
    } else {
        set raw {}
        set current ""
        set depth 0
        set quote ""
        foreach char [split $text ""] {
            if {$quote ne ""} {
                append current $char
                if {$char eq $quote} {
                    set quote ""
                }
                continue
            }
            switch -- $char {
                ' - \" {
                    set quote $char
                    append current $char
                }
                \{ - ( {
                    incr depth
                    append current $char
                }
                \} - ) {
                    incr depth -1
                    if {$depth < 0} {
                        fail "$where: unbalanced bracket"
                    }
                    append current $char
                }
                " " - \t {
                    if {$depth > 0} {
                        append current $char
                    } elseif {$current ne ""} {
                        lappend raw $current
                        set current ""
                    }
                }
                default {
                    append current $char
                }
            }
        }
        if {$depth != 0 || $quote ne ""} {
            fail "$where: unbalanced bracket or quote"
        }
        if {$current ne ""} {
            lappend raw $current
        }
    }

    # name = value written with spaces
    set result {}
    set join 0
    foreach token $raw {
        if {$join || [string index $token 0] eq "="} {
            if {![llength $result]} {
                fail "$where: a parameter has no name"
            }
            lset result end "[lindex $result end]$token"
        } else {
            lappend result $token
        }
        set join [expr {[string index $token end] eq "="}]
    }
    if {$join} {
        fail "$where: a parameter has no value"
    }
    return $result
}

proc gorgeloops::looks_like_device {line} {
    variable kit
    foreach word [regexp -all -inline {\S+} [string tolower $line]] {
        if {[dict exists $kit $word] || [string match *=* $word]} {
            return 1
        }
    }
    return 0
}

# logical lines of a file: {where text} with comments gone and + lines joined
proc gorgeloops::logical_lines {path {title 1} {seen {}}} {
    set path [file normalize $path]
    if {$path in $seen} {
        fail "$path includes itself"
    }
    if {![file isfile $path] || [catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle

    set result {}
    set number 0
    set control 0
    set section 0
    foreach line [split $text \n] {
        incr number
        set where "[file tail $path]:$number"
        set line [string trimright $line \r]
        if {$title && $number == 1 && ![regexp {^\s*[*.]} $line] && [string trim $line] ne ""} {
            if {[looks_like_device $line]} {
                puts stderr "gorgeloops: note: $where is read as the title, as ngspice reads it: [string trim $line]"
            }
            continue
        }
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        set lower [string tolower [strip_comment $trimmed]]
        if {$control} {
            if {[regexp {^\.endc\M} $lower]} {
                set control 0
            }
            continue
        }
        if {$section} {
            if {[regexp {^\.endl\M} $lower]} {
                set section 0
            }
            continue
        }
        if {[regexp {^\.control\M} $lower]} {
            set control 1
            continue
        }
        set trimmed [strip_comment $trimmed]
        if {$trimmed eq ""} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $result]} {
                fail "$where: a continuation line with nothing to continue"
            }
            lset result end 1 "[lindex $result end 1] [string range $trimmed 1 end]"
            continue
        }
        if {[regexp {^\.end$} $lower]} {
            break
        }
        if {[regexp {^\.inc(lude)?\M} $lower]} {
            set name [string trim [string range $trimmed [string wordend $trimmed 1] end] " \t\"'"]
            if {$name eq ""} {
                fail "$where: .include names no file"
            }
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            if {[file normalize $name] in [list {*}$seen $path]} {
                fail "$where: [file tail $name] includes itself"
            }
            if {![file isfile $name] || ![file readable $name]} {
                fail "$where: cannot read [file normalize $name]"
            }
            lappend result {*}[logical_lines $name 0 [list {*}$seen $path]]
            continue
        }

        # a section of a model library, read only when a .lib card calls it
        if {[regexp {^\.lib\s+\S+$} $lower]} {
            set section 1
            continue
        }
        lappend result [list $where $trimmed]
    }
    if {$control} {
        fail "[file tail $path]: .control has no .endc"
    }
    if {$section} {
        fail "[file tail $path]: a .lib section has no .endl"
    }
    return $result
}

# the file as subcircuits, top-level elements, models and global nets
proc gorgeloops::parse {path} {
    variable ignored
    set subckts [dict create]
    set top {}
    set models [dict create]
    set globals {}
    set current ""
    foreach item [logical_lines $path] {
        lassign $item where text
        set words [tokens $text $where]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                fail "$where: a .subckt inside .subckt $current is not read"
            }
            set current [string tolower [lindex $words 1]]
            if {$current eq ""} {
                fail "$where: .subckt has no name"
            }
            if {[dict exists $subckts $current]} {
                fail "$where: subcircuit $current is defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word] || [string tolower $word] eq "params:"} {
                    continue
                }
                lappend ports [string tolower $word]
            }
            if {[llength [lsort -unique $ports]] != [llength $ports]} {
                fail "$where: subcircuit $current names a port twice"
            }
            dict set subckts $current [dict create ports $ports elements {} where $where]
            set elements {}
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                fail "$where: .ends outside a subcircuit"
            }
            dict set subckts $current elements $elements
            set current ""
        } elseif {$first eq ".model"} {
            if {[llength $words] < 3} {
                fail "$where: .model needs a name and a type"
            }
            set type [string tolower [lindex [split [lindex $words 2] (] 0]]
            dict set models [string tolower [lindex $words 1]] $type
        } elseif {$first eq ".global"} {
            foreach word [lrange $words 1 end] {
                lappend globals [string tolower $word]
            }
        } elseif {[string index $first 0] eq "."} {
            if {$first ni $ignored} {
                fail "$where: unparsed line: $text"
            }
        } elseif {[regexp {^[a-z]} $first]} {
            set element [list [lindex $words 0] [lrange $words 1 end] $where]
            if {$current eq ""} {
                lappend top $element
            } else {
                lappend elements $element
            }
        } else {
            fail "$where: unparsed line: $text"
        }
    }
    if {$current ne ""} {
        fail "[file tail $path]: subcircuit $current has no .ends"
    }
    return [dict create subckts $subckts top $top models $models globals $globals path $path]
}

# the last word of an X line that is not a parameter
proc gorgeloops::instance_of {words} {
    set plain {}
    foreach word $words {
        if {![string match *=* $word] && [string tolower $word] ne "params:"} {
            lappend plain $word
        }
    }
    return [list [lrange $plain 0 end-1] [string tolower [lindex $plain end]]]
}

# the subcircuit to read: given, the top level, or the one that no other instantiates
proc gorgeloops::choose {netlist name} {
    set subckts [dict get $netlist subckts]
    if {$name ne ""} {
        set name [string tolower $name]
        if {![dict exists $subckts $name]} {
            fail "[file tail [dict get $netlist path]] has no subcircuit $name"
        }
        return $name
    }
    if {[llength [dict get $netlist top]]} {
        return ""
    }
    set used {}
    dict for {subckt body} $subckts {
        foreach element [dict get $body elements] {
            set instance [lindex [instance_of [lindex $element 1]] 1]
            if {[string match -nocase x* [lindex $element 0]] && $instance ne $subckt} {
                lappend used $instance
            }
        }
    }
    set candidates {}
    foreach subckt [dict keys $subckts] {
        if {$subckt ni $used} {
            lappend candidates $subckt
        }
    }
    if {[llength $candidates] == 1} {
        return [lindex $candidates 0]
    }
    if {![llength $candidates]} {
        fail "[file tail [dict get $netlist path]] holds no circuit"
    }
    fail "[file tail [dict get $netlist path]] has several top subcircuits ([join [lsort $candidates] {, }]), give --subckt"
}

# class of a kit device or .model card, empty for an unknown name
proc gorgeloops::known_model {netlist model} {
    variable kit
    set model [string tolower $model]
    if {[dict exists $kit $model]} {
        return [dict get $kit $model]
    }
    if {[dict exists [dict get $netlist models] $model]} {
        set type [dict get $netlist models $model]
        foreach {class types} {mos {nmos pmos vdmos} bipolar {npn pnp} diode {d}} {
            if {$type in $types} {
                return $class
            }
        }
        return $type
    }
    return ""
}

# flat device list: {name class nets where model}, nets as a dict by terminal
proc gorgeloops::flatten {netlist name} {
    set devices {}
    if {$name eq ""} {
        set elements [dict get $netlist top]
        set ports {}
    } else {
        set elements [dict get $netlist subckts $name elements]
        set ports [dict get $netlist subckts $name ports]
    }
    set map [dict create]
    foreach port $ports {
        dict set map $port $port
    }
    expand $netlist $elements $map "" "" devices {}
    return $devices
}

proc gorgeloops::net {map prefix globals word} {
    set word [string tolower $word]
    if {$word in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $word]} {
        return [dict get $map $word]
    }
    if {$word in $globals || $prefix eq ""} {
        return $word
    }
    return "$prefix.$word"
}

proc gorgeloops::expand {netlist elements map prefix path devicesName stack} {
    upvar 1 $devicesName devices
    variable kit
    variable terminals
    variable ports
    set globals [dict get $netlist globals]
    set names [dict create]
    foreach element $elements {
        lassign $element name words where
        set lower [string tolower $name]
        if {[dict exists $names $lower]} {
            fail "$where: device $name is written twice"
        }
        dict set names $lower 1
        set device [expr {$path eq "" ? $name : "$path.$name"}]
        set letter [string index $lower 0]
        set class ""
        set nodes {}
        set model ""
        switch -- $letter {
            x {
                lassign [instance_of $words] nodes model
                if {$model eq ""} {
                    fail "$where: $name names no subcircuit"
                }
                if {[dict exists $kit $model]} {
                    set class [dict get $kit $model]
                    if {[llength $nodes] != [dict get $ports $model]} {
                        fail "$where: $name gives [llength $nodes] nets to $model, which has [dict get $ports $model] terminals"
                    }
                } elseif {[dict exists $netlist subckts $model]} {
                    if {$model in $stack} {
                        fail "$where: subcircuit $model instantiates itself"
                    }
                    set inner_ports [dict get $netlist subckts $model ports]
                    if {[llength $inner_ports] != [llength $nodes]} {
                        fail "$where: $name gives [llength $nodes] nets to $model, which has [llength $inner_ports] ports"
                    }
                    set inner [dict create]
                    foreach port $inner_ports node $nodes {
                        dict set inner $port [net $map $prefix $globals $node]
                    }
                    expand $netlist [dict get $netlist subckts $model elements] $inner \
                        [string tolower $device] $device devices [list {*}$stack $model]
                    continue
                } else {
                    fail "$where: $name uses $model, which is neither a device that the tool maps nor a subcircuit of the file"
                }
            }
            m - q - d {
                set least [dict get {m 3 q 3 d 2} $letter]
                set found -1
                for {set index $least} {$index < [llength $words]} {incr index} {
                    set word [lindex $words $index]
                    if {![string match *=* $word] && [known_model $netlist $word] ne ""} {
                        set found $index
                        break
                    }
                }
                if {$found < 0} {
                    if {[llength $words] <= $least} {
                        fail "$where: $name has too few nets"
                    }
                    fail "$where: $name uses model [lindex $words $least], which is neither a kit device nor a .model of the file"
                }
                set nodes [lrange $words 0 $found-1]
                set model [string tolower [lindex $words $found]]
                set class [dict get {m mos q bipolar d diode} $letter]
                if {[known_model $netlist $model] ne $class} {
                    fail "$where: $name uses $model, which is not a [dict get {mos MOS bipolar bipolar diode diode} $class] model"
                }
            }
            r {
                set nodes [lrange $words 0 1]
                set class resistor
            }
            c - i {
                set nodes [lrange $words 0 1]
                set class none
            }
            v - l {
                set nodes [lrange $words 0 1]
                set class wire
            }
            k {
                continue
            }
            default {
                fail "$where: $name is an element that the tool does not read"
            }
        }
        set needed [dict get $terminals $class]
        if {[llength $nodes] < [llength $needed]} {
            fail "$where: $name has too few nets"
        }
        set nets [dict create]
        foreach terminal $needed node [lrange $nodes 0 [llength $needed]-1] {
            if {[string match *=* $node]} {
                fail "$where: $name has too few nets"
            }
            dict set nets $terminal [net $map $prefix $globals $node]
        }
        lappend devices [list $device $class $nets $where $model]
    }
}

# nets

proc gorgeloops::piece_base {net} {
    if {[regexp {^(.*\.)?([^.]+?)__[^.]*$} $net -> path base]} {
        return $path$base
    }
    return $net
}

proc gorgeloops::is_held {net held} {
    return [expr {$net eq "0" || $net in $held}]
}

# node of every net after the merges, with held nets on ground
proc gorgeloops::merge_nets {devices held} {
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

proc gorgeloops::find {parentName net} {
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
proc gorgeloops::orient {devices schematic held} {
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

proc gorgeloops::lookup_net {net} {
    return [string map {. _ / _} [piece_base $net]]
}

# graph: dict "from to weight" -> sorted list of kind:device
proc gorgeloops::graph {devices node} {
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
proc gorgeloops::circuit {path options} {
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

# search

# strongly connected components of the nodes given, Tarjan's method without recursion
proc gorgeloops::components {nodes succName} {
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
proc gorgeloops::simple_cycles {successors visit} {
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

proc gorgeloops::inner {list insideName} {
    upvar 1 $insideName inside
    set result {}
    foreach v $list {
        if {[info exists inside($v)]} {
            lappend result $v
        }
    }
    return $result
}

proc gorgeloops::unblock {node blockedName holdersName} {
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

# loops

# positive feedback loops of a graph: {nodes weight edges} with edges {from to weight devices}
proc gorgeloops::positive_loops {edges limit} {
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
    set ::gorgeloops::search [dict create count 0 limit $limit loops {} edges $edges weights $weights]
    simple_cycles $successors ::gorgeloops::visit
    set loops [dict get $::gorgeloops::search loops]
    unset ::gorgeloops::search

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

proc gorgeloops::check_limit {limit} {
    if {![regexp {^[0-9]+$} $limit]} {
        fail "--max-loops needs a whole number, not $limit"
    }
}

proc gorgeloops::visit {cycle} {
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
proc gorgeloops::conduction_filter {loop_edges} {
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

proc gorgeloops::device_names {list} {
    set names {}
    foreach device $list {
        lappend names [join [lrange [split $device :] 1 end] :]
    }
    return [lsort $names]
}

proc gorgeloops::format_loops {loops} {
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

proc gorgeloops::format_graph {edges} {
    set lines {}
    dict for {key devices} $edges {
        lappend lines "edge [join $key { }] [join $devices { }]"
    }
    return [join $lines \n]
}

# loop lists

# loop headers of a list written by the loops command, without their numbers
proc gorgeloops::read_list {path} {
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
proc gorgeloops::compare {expected actual} {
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
proc gorgeloops::break_nodes {loops edges} {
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

# map judgement

# rows of numbers written by wrdata, each of the count given
proc gorgeloops::read_columns {path count least} {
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

# points {vx v1} of a map
proc gorgeloops::map_read {path} {
    return [read_columns $path 2 3]
}

# slope of V1 over Vx by least squares on the points within width of x
proc gorgeloops::map_slope {points x width} {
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

# crossings {{vx slope} ...}, stable count and gap_mv of a one-node map
proc gorgeloops::map_judge {points} {
    set points [lsort -real -index 0 $points]

    # a map that never moves means that nothing was broken
    set steepest 0.0
    set previous {}
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] > [lindex $previous 0]} {
            set slope [expr {abs(([lindex $point 1] - [lindex $previous 1]) / ([lindex $point 0] - [lindex $previous 0]))}]
            if {$slope > $steepest} {
                set steepest $slope
            }
        }
        set previous $point
    }
    if {$steepest < 0.01} {
        fail "the map is flat (slope under 0.01 over the whole sweep), so the break node moves nothing"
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
        fail "every point lies within 50 mV of a crossing"
    }
    return [dict create crossings $crossings stable $stable gap_mv [expr {$gap * 1000}]]
}

# stable for any node capacitance, a saddle, or left to the transients
proc gorgeloops::classify {j11 j12 j21 j22} {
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
proc gorgeloops::nearest {places design} {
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
proc gorgeloops::open_netlist {path subckt breaks output} {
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
proc gorgeloops::header_vdd {header} {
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
proc gorgeloops::instance_lines {cell ports holds} {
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

proc gorgeloops::run_ngspice {folder deck} {
    set log [file rootname $deck].log
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file exists [file join $folder .spiceinit]]} {
            file copy -force $init [file join $folder .spiceinit]
            set handle [open [file join $folder .spiceinit] a]
            puts $handle "set num_threads=1"
            close $handle
        }
        set ::env(PDK) ihp-sg13g2
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $here
    set handle [open [file join $folder $log]]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$|timestep too small.*$|simulation\(s\) aborted.*$|no such command.*$|unable to open.*$} $text found]} {
        fail "ngspice failed in [file join $folder $deck]: [string trim $found]"
    }
    if {$code} {
        fail "ngspice exited with an error in [file join $folder $deck], see $log"
    }
    return $text
}

# points {x1 row v1 v2} of a nested sweep, the row counted where x1 starts again
proc gorgeloops::grid_read {path} {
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
proc gorgeloops::grid_flat {points step2} {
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
# followed from row to row until v2 - x2 changes sign
proc gorgeloops::grid_crossings {points step2} {
    set rows {}
    foreach point $points {
        dict lappend rows [lindex $point 1] $point
    }
    set zeros [dict create]
    dict for {row list} $rows {
        set x2 [expr {$row * $step2}]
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
                lappend crossings [list [expr {$ax + ($bx - $ax) * $t}] [expr {($row + $t) * $step2}]]
            }
        }
    }
    return $crossings
}

# the point of a local grid (rows start at x2 = origin) nearest to returning
# both inputs, and the slope matrix there by differences over one step
proc gorgeloops::grid_place {points origin step} {
    set best ""
    foreach point $points {
        lassign $point x1 row v1 v2
        set column [expr {int(round(($x1 - [lindex $points 0 0]) / $step))}]
        set at($column,$row) [list $x1 [expr {$origin + $row * $step}] $v1 $v2]
        set distance [expr {max(abs($v1 - $x1), abs($v2 - ($origin + $row * $step)))}]
        if {$best eq "" || $distance < $best} {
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

proc gorgeloops::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# A deck whose first operating point or sweep fails is run again with a
# smaller shunt to ground on every node. The shunt leaks V/R from each node, so
# the largest that converges is kept and named in the output.
proc gorgeloops::run_shunted {folder deck lines} {
    variable shunts
    foreach shunt $shunts {
        write_file [file join $folder $deck] [string map [list @SHUNT@ $shunt] [join $lines \n]]
        if {![catch {run_ngspice $folder $deck} text]} {
            puts "$deck converged with rshunt $shunt ohm"
            return $text
        }
    }
    fail $text
}

# closed-loop transients from 20 mV above and below each crossing, kept
# inside 0 to vdd: 1 where both runs end within 10 mV of it on every node
proc gorgeloops::confirm {folder header netlist cell ports holds nodes crossings vdd} {
    set lines [list "* closed loop of $cell from both sides of each crossing, written by gorgeloops.tcl" \
        ".include $header" ".include $netlist" {*}[instance_lines $cell $ports $holds]]
    set probes {}
    set number 0
    foreach node $nodes {
        incr number
        set probe [expr {$node in [lmap port $ports {string tolower $port}] ? "gorge_port_$node" : "xdut.$node"}]
        lappend probes "v($probe)"
        lappend lines ".param start$number=0" ".ic v($probe)={start$number}"
    }
    lappend lines ".option method=gear reltol=1e-5 vntol=1e-8 rshunt=@SHUNT@" ".control"
    set run 0
    set wanted [dict create]
    foreach crossing $crossings {
        foreach side {1 -1} {
            incr run
            set index 0
            foreach place $crossing probe $probes {
                incr index
                set start [expr {min($vdd, max(0.0, $place + 0.02 * $side))}]
                dict set wanted $run $index $start
                lappend lines "alterparam start$index = $start"
            }
            lappend lines "reset" "tran 2n 5u 0 5n"
            set index 0
            foreach probe $probes {
                incr index
                lappend lines "let first = $probe\[0\]" "echo \"start_${run}_$index = \$&first\"" \
                    "let last = $probe\[length($probe) - 1\]" "echo \"end_${run}_$index = \$&last\""
            }
            lappend lines "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    set text [run_shunted $folder closed.sp $lines]

    set results {}
    set run 0
    foreach crossing $crossings {
        set back 1
        foreach side {1 -1} {
            incr run
            set index 0
            foreach place $crossing {
                incr index
                foreach name {start end} {
                    if {![regexp -line "^${name}_${run}_$index = (\\S+)" $text -> value($name)] || ![string is double -strict $value($name)]} {
                        fail "the closed-loop run $run printed no $name value"
                    }
                }
                if {abs($value(start) - [dict get $wanted $run $index]) > 0.002} {
                    fail "the closed-loop run $run started at $value(start) V, not at [dict get $wanted $run $index] V"
                }
                if {abs($value(end) - $place) > 0.01} {
                    set back 0
                }
            }
        }
        lappend results $back
    }
    return $results
}

proc gorgeloops::returnmap {options} {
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

    # the opened netlist and its sweep
    set ports [dict get [parse $netlist] subckts $cell ports]
    set added [open_netlist $netlist $cell $breaks [file join $folder open.spice]]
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
    set lines [list "* return map of $cell opened at [join $nodes { and }], written by gorgeloops.tcl" \
        ".include $header" ".include [file join $folder open.spice]" {*}$instance]
    set number 0
    foreach node $nodes {
        incr number
        lappend lines "VX$number gorge_x$number 0 0" "FX$number gorge_port_$node 0 VX$number -1"
    }
    lappend lines ".option reltol=1e-5 vntol=1e-8 rshunt=@SHUNT@"
    set base $lines
    lappend lines ".control"
    if {[llength $nodes] == 1} {
        lappend lines "dc vx1 0 $vdd 0.001" "wrdata map.txt [join $probes { }]" ".endc" ".end"
    } else {
        lappend lines "dc vx1 0 $vdd 0.002 vx2 0 $vdd 0.02" "wrdata map.txt [join $probes { }]" ".endc" ".end"
    }
    run_shunted $folder map.sp $lines

    if {[llength $nodes] == 1} {
        set judged [map_judge [map_read [file join $folder map.txt]]]
        set crossings {}
        set kinds {}
        foreach crossing [dict get $judged crossings] {
            lassign $crossing place slope
            lappend crossings [list $place]
            lappend kinds [expr {$slope < 1 ? "stable" : "unstable"}]
            puts [format "crossing %.4f V, slope %.3f" $place $slope]
        }
        set gap [dict get $judged gap_mv]
    } else {
        lassign [two_node_map $folder $base $probes $vdd] crossings kinds gap
    }

    # stable crossings are confirmed, undecided ones decided, by closed-loop transients
    set checked {}
    foreach crossing $crossings kind $kinds {
        if {$kind in {stable undecided}} {
            lappend checked $crossing
        }
    }
    set stable {}
    if {[llength $checked]} {
        set back [confirm $folder $header $netlist $cell $ports $holds $nodes $checked $vdd]
        set index 0
        foreach crossing $crossings kind $kinds {
            if {$kind ni {stable undecided}} {
                continue
            }
            set returned [lindex $back $index]
            incr index
            if {$kind eq "stable" && !$returned} {
                fail "the closed loop did not return to the stable crossing at [join $crossing {, }] V"
            }
            if {$returned} {
                lappend stable [lindex $crossing 0]
            }
        }
    }

    puts "crossings = [llength $crossings]"
    puts "stable_crossings = [llength $stable]"
    if {[llength $stable]} {
        set design ""
        if {[dict exists $options design]} {
            set design [expr [string map [list vdd $vdd] [dict get $options design]]]
        }
        puts [format "op_v = %.4f" [nearest $stable $design]]
    }
    puts [format "gap_mv = %.2f" $gap]
}

# crossings, their kinds and gap_mv of a map with two break nodes
proc gorgeloops::two_node_map {folder base probes vdd} {
    set coarse [grid_read [file join $folder map.txt]]
    set flat [grid_flat $coarse 0.02]
    if {[llength $flat]} {
        fail "the map of break node [join $flat { and }] is flat (slope under 0.01 over the whole sweep), so it moves nothing"
    }
    set guesses [grid_crossings $coarse 0.02]

    # each guess placed by a local sweep of 1 mV steps
    set lines [list {*}$base ".control"]
    set windows {}
    set number 0
    foreach guess $guesses {
        incr number
        set window {}
        foreach value $guess {
            set low [expr {max(0.0, round($value * 1000 - 10) / 1000.0)}]
            set high [expr {min($vdd, round($value * 1000 + 10) / 1000.0)}]
            lappend window $low $high
        }
        lassign $window low1 high1 low2 high2
        lappend windows $low2
        lappend lines "dc vx1 $low1 $high1 0.001 vx2 $low2 $high2 0.001" "wrdata local$number.txt [join $probes { }]"
    }
    lappend lines ".endc" ".end"
    set crossings {}
    set kinds {}
    if {[llength $guesses]} {
        run_shunted $folder local.sp $lines
        set number 0
        foreach low2 $windows {
            incr number
            lassign [grid_place [grid_read [file join $folder local$number.txt]] $low2 0.001] c1 c2 j11 j12 j21 j22
            set place [list [expr {round($c1 * 1000) / 1000.0}] [expr {round($c2 * 1000) / 1000.0}]]
            set kind [classify $j11 $j12 $j21 $j22]
            puts [format "crossing %.3f V, %.3f V, slopes %.3f %.3f %.3f %.3f, %s" {*}$place $j11 $j12 $j21 $j22 $kind]
            lappend crossings $place
            lappend kinds $kind
        }
    }

    # least distance from the diagonal outside 50 mV of every crossing
    set gap ""
    foreach point $coarse {
        lassign $point x1 row v1 v2
        set x2 [expr {$row * 0.02}]
        set near 0
        foreach crossing $crossings {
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
        fail "every point lies within 50 mV of a crossing"
    }
    return [list $crossings $kinds [expr {$gap * 1000}]]
}

# command line

proc gorgeloops::options {arguments allowed {optional 0}} {
    variable max_default
    set options [dict create max-loops $max_default]
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {$key ni $allowed} {
                fail "unknown option $word"
            }
            if {![llength $arguments]} {
                fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            if {$key eq "hold"} {
                dict lappend options hold $value
            } else {
                dict set options $key $value
            }
        } else {
            lappend files $word
        }
    }
    if {[llength $files] > 1 || (![llength $files] && !$optional)} {
        fail "give exactly one netlist"
    }
    check_limit [dict get $options max-loops]
    if {[llength $files]} {
        dict set options file [lindex $files 0]
    }
    return $options
}

proc gorgeloops::main {arguments} {
    set usage "usage: gorgeloops.tcl loops|graph|returnmap|compare FILE \[--subckt NAME\] \[--schematic FILE\] \[--fixed NETS\] \[--max-loops N\]"
    set arguments [lassign $arguments command]
    switch -- $command {
        loops {
            set options [options $arguments {subckt schematic fixed max-loops}]
            set edges [circuit [dict get $options file] $options]
            puts [format_loops [positive_loops $edges [dict get $options max-loops]]]
        }
        graph {
            set options [options $arguments {subckt schematic fixed max-loops}]
            set text [format_graph [circuit [dict get $options file] $options]]
            if {$text ne ""} {
                puts $text
            }
        }
        returnmap {
            set options [options $arguments {subckt schematic fixed max-loops header hold dir design} 1]
            returnmap $options
        }
        compare {
            if {[llength $arguments] != 2} {
                fail "usage: gorgeloops.tcl compare EXPECTED ACTUAL"
            }
            set lines [compare {*}$arguments]
            if {[llength $lines]} {
                fail [join $lines "\n"]
            }
            puts "[llength [read_list [lindex $arguments 1]]] loops as listed in [lindex $arguments 0]"
        }
        default {
            fail $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gorgeloops::main $argv} message]} {
        puts stderr "gorgeloops: $message"
        exit 1
    }
}
