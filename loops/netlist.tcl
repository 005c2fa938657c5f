namespace eval gorgeloops::netlist {
    namespace path ::gorgeloops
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
}

proc gorgeloops::netlist::strip_comment {text} {
    if {[regexp -indices {(^|[ \t,])\$|;|//} $text where]} {
        set text [string range $text 0 [lindex $where 0]-1]
    }
    return [string trim $text]
}

proc gorgeloops::netlist::tokens {text where} {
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

proc gorgeloops::netlist::looks_like_device {line} {
    variable kit
    foreach word [regexp -all -inline {\S+} [string tolower $line]] {
        if {[dict exists $kit $word] || [string match *=* $word]} {
            return 1
        }
    }
    return 0
}

# logical lines of a file: {where text} with comments gone and + lines joined
proc gorgeloops::netlist::logical_lines {path {title 1} {seen {}}} {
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
proc gorgeloops::netlist::parse {path} {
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
proc gorgeloops::netlist::instance_of {words} {
    set plain {}
    foreach word $words {
        if {![string match *=* $word] && [string tolower $word] ne "params:"} {
            lappend plain $word
        }
    }
    return [list [lrange $plain 0 end-1] [string tolower [lindex $plain end]]]
}

# the subcircuit to read: given, the top level, or the one that no other instantiates
proc gorgeloops::netlist::choose {netlist name} {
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
proc gorgeloops::netlist::known_model {netlist model} {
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
proc gorgeloops::netlist::flatten {netlist name} {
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

proc gorgeloops::netlist::net {map prefix globals word} {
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

proc gorgeloops::netlist::expand {netlist elements map prefix path devicesName stack} {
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
