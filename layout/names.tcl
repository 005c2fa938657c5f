#!/usr/bin/env tclsh
# every MOS terminal of an extracted netlist on a net that the schematic names

proc read_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string map [list "\n+" " "] $text] \n]
}

# nodes of a device line: the words between its name and its model
proc device_nodes {words} {
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} {
            break
        }
        lappend nodes $word
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end]]
}

# nets of the one subcircuit, ports included
proc schematic_nets {path subckt} {
    set nets {}
    set inside 0
    foreach line [read_lines $path] {
        set words [string trim $line]
        if {$words eq "" || [string index $words 0] eq "*"} {
            continue
        }
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            lappend nets {*}[lrange $words 2 end]
        } elseif {$key eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $key 0] in {x m r q c}} {
            lassign [device_nodes $words] nodes
            lappend nets {*}$nodes
        }
    }
    if {![llength $nets]} {
        error "$path has no subcircuit $subckt"
    }
    return [lsort -unique $nets]
}

# MOS terminals of the extracted netlist as {device node}
proc mos_terminals {path models} {
    set terminals {}
    foreach line [read_lines $path] {
        set words [string trim $line]
        if {$words eq "" || [string index $words 0] eq "*"} {
            continue
        }
        set key [string tolower [string index $words 0]]
        if {$key eq "."} {
            continue
        }
        if {$key ni {x m r q c d}} {
            error "unparsed line in $path: $line"
        }
        lassign [device_nodes $words] nodes model
        if {[string tolower $model] ni $models} {
            continue
        }
        if {[llength $nodes] != 4} {
            error "a MOS without four terminals in $path: $line"
        }
        foreach node $nodes {
            lappend terminals [list [lindex $words 0] $node]
        }
    }
    return $terminals
}

if {[llength $argv] != 3} {
    puts stderr "usage: names.tcl EXTRACTED SCHEMATIC SUBCKT"
    exit 2
}
lassign $argv extracted schematic subckt
if {[catch {
    set nets [schematic_nets $schematic $subckt]
    set terminals [mos_terminals $extracted {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}]
} message]} {
    puts "names: $message"
    exit 1
}
if {![llength $terminals]} {
    puts "names: $extracted holds no MOS"
    exit 1
}
set wrong {}
foreach terminal $terminals {
    lassign $terminal device node
    if {$node ni $nets && $node ni $wrong} {
        lappend wrong $node
    }
}
if {[llength $wrong]} {
    puts "names: MOS terminals on nets that the schematic does not name: [join $wrong {, }]"
    exit 1
}
puts "names: [llength $terminals] MOS terminals, every one on a net of the schematic"
