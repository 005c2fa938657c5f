# wiring above the primitives, the name check of a block, and the ref10u build

source [file join $root lib gorgebias draw.tcl]
source [file join $root lib gorgebias route.tcl]

proc route_fresh {points} {
    gorgebias::route_reset
    foreach point $points {
        gorgebias::route_point {*}$point
    }
}

# band tracks
test route_tracks_share_a_track {
    set tracks [gorgebias::route_tracks {{a 0 5} {b 6 10}}]
    if {$tracks ne {{a 0 0 5} {b 0 6 10}}} {error "tracks $tracks"}
}
test route_tracks_just_inside_the_gap {
    set tracks [gorgebias::route_tracks {{a 0 5} {b 5.95 10}}]
    if {$tracks ne {{a 0 0 5} {b 1 5.95 10}}} {error "tracks $tracks"}
}
test route_tracks_either_order {
    set first [gorgebias::route_tracks {{a 0 5} {b 2 8} {c 9 12}}]
    set second [gorgebias::route_tracks {{c 9 12} {b 2 8} {a 0 5}}]
    if {$first ne $second || $first ne {{a 0 0 5} {b 1 2 8} {c 0 9 12}}} {error "tracks $first and $second"}
}

# drops a pitch apart
test route_free_at_a_pitch {
    route_fresh {{a 0 0}}
    if {![gorgebias::route_free 1.0] || ![gorgebias::route_free -1.0]} {error "a pitch away is taken"}
}
test route_free_just_inside_a_pitch {
    route_fresh {{a 0 0}}
    if {[gorgebias::route_free 0.95] || [gorgebias::route_free -0.95]} {error "0.95 um away is free"}
}
test route_next_skips_taken {
    route_fresh {{a 0 0} {b 1.5 0}}
    set x [gorgebias::route_next 0.2]
    if {abs($x - 2.5) > 1e-9} {error "next free x $x"}
}
test route_point_too_close {
    route_fresh {{a 0 0}}
    if {![catch {gorgebias::route_point b 0.5 3} message]} {error "accepted"}
    if {![string match "*b at x 0.5*" $message]} {error $message}
}
test route_point_bad_net {
    route_fresh {}
    if {![catch {gorgebias::route_point {a b} 0 0} message]} {error "accepted"}
    if {![string match "*no net name*" $message]} {error $message}
}
test route_point_bad_level {
    route_fresh {}
    if {![catch {gorgebias::route_point a 0 0 5} message]} {error "accepted"}
    if {![string match "*level must be*" $message]} {error $message}
}
test route_point_garbled_x {
    route_fresh {}
    if {![catch {gorgebias::route_point a x1 0} message]} {error "accepted"}
    if {![string match "*x must be a number*" $message]} {error $message}
}

# buses refused before anything is drawn
test route_buses_lone_point {
    route_fresh {{a 0 0} {a 3 0} {b 6 0}}
    if {![catch {gorgebias::route_buses 0 5} message]} {error "accepted"}
    if {![string match "*net b has one point*" $message]} {error $message}
}
test route_buses_over_the_band {
    route_fresh {{a 0 0} {a 5 0} {b 1 0} {b 6 0} {c 2 0} {c 7 0}}
    if {![catch {gorgebias::route_buses 0 2} message]} {error "accepted"}
    if {![string match "*need 3 tracks*holds 2*" $message]} {error $message}
}

# two single transistors whose gates are joined on a bus
test route_joins_two_gates {
    set gds [file join $build route_probe.gds]
    set call {
        gorgebias::route_reset
        set first [gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 2 l 1 fingers 1 dummies 0 \
            units {MA 1} nets {MA {da ga VSS}}]
        set second [gorgebias::mirror_cc 20 0 device sg13_hv_nmos w 2 l 1 fingers 1 dummies 0 \
            units {MB 1} nets {MB {db gb VSS}}]
        gorgebias::route_exits $first ga 8
        gorgebias::route_exits $second gb 28
        set gorgebias::route_points [lmap point $gorgebias::route_points {lreplace $point 0 0 g}]
        gorgebias::route_buses -12 2
    }
    lassign [draw $call $gds] outcome message
    if {$outcome ne "drawn"} {error $message}
    if {[llength [lindex $message 0]] != 4 || [lindex $message 0 0] ne "g"} {error "buses $message"}
    extracted_counts $gds probe
    set gates {}
    foreach line [split [read [set handle [open [file join $build extract_probe probe.spice]]]] \n] {
        if {[string match -nocase "* sg13_hv_nmos *" $line]} {
            lappend gates [lindex $line 2]
        }
    }
    close $handle
    if {[llength $gates] != 2 || [lindex $gates 0] ne [lindex $gates 1]} {error "gates on $gates"}
}
test route_exits_unknown_net {
    set call {
        gorgebias::route_reset
        set row [gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 2 l 1 fingers 1 dummies 0 \
            units {MA 1} nets {MA {da ga VSS}}]
        gorgebias::route_exits $row {da gx} 8
    }
    refuses $call {*no track 'gx'*}
}

# a primitive's terminals under a block's own net names
test relabel_npn_terminals {
    set gds [file join $build relabel_probe.gds]
    lassign [draw {gorgebias::npn_array 10 10; gorgebias::relabel {C1 va C2 vb}} $gds] outcome message
    if {$outcome ne "drawn"} {error $message}
    extracted_counts $gds probe
    set nets [collectors [file join $build extract_probe probe.spice]]
    if {$nets ne {vb 8 va 1} && $nets ne {va 1 vb 8}} {error "collectors $nets"}
}
test relabel_unknown_terminal {
    refuses {gorgebias::ring_sub 0 0 10 10; gorgebias::relabel {VDD vdd}} {*no terminal 'VDD'*}
}
test relabel_odd_list {
    refuses {gorgebias::ring_sub 0 0 10 10; gorgebias::relabel {VSS}} {*pair*}
}

# the columns that a block drops from are those that the array labels
test npn_columns_under_the_pins {
    lassign [draw {gorgebias::npn_array 3 4; list $gorgebias::terminals [gorgebias::npn_columns 3 4]}] outcome message
    if {$outcome ne "drawn"} {error $message}
    lassign $message terminals columns
    if {[llength $columns] != 9} {error "[llength $columns] columns"}
    foreach terminal $terminals {
        lassign $terminal name x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2.0}]
        set found 0
        foreach column $columns {
            lassign $column which group x bottom top
            if {"$which$group" eq $name && abs($x - $middle) < 1e-6 && abs($top - $y2) < 1e-6} {
                set found 1
            }
        }
        if {!$found} {error "no column under pin $name at $middle"}
    }
}

# a trial draws nothing into the edit cell
test trial_leaves_the_cell_empty {
    set call {
        set box [gorgebias::trial {gorgebias::ring_sub 0 0 5 5}]
        list $box [llength $gorgebias::terminals] [cellname list exists gorgebias_trial] [lindex [cellname list self] 0]
    }
    lassign [draw $call] outcome message
    if {$outcome ne "drawn"} {error $message}
    lassign $message box terminals exists cell
    if {$box ne {-0.78 -0.78 5.78 5.78} || $terminals != 0 || $exists != 0 || $cell ne "probe"} {error "after the trial: $message"}
}
test trial_passes_a_refusal_on {
    refuses {gorgebias::trial {gorgebias::ring_sub 5 0 5 10}} *empty*
}

# the name check of a block's extraction
proc names_run {extracted {subckt inv}} {
    global root
    set code [catch {exec tclsh [file join $root layout names.tcl] [file join $root tests cases $extracted] \
        [file join $root tests cases names_schematic.spice] $subckt 2>@1} output]
    return [list $code $output]
}
test names_good {
    lassign [names_run names_good.spice] code output
    if {$code || ![string match "*8 MOS terminals*" $output]} {error $output}
}
test names_generated {
    lassign [names_run names_generated.spice] code output
    if {!$code || ![string match "*a_12_n34#*" $output]} {error $output}
}
test names_foreign {
    lassign [names_run names_foreign.spice] code output
    if {!$code || ![string match "*does not name: C1\n*" $output]} {error $output}
}
test names_garbled {
    lassign [names_run names_garbled.spice] code output
    if {!$code || ![string match "*unparsed line*" $output]} {error $output}
}
test names_no_mos {
    lassign [names_run names_no_mos.spice] code output
    if {!$code || ![string match "*no MOS*" $output]} {error $output}
}
test names_three_terminals {
    lassign [names_run names_three_terminals.spice] code output
    if {!$code || ![string match "*four terminals*" $output]} {error $output}
}
test names_missing_netlist {
    lassign [names_run names_none.spice] code output
    if {!$code || ![string match "*no netlist*" $output]} {error $output}
}
test names_wrong_subckt {
    lassign [names_run names_good.spice nokit_inv] code output
    if {!$code || ![string match "*no subcircuit nokit_inv*" $output]} {error $output}
}

# design review L1: the block build keeps the schematic's names, and a copy
# whose layout script erases the labels of one net fails to build
test ref10u_build_fails_without_a_label {
    set copy [file join $build label_probe]
    file delete -force $copy
    file mkdir [file join $copy build netlist]
    foreach part {Makefile layout lib blocks} {
        file copy [file join $root $part] $copy
    }
    file copy [file join $root build netlist ref10u.spice] [file join $copy build netlist]
    set gds [file join $copy build gds ref10u.gds]
    if {[catch {exec make -s -C $copy build/gds/ref10u.gds 2>@1} output]} {error "the copy fails as drawn: $output"}
    if {![string match "*every one on a net of the schematic*" $output]} {error "no name check: $output"}
    exec patch -s -d $copy -p1 < [file join $root tests cases label_removed.patch]
    if {![catch {exec make -s -C $copy build/gds/ref10u.gds 2>@1} output]} {error "the build passed: $output"}
    if {![regexp {names: MOS terminals on nets that the schematic does not name: a_\S+#} $output]} {error "failed otherwise: $output"}
    if {[file exists $gds]} {error "the GDS was kept"}
}

# the layout picture of the datasheet
test render_small_cell {
    set png [file join $build render_probe.png]
    file delete $png
    set output [exec $::env(PYTHON_EXE) [file join $root layout render.py] [file join $root build gds ring_sub_test.gds] $png 200]
    if {![file exists $png] || [file size $png] < 100} {error "no picture: $output"}
    if {![string match "*200 x *" $output]} {error $output}
}
test render_missing_gds {
    if {![catch {exec $::env(PYTHON_EXE) [file join $root layout render.py] [file join $build no_such.gds] \
        [file join $build render_none.png] 2>@1} output]} {error "accepted: $output"}
}
