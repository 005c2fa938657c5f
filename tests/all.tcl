#!/usr/bin/env tclsh
# unit tests of the gorgebias package; run from the project's root

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build tests]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir $build

set passed 0
set failed 0
set missed 0
set misses {}
set missfile [file join $root tests misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

proc test {name body} {
    global passed failed missed misses
    set code [catch {uplevel 1 $body} message]
    set listed [expr {$name in $misses}]
    if {$code == 0 && !$listed} {
        incr passed
        puts "pass  $name"
    } elseif {$code == 0} {
        incr passed
        puts "pass  $name (listed as a miss, remove it from tests/misses)"
    } elseif {$listed} {
        incr missed
        puts "miss  $name: $message"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}

proc magic_run {script env_pairs} {
    global rcfile root
    foreach {key value} $env_pairs {
        set ::env($key) $value
    }
    set ::env(GORGEBIAS_ROOT) $root
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output]
    foreach {key value} $env_pairs {
        unset ::env($key)
    }
    if {$code && ![string match *RESULT* $output] && ![string match *exttospice* $output]} {
        error "magic failed: [string range $output end-300 end]"
    }
    return $output
}

# one drawing call; returns {refused message} or {drawn result}
proc draw {call {gds ""} {mag ""}} {
    global root build
    set pairs [list GORGEBIAS_CALL $call GORGEBIAS_CELL probe]
    if {$gds ne ""} {
        lappend pairs GORGEBIAS_GDS $gds
    }
    if {$mag ne ""} {
        lappend pairs GORGEBIAS_MAG $mag
    }
    set output [magic_run [file join $root tests draw.tcl] $pairs]
    if {![regexp -line {^RESULT (refused|drawn): (.*)$} $output -> outcome message]} {
        error "no result from magic: [string range $output end-300 end]"
    }
    return [list $outcome $message]
}

proc refuses {call pattern} {
    lassign [draw $call] outcome message
    if {$outcome ne "refused"} {
        error "accepted '$call'"
    }
    if {![string match -nocase $pattern $message]} {
        error "refused '$call' without naming it: $message"
    }
}

# device counts by model of a flat SPICE netlist
proc device_counts {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [string map [list "\n+" " "] $text]
    set counts [dict create]
    set subckts 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [string index $line 0]]
        if {$first eq "."} {
            if {[string match -nocase .subckt* $line]} {
                incr subckts
            }
            continue
        }
        if {$first ni {x q r m c}} {
            error "unparsed line in $path: $line"
        }
        set model ""
        foreach word [lrange $line 1 end] {
            if {![string match *=* $word]} {
                set model [string tolower $word]
            }
        }
        if {$first eq "c" && [string is double -strict $model]} {
            continue
        }
        if {[llength $line] < 3 || $model eq ""} {
            error "unparsed device in $path: $line"
        }
        dict incr counts $model
    }
    if {$subckts > 1} {
        error "$path holds $subckts subcircuits, not one flat cell"
    }
    return $counts
}

proc extracted_counts {gds cell} {
    global root build
    set out [file join $build extract_$cell]
    file delete -force $out
    file mkdir $out
    magic_run [file join $root layout extract.tcl] [list GDS $gds CELL $cell OUT $out]
    return [device_counts [file join $out $cell.spice]]
}

# collector nets of the npn13g2 devices of a flat netlist, with their counts
proc collectors {path} {
    set handle [open $path]
    set lines [split [string map [list "\n+" " "] [read $handle]] \n]
    close $handle
    set nets [dict create]
    foreach line $lines {
        if {[string match -nocase x* $line] && [string match -nocase "* npn13g2*" $line]} {
            dict incr nets [lindex $line 1]
        }
    }
    return $nets
}

# devices of a model in a flat netlist by their diffusion nets, as a dict
# from the sorted pair of nets to the count
proc diffusion_counts {path model} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set lines [split [string map [list "\n+" " "] [read $handle]] \n]
    close $handle
    set pairs [dict create]
    foreach line $lines {
        if {[string match -nocase x* $line] && [string tolower [lindex $line 5]] eq $model} {
            dict incr pairs [lsort [list [lindex $line 1] [lindex $line 3]]]
        }
    }
    return $pairs
}

# ports in a saved .mag file
proc mag_ports {path} {
    if {![file exists $path]} {
        error "no layout $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match "magic*" $text]} {
        error "$path is no Magic layout"
    }
    return [regexp -all -line {^port } $text]
}

proc expect_count {counts model number} {
    set found 0
    if {[dict exists $counts $model]} {
        set found [dict get $counts $model]
    }
    if {$found != $number} {
        error "$found $model devices, expected $number ([dict get $counts])"
    }
}

# refused arguments
test ring_sub_empty_box {refuses {gorgebias::ring_sub 5 0 5 10} *empty*}
test ring_sub_inverted_box {refuses {gorgebias::ring_sub 0 10 10 0} *empty*}
test ring_sub_narrow {refuses {gorgebias::ring_sub 0 0 10 10 0.77} *width*}
test ring_sub_least_width {
    lassign [draw {gorgebias::ring_sub 0 0 10 10 0.78}] outcome message
    if {$outcome ne "drawn"} {error $message}
}
test ring_sub_negative_width {refuses {gorgebias::ring_sub 0 0 10 10 -1} *width*}
test ring_sub_garbled_corner {refuses {gorgebias::ring_sub 0 zero 10 10} *y1*}
test ring_sub_other_net {refuses {gorgebias::ring_sub 0 0 10 10 0.78 VDD} *VDD*}
test npn_array_two_rows {refuses {gorgebias::npn_array 0 0 2 3} *3x3*}
test npn_array_four_columns {refuses {gorgebias::npn_array 0 0 3 4} *3x3*}
test npn_array_garbled_origin {refuses {gorgebias::npn_array east 0} *x*}
test npn_array_same_groups {refuses {gorgebias::npn_array 0 0 3 3 1 1} *different*}
test npn_array_device_name {refuses {gorgebias::npn_array 0 0 3 3 1 2 npn13G2V} *npn13G2V*}
test npn_array_unknown_device {refuses {gorgebias::npn_array 0 0 3 3 1 2 nokit_npn} *nokit_npn*}
test rppd_array_zero_width {refuses {gorgebias::rppd_array 0 0 0 4 2 {A B}} *width*}
test rppd_array_narrow {refuses {gorgebias::rppd_array 0 0 0.49 4 2 {A B}} *width*}
test rppd_array_negative_length {refuses {gorgebias::rppd_array 0 0 0.5 -4 2 {A B}} *length*}
test rppd_array_short_unit {refuses {gorgebias::rppd_array 0 0 0.5 0.49 2 {A B}} *length*}
test rppd_array_least_unit {
    lassign [draw {gorgebias::rppd_array 0 0 0.5 0.5 1 {A} 0}] outcome message
    if {$outcome ne "drawn"} {error $message}
}
test rppd_array_zero_units {refuses {gorgebias::rppd_array 0 0 0.5 4 0 {A B}} *units*}
test rppd_array_garbled_units {refuses {gorgebias::rppd_array 0 0 0.5 4 two {A B}} *units*}
test rppd_array_negative_dummies {refuses {gorgebias::rppd_array 0 0 0.5 4 2 {A B} -1} *dummies*}
test rppd_array_no_names {refuses {gorgebias::rppd_array 0 0 0.5 4 2 {}} *names*}
test rppd_array_repeated_names {refuses {gorgebias::rppd_array 0 0 0.5 4 2 {A A}} *names*}
test rppd_array_device_name {refuses {gorgebias::rppd_array 0 0 0.5 4 2 {A B} 1 rhigh} *rhigh*}
test rppd_array_unknown_device {refuses {gorgebias::rppd_array 0 0 0.5 4 2 {A B} 1 nokit_res} *nokit_res*}

test rppd_array_counts_and_names_differ {refuses {gorgebias::rppd_array 0 0 0.5 4 {2 3} {A B C}} *units*}
test rppd_array_garbled_count {refuses {gorgebias::rppd_array 0 0 0.5 4 {2 x} {A B}} *units*}
test rppd_array_zero_count {refuses {gorgebias::rppd_array 0 0 0.5 4 {2 0} {A B}} *units*}
test ring_nwell_empty_box {refuses {gorgebias::ring_nwell 5 0 5 10} *empty*}
test ring_nwell_narrow {refuses {gorgebias::ring_nwell 0 0 10 10 0.77} *width*}
test ring_nwell_garbled_corner {refuses {gorgebias::ring_nwell 0 0 ten 10} *x2*}
test ring_nwell_negative_width {refuses {gorgebias::ring_nwell 0 0 10 10 -1} *width*}
test ring_nwell_bad_net {refuses {gorgebias::ring_nwell 0 0 10 10 0.78 {}} *net*}

# the MOS primitives
set mos_nets {A {da g s} B {db g s}}
test mirror_cc_negative_w {refuses [list gorgebias::mirror_cc 0 0 w -12 units {A 1 B 1} nets $mos_nets] *w*}
test mirror_cc_garbled_w {refuses [list gorgebias::mirror_cc 0 0 w twelve units {A 1 B 1} nets $mos_nets] *w*}
test mirror_cc_empty_names {refuses [list gorgebias::mirror_cc 0 0 units {} nets $mos_nets] *units*}
test mirror_cc_unknown_kit {refuses [list gorgebias::mirror_cc 0 0 device nokit_pmos units {A 1 B 1} nets $mos_nets] *nokit_pmos*}
test mirror_cc_short_channel {refuses [list gorgebias::mirror_cc 0 0 l 0.45 units {A 1 B 1} nets $mos_nets] *l*}
test mirror_cc_narrow_finger {refuses [list gorgebias::mirror_cc 0 0 w 0.58 fingers 2 units {A 1 B 1} nets $mos_nets] *finger*}
test mirror_cc_off_grid_finger {refuses [list gorgebias::mirror_cc 0 0 w 10 fingers 3 units {A 1 B 1} nets $mos_nets] *grid*}
test mirror_cc_off_grid_length {refuses [list gorgebias::mirror_cc 0 0 l 1.005 units {A 1 B 1} nets $mos_nets] *grid*}
test mirror_cc_off_grid_origin {refuses [list gorgebias::mirror_cc 0.003 0 units {A 1 B 1} nets $mos_nets] *grid*}
test mirror_cc_garbled_count {refuses [list gorgebias::mirror_cc 0 0 units {A 1 B two} nets $mos_nets] *B*}
test mirror_cc_odd_units {refuses [list gorgebias::mirror_cc 0 0 units {A 1 B} nets $mos_nets] *units*}
test mirror_cc_repeated_name {refuses [list gorgebias::mirror_cc 0 0 units {A 1 A 2} nets $mos_nets] *distinct*}
test mirror_cc_missing_nets {refuses {gorgebias::mirror_cc 0 0 units {A 1 B 1} nets {A {da g s}}} *B*}
test mirror_cc_short_nets {refuses {gorgebias::mirror_cc 0 0 units {A 1} nets {A {da g}}} {*drain gate source*}}
test mirror_cc_unknown_option {refuses [list gorgebias::mirror_cc 0 0 width 12 units {A 1} nets $mos_nets] *width*}
test pair_id_negative_w {refuses [list gorgebias::pair_id 0 0 w -80 names {A B} nets $mos_nets] *w*}
test pair_id_one_name {refuses [list gorgebias::pair_id 0 0 names {A} nets {A {da g s}}] *names*}
test pair_id_empty_names {refuses [list gorgebias::pair_id 0 0 names {} nets $mos_nets] *names*}
test pair_id_unknown_kit {refuses [list gorgebias::pair_id 0 0 device nokit_nmos names {A B} nets $mos_nets] *nokit_nmos*}
test pair_id_shared_without_source {
    refuses {gorgebias::pair_id 0 0 names {A B} nets {A {da g sa} B {db g sb}} diffusion shared} {*common source*}
}
test tie_unknown_net {
    refuses [list apply {{nets} {
        gorgebias::tie [gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 4 l 1 fingers 1 units {A 1 B 1} nets $nets] nosuch -2
    }} $mos_nets] *nosuch*
}
test tie_wrong_side {
    refuses [list apply {{nets} {
        gorgebias::tie [gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 4 l 1 fingers 1 units {A 1 B 1} nets $nets] da -2 below
    }} $mos_nets] *below*
}
test mos_column_empty {refuses {gorgebias::mos_column 0 0 sg13_hv_nmos {}} *devices*}
test mos_column_garbled {refuses {gorgebias::mos_column 0 0 sg13_hv_nmos {M1 1 0.5}} *devices*}
test mos_column_unknown_kit {refuses {gorgebias::mos_column 0 0 nokit_nmos {M1 1 0.5 {d g s}}} *nokit_nmos*}
test pair_id_garbled_origin {refuses [list gorgebias::pair_id 0 south names {A B} nets $mos_nets] *y*}
test pair_id_garbled_diffusion {refuses [list gorgebias::pair_id 0 0 names {A B} nets $mos_nets diffusion both] *both*}

# interleaving order
test rppd_order_two {
    source [file join $root lib gorgebias draw.tcl]
    source [file join $root lib gorgebias rppd.tcl]
    set order [gorgebias::rppd_order {4 4}]
    if {$order ne {0 1 1 0 0 1 1 0}} {error "order $order"}
}
test rppd_order_three {
    set order [gorgebias::rppd_order {2 2 2}]
    if {$order ne {0 1 2 2 1 0}} {error "order $order"}
}

# every name with its count and its centroid in the middle
proc expect_centroid {order names counts} {
    set middle [expr {([llength $order] - 1) / 2.0}]
    foreach name $names count $counts {
        set places [lsearch -all -exact $order $name]
        if {[llength $places] != $count} {
            error "$name placed [llength $places] times, not $count, in $order"
        }
        set sum 0.0
        foreach place $places {
            set sum [expr {$sum + $place}]
        }
        if {abs($sum / $count - $middle) > 1e-9} {
            error "$name centred at [expr {$sum / $count}], not $middle, in $order"
        }
    }
}
test spread_either_order {
    set forward [gorgebias::spread {1 3}]
    set backward [gorgebias::spread {3 1}]
    if {$forward ne {1 0 1 1} || $backward ne {0 0 1 0}} {error "orders $forward and $backward"}
}
test spread_nothing {
    if {[gorgebias::spread {0 0}] ne {}} {error "an order from no shares"}
}
test rppd_order_unequal {
    expect_centroid [gorgebias::rppd_order {2 20 16}] {0 1 2} {2 20 16}
}
test rppd_order_unequal_reversed {
    expect_centroid [gorgebias::rppd_order {16 20 2}] {0 1 2} {16 20 2}
}
test rppd_order_one_odd_count {
    expect_centroid [gorgebias::rppd_order {3 4}] {0 1} {3 4}
}
test centroid_order_mirror_p {
    source [file join $root lib gorgebias mos.tcl]
    set order [gorgebias::centroid_order {MP1 MP2 MP3} {2 2 4}]
    expect_centroid $order {MP1 MP2 MP3} {2 2 4}
}
test centroid_order_reversed {
    expect_centroid [gorgebias::centroid_order {MP3 MP2 MP1} {4 2 2}] {MP3 MP2 MP1} {4 2 2}
}
test centroid_order_one_and_twelve {
    expect_centroid [gorgebias::centroid_order {MNS1 MNS2} {1 12}] {MNS1 MNS2} {1 12}
}

# neighbours on one island face each other with a common net
proc breaks {fingers} {
    set count 0
    foreach finger [lrange $fingers 1 end] {
        incr count [lindex $finger 3]
    }
    return $count
}
proc faces_agree {fingers} {
    foreach left [lrange $fingers 0 end-1] right [lrange $fingers 1 end] {
        if {![lindex $right 3] && [lindex $left 2] ne [lindex $right 1]} {
            error "unshared neighbours in $fingers"
        }
    }
}
set mirror_p_nets {MP1 {pm1 pg VDD} MP2 {pm2 pg VDD} MP3 {pm3 pg VDD} dummy {VDD VDD VDD}}
test orient_common_source_chain {
    set fingers [gorgebias::mos_orient {{MP1 MP3 MP3 MP2 MP2 MP3 MP3 MP1}} $mirror_p_nets]
    if {[breaks $fingers] != 0} {error "breaks in $fingers"}
    faces_agree $fingers
}
test orient_chain_without_common_net {
    if {![catch {gorgebias::mos_orient {{A B}} {A {da g sa} B {db g sb}}} message]} {error "oriented"}
    if {![string match "*A and B*" $message]} {error "refused without naming them: $message"}
}
test orient_dummy_takes_the_strip_net {
    set fingers [gorgebias::mos_orient {{dummy A B dummy}} {A {da ga s} B {db gb s} dummy {VSS VSS VSS}}]
    lassign [lindex $fingers 0] name left right fresh gate
    if {$left ne "da" || $right ne "da" || $gate ne "da"} {error "left dummy on $left $right $gate"}
    lassign [lindex $fingers end] name left right fresh gate
    if {$left ne "db" || $gate ne "db"} {error "right dummy on $left $right $gate"}
}
test orient_lone_dummy_on_its_net {
    set fingers [gorgebias::mos_orient {dummy {A A} dummy} {A {da g s} dummy {VSS VSS VSS}}]
    if {[breaks $fingers] != 2} {error "[breaks $fingers] breaks in $fingers"}
    if {[lrange [lindex $fingers 0] 1 2] ne {VSS VSS}} {error "dummy on [lindex $fingers 0]"}
}
test orient_mirrors_the_ends {
    set fingers [gorgebias::mos_orient {dummy {MP3 MP3} {MP1 MP2} {MP2 MP1} {MP3 MP3} dummy} $mirror_p_nets]
    faces_agree $fingers
    foreach index {1 2 3 4} {
        lassign [lindex $fingers $index] name left right
        lassign [lindex $fingers end-$index] end_name end_left end_right
        if {$name ne $end_name || $left ne $end_right || $right ne $end_left} {error "ends differ in $fingers"}
    }
}

# islands of the row planners
test islands_mirror_p {
    set order [gorgebias::centroid_order {MP1 MP2 MP3} {2 2 4}]
    set islands [gorgebias::mirror_islands $order 1 $mirror_p_nets]
    if {$islands ne {dummy {MP3 MP3} {MP1 MP2} {MP2 MP1} {MP3 MP3} dummy}} {error "islands $islands"}
}
test islands_odd_row_takes_a_dummy {
    set nets {MNS1 {sb sb VSS} MNS2 {ms sb VSS} dummy {VSS VSS VSS}}
    set islands [gorgebias::mirror_islands [gorgebias::centroid_order {MNS1 MNS2} {1 12}] 1 $nets]
    if {[lindex $islands 0] ne {dummy MNS2} || [lindex $islands end] ne "dummy" || [llength $islands] != 8} {
        error "islands $islands"
    }
}
test islands_without_common_net_stand_alone {
    set nets {A {da g sa} B {db g sb} dummy {VSS VSS VSS}}
    set islands [gorgebias::mirror_islands {A B B A} 1 $nets]
    if {$islands ne {dummy A B B A dummy}} {error "islands $islands"}
}
test islands_odd_row_without_dummies_stand_alone {
    set nets {A {da g s} B {db g s} dummy {VSS VSS VSS}}
    set islands [gorgebias::mirror_islands {B A B} 0 $nets]
    if {$islands ne {B A B}} {error "islands $islands"}
}
test islands_single_transistor {
    set islands [gorgebias::mirror_islands {M M M} 1 {M {d g s} dummy {VSS VSS VSS}}]
    if {$islands ne {dummy {M M M} dummy}} {error "islands $islands"}
}
test islands_separate_pair {
    set islands [gorgebias::pair_islands A B 8 1 0]
    set expected {dummy {A A} {B B} {B B} {A A} {A A} {B B} {B B} {A A} dummy}
    if {$islands ne $expected} {error "islands $islands"}
}
test islands_separate_pair_odd_fingers {
    set islands [gorgebias::pair_islands A B 3 1 0]
    if {$islands ne {dummy A B B A A B dummy}} {error "islands $islands"}
}
test islands_shared_pair {
    set islands [gorgebias::pair_islands A B 2 1 1]
    if {$islands ne {{dummy A B B A dummy}}} {error "islands $islands"}
}

# SA and SB from a placement, and the rule on them
proc placement {islands nets strip length} {
    return [gorgebias::mos_surroundings [gorgebias::mos_orient $islands $nets] $strip $length]
}
proc surroundings_refused {records pattern} {
    if {![catch {gorgebias::check_surroundings probe $records} message]} {error "accepted $records"}
    if {![string match $pattern $message]} {error "refused without naming it: $message"}
}
test surroundings_of_one_island {
    set records [placement {{dummy A A dummy}} {A {d g s} dummy {VSS VSS VSS}} 0.82 6]
    set figures [lmap record $records {lrange $record 2 3}]
    if {$figures ne {{0.820 21.280} {7.640 14.460} {14.460 7.640} {21.280 0.820}}} {error "figures $figures"}
}
test surroundings_of_a_dog_bone {
    set bone [gorgebias::mos_strip 0.3]
    set plain [gorgebias::mos_strip 0.82]
    if {abs($bone - 1.1) > 1e-9 || abs($plain - 0.82) > 1e-9} {error "strips $bone and $plain"}
}
test surroundings_old_mirror_p_refused {
    set records [placement {{dummy MP1} {MP3 MP3 MP2 MP2 MP3 MP3} {MP1 dummy}} $mirror_p_nets 0.82 6]
    surroundings_refused $records {*MP3*0.82 34.92*MP1*0.82 7.64*}
}
test surroundings_new_mirror_p_accepted {
    set records [placement {dummy {MP3 MP3} {MP1 MP2} {MP2 MP1} {MP3 MP3} dummy} $mirror_p_nets 0.82 6]
    gorgebias::check_surroundings probe $records
    foreach record $records {
        lassign $record name island sa sb
        if {$name ne "dummy" && [lsort -real [list $sa $sb]] ne {0.820 7.640}} {error "$name at $sa $sb"}
    }
}
test surroundings_one_step_apart {
    surroundings_refused {{A 0 0.82 7.64} {B 1 0.825 7.64}} {*B*0.825 7.64*A*0.82 7.64*}
}
test surroundings_unequal_either_order {
    surroundings_refused {{A 0 0.82 7.64} {A 0 7.64 0.82} {B 1 0.82 0.82}} {*B*A*}
    surroundings_refused {{B 0 0.82 0.82} {A 1 0.82 7.64} {A 1 7.64 0.82}} {*A*B*}
}
test surroundings_scaled_to_finger_count {
    gorgebias::check_surroundings probe {{A 0 0.82 3.64} {B 0 3.64 0.82} {B 1 0.82 3.64} {B 1 3.64 0.82}}
    surroundings_refused {{A 0 0.82 3.64} {B 0 3.64 0.82} {B 1 0.82 3.64} {B 2 0.82 0.82}} {*B*A*}
}
test surroundings_shared_island_ends_in_dummies {
    set nets {A {da ga s} B {db gb s} dummy {VSS VSS VSS}}
    gorgebias::check_surroundings probe [placement [gorgebias::pair_islands A B 4 1 1] $nets 0.82 2]
    surroundings_refused [placement [gorgebias::pair_islands A B 4 0 1] $nets 0.82 2] {*B*A*}
}
test surroundings_island_of_one_device_needs_equal_figures {
    surroundings_refused {{dummy 0 0.82 3.64} {A 0 3.64 0.82} {B 1 0.82 0.82} {dummy 2 0.82 0.82}} {*B*A*}
}
test surroundings_garbled_record {surroundings_refused {{A 0 0.82} {B 0 0.82 0.82}} {*not {name island sa sb}*}}
test surroundings_garbled_figure {surroundings_refused {{A 0 wide 0.82} {B 1 0.82 0.82}} {*SA of A*}}
test surroundings_off_grid_figure {surroundings_refused {{A 0 0.8213 0.82} {B 1 0.82 0.82}} {*SA of A*grid*}}
test surroundings_negative_figure {surroundings_refused {{A 0 0.82 -0.82} {B 1 0.82 0.82}} {*SB of A*}}
test surroundings_islands_out_of_order {surroundings_refused {{A 0 0.82 0.82} {B 2 0.82 0.82}} {*island 2*}}
test surroundings_garbled_island {surroundings_refused {{A first 0.82 0.82}} {*island of A*}}

# the device counter itself
test counter_missing_file {
    if {![catch {device_counts [file join $root tests cases no_such.spice]}]} {error "no error"}
}
test counter_garbled_line {
    if {![catch {device_counts [file join $root tests cases garbled.spice]} message]} {error "no error"}
    if {![string match *unparsed* $message]} {error $message}
}
test counter_two_models {
    set counts [device_counts [file join $root tests cases two_models.spice]]
    expect_count $counts rppd 3
    expect_count $counts npn13g2 2
}

# Magic finds no rppd without EXTBlock, so the counts below depend on it too
test extblock_missing_file {
    if {![catch {exec $::env(PYTHON_EXE) [file join $root layout extblock.py] [file join $build no_such.gds] 2>@1}]} {
        error "no error"
    }
}
test extblock_no_argument {
    if {![catch {exec $::env(PYTHON_EXE) [file join $root layout extblock.py] 2>@1}]} {
        error "no error"
    }
}

# devices read back from the extracted layouts, MOS dummies included
foreach {cell model number} {
    npn3x3 npn13g2 9 rppd_pair rppd 10 rppd_pair_wide rppd 10 rppd_trio rppd 13 ring_sub_test rppd 1
    rppd_unequal rppd 40 mirror_p sg13_hv_pmos 10 mirror_n sg13_hv_nmos 15 pair_n_sep sg13_hv_nmos 18
    pair_n_shared sg13_hv_nmos 10 ring_nwell_test sg13_hv_pmos 1 single_n sg13_hv_nmos 3 single_p sg13_hv_pmos 2
} {
    test extracted_$cell {
        expect_count [extracted_counts [file join $root build gds $cell.gds] $cell] $model $number
    }
}

test rppd_array_three_by_two {
    set gds [file join $build rppd_three.gds]
    lassign [draw {gorgebias::rppd_array 0 0 0.8 5 2 {A B C} 1} $gds] outcome message
    if {$outcome ne "drawn"} {error $message}
    exec $::env(PYTHON_EXE) [file join $root layout extblock.py] $gds
    expect_count [extracted_counts $gds probe] rppd 8
}

test rppd_array_twice_same_names {
    set gds [file join $build rppd_twice.gds]
    lassign [draw {gorgebias::rppd_array 0 0 0.5 2 2 {A} 0; gorgebias::rppd_array 0 20 0.5 2 2 {A} 0} $gds] outcome message
    if {$outcome ne "drawn"} {error $message}
    exec $::env(PYTHON_EXE) [file join $root layout extblock.py] $gds
    expect_count [extracted_counts $gds probe] rppd 4
}

# an rppd array whose resistors have different unit counts, in both orders
foreach {name units} {rppd_one_three {1 3} rppd_three_one {3 1}} {
    test rppd_array_$name {
        set gds [file join $build $name.gds]
        lassign [draw [list gorgebias::rppd_array 0 0 0.5 2 $units {A B} 0] $gds] outcome message
        if {$outcome ne "drawn"} {error $message}
        exec $::env(PYTHON_EXE) [file join $root layout extblock.py] $gds
        expect_count [extracted_counts $gds probe] rppd 4
    }
}

# NMOS of one drawing call, extracted, by their diffusion nets
proc drawn_nmos {name call} {
    global build
    set gds [file join $build $name.gds]
    lassign [draw $call $gds] outcome message
    if {$outcome ne "drawn"} {error $message}
    extracted_counts $gds probe
    return [diffusion_counts [file join $build extract_probe probe.spice] sg13_hv_nmos]
}

# a mirror whose names have different unit counts, in both orders
foreach {name units} {mirror_one_three {A 1 B 3} mirror_three_one {B 3 A 1}} {
    test mirror_cc_$name {
        set pairs [drawn_nmos $name [list gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 4 l 1 fingers 1 \
            units $units nets $mos_nets]]
        set expected [dict create {da s} 1 {db s} 3 {VSS VSS} 2]
        if {[lsort -stride 2 $pairs] ne [lsort -stride 2 $expected]} {error "devices $pairs"}
    }
}

# a finger narrower than its contacts gets a dog-bone diffusion
test mirror_cc_least_finger {
    set pairs [drawn_nmos least_finger {gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 0.6 l 2 fingers 2 dummies 0 \
        units {M 1} nets {M {d g s}}}]
    if {$pairs ne {{d s} 2}} {error "devices $pairs"}
    set handle [open [file join $build extract_probe probe.spice]]
    set text [read $handle]
    close $handle
    if {[regexp -all { w=0\.3u } $text] != 2} {error "fingers are not 0.3 um wide"}
}

test mirror_cc_single_transistor {
    set pairs [drawn_nmos single_mos {gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 4 l 0.5 fingers 1 dummies 0 \
        units {M 1} nets {M {d g s}}}]
    if {$pairs ne {{d s} 1}} {error "devices $pairs"}
}

# SA and SB as the generator places them against the drawn GDS, for the
# script of each matched test cell
proc measured_surroundings {gds cell} {
    global root
    set figures {}
    foreach line [split [exec $::env(PYTHON_EXE) [file join $root layout surroundings.py] $gds $cell] \n] {
        if {![regexp {^gate \S+ \S+ sa (\S+) sb (\S+)$} $line -> sa sb]} {
            error "unparsed line from surroundings.py: $line"
        }
        lappend figures [list $sa $sb]
    }
    return $figures
}
foreach {cell variable} {mirror_p mirror mirror_n mirror pair_n_sep pair pair_n_shared pair} {
    test surroundings_drawn_$cell [list apply {{cell variable} {
        global root build
        set gds [file join $build surroundings_$cell.gds]
        set call "source [file join $root layout $cell.tcl]; dict get \$$variable surroundings"
        lassign [draw $call $gds] outcome records
        if {$outcome ne "drawn"} {error $records}
        set placed [lmap record $records {lrange $record 2 3}]
        set measured [measured_surroundings $gds probe]
        if {[llength $placed] != [llength $measured]} {error "[llength $placed] fingers placed, [llength $measured] drawn"}
        foreach place $placed measure $measured {
            foreach a $place b $measure {
                if {abs($a - $b) > 0.001} {error "placed $placed, drawn $measured"}
            }
        }
    }} $cell $variable]
}
test surroundings_script_missing_file {
    if {![catch {measured_surroundings [file join $build no_such.gds] probe}]} {error "no error"}
}
test surroundings_script_garbled_file {
    if {![catch {measured_surroundings [file join $root tests cases garbled.spice] probe}]} {error "no error"}
}
test surroundings_script_unknown_cell {
    if {![catch {measured_surroundings [file join $root build gds mirror_p.gds] no_such_cell} message]} {error "no error"}
    if {![string match *no_such_cell* $message]} {error "refused without naming it: $message"}
}
test surroundings_script_cell_without_gate {
    if {![catch {measured_surroundings [file join $root build gds rppd_pair.gds] rppd_pair} message]} {error "no error"}
    if {![string match "*no gate*" $message]} {error "refused without saying why: $message"}
}
test pair_id_shared_without_dummies {
    refuses {gorgebias::pair_id 0 0 w 20 l 2 fingers 4 names {A B} nets {A {da ga s} B {db gb s}} diffusion shared dummies 0} \
        {*the same diffusion*}
}
test pair_id_shared_with_dummy_net {
    refuses {gorgebias::pair_id 0 0 w 20 l 2 fingers 4 names {A B} nets {A {da ga s} B {db gb s}} diffusion shared dummy_net VSS} \
        {*dummy_net*}
}

# the same bench without make fails under the other kit
test latch_bench_under_another_kit_fails {
    set run [file join $build latch_nokit]
    file delete -force $run
    file mkdir $run
    foreach path [list [file join $root tests cases diode_latch.spice] [file join $root tests cases diode_latch_op.sp] \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]] {
        file copy $path $run
    }
    catch {exec sh -c "cd '$run' && PDK=nokit OMP_NUM_THREADS=1 ngspice -b diode_latch_op.sp 2>&1"} output
    if {[regexp -line {^state1_stable = 1$} $output]} {error "the bench ran under nokit"}
    if {![string match "*/nokit/*" $output]} {error "no sign of the kit's path: [string range $output 0 300]"}
}

# a primitive drawn into a block labels its terminals and makes no port
test primitives_in_block_add_no_port {
    set mag [file join $build block_probe.mag]
    file delete $mag
    set call [list apply {{nets} {
        gorgebias::npn_array 0 0
        gorgebias::rppd_array 40 0 0.5 2 {1 3} {A B} 0
        gorgebias::mirror_cc 0 30 device sg13_hv_nmos w 4 l 1 fingers 1 units {A 1 B 1} nets $nets
        gorgebias::ring_sub -20 -20 80 60
    }} $mos_nets]
    lassign [draw $call "" $mag] outcome message
    if {$outcome ne "drawn"} {error $message}
    if {[set ports [mag_ports $mag]] != 0} {error "$ports ports in the block"}
}
test make_ports_in_test_cell {
    set mag [file join $build ported_probe.mag]
    file delete $mag
    set call {gorgebias::ring_sub 0 0 10 10; gorgebias::make_ports}
    lassign [draw $call "" $mag] outcome message
    if {$outcome ne "drawn"} {error $message}
    if {[set ports [mag_ports $mag]] != 1} {error "$ports ports, not one"}
}
test make_ports_unknown_name {refuses {gorgebias::ring_sub 0 0 10 10; gorgebias::make_ports {VSS VDD}} *VDD*}
test mag_ports_missing_file {
    if {![catch {mag_ports [file join $build no_such.mag]}]} {error "no error"}
}
test mag_ports_garbled_file {
    if {![catch {mag_ports [file join $root tests cases garbled.spice]}]} {error "no error"}
}
test diffusion_counts_missing_file {
    if {![catch {diffusion_counts [file join $build no_such.spice] sg13_hv_nmos}]} {error "no error"}
}

test npn_array_ring_and_centre {
    set gds [file join $build npn_only.gds]
    lassign [draw {gorgebias::npn_array 10 10} $gds] outcome message
    if {$outcome ne "drawn"} {error $message}
    expect_count [extracted_counts $gds probe] npn13g2 9
    set nets [collectors [file join $build extract_probe probe.spice]]
    if {$nets ne {C2 8 C1 1} && $nets ne {C1 1 C2 8}} {error "collectors $nets"}
}

# second review, case 3: both states of the diode-connected latch hold at tt.
# The bench runs through make with another kit named by the shell, so it also
# shows that the Makefile's kit name is the one used.
test diode_latch_two_states {
    set output [exec env PDK=nokit make -s -C $root latch 2>@1]
    foreach name {state1_stable state2_stable state_split_b_v} {
        if {![regexp -line "^$name = (\\S+)" $output -> value($name)]} {
            error "make latch printed no $name: $output"
        }
    }
    if {$value(state1_stable) != 1 || $value(state2_stable) != 1} {error "a state did not hold"}
    if {$value(state_split_b_v) < 1.0} {error "one state only, b differs by $value(state_split_b_v) V"}
}

# the measurements of the ref10u benches, on synthetic waveforms
proc deck_figures {name} {
    global root
    set deck [file join $root tests cases $name]
    if {![file exists $deck]} {
        error "no deck $deck"
    }
    set code [catch {exec sh -c "cd '[file dirname $deck]' && OMP_NUM_THREADS=1 ngspice -b '[file tail $deck]' 2>&1"} output]
    set figures [dict create errors 0]
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            dict incr figures errors
        } elseif {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    if {$code && [dict get $figures errors] == 0} {
        dict incr figures errors
    }
    return $figures
}

proc expect_figure {name key low high} {
    set figures [deck_figures $name]
    if {[dict get $figures errors]} {
        error "$name: ngspice reported [dict get $figures errors] errors"
    }
    if {![dict exists $figures $key]} {
        error "$name printed no $key"
    }
    set value [dict get $figures $key]
    if {$value < $low || $value > $high} {
        error "$name: $key = $value, expected $low to $high"
    }
}

proc expect_refused {name key} {
    set figures [deck_figures $name]
    if {[dict exists $figures $key]} {
        error "$name printed $key = [dict get $figures $key]"
    }
    if {[dict get $figures errors] == 0} {
        error "$name ran without an error"
    }
}

test settle_just_after_limit {expect_figure settle_after.sp settle_us 5.001 5.011}
test settle_just_before_limit {expect_figure settle_before.sp settle_us 4.98 4.999}
test settle_from_below {expect_figure settle_below.sp settle_us 4.98 4.999}
test settle_late_dip {expect_figure settle_dip.sp settle_us 2.99 3.01}
test settle_never_outside {expect_figure settle_inside.sp settle_us 0 0}
test settle_from_enable_edge {expect_figure settle_enable.sp settle_us 2.49 2.5}
test settle_dead_core_reports_run {expect_figure settle_dead.sp settle_us 12 12}
test settle_final_current {expect_figure settle_after.sp iout_end_ua 9.999 10.001}
test settle_missing_current {expect_refused settle_missing.sp settle_us}
test settle_garbled_waveform {expect_refused settle_garbled.sp settle_us}
test vce_centre_group_higher {expect_figure vce_q1_higher.sp vce_peak_v 0.7999 0.8001}
test vce_ring_group_higher {expect_figure vce_q2_higher.sp vce_peak_v 0.8499 0.8501}
test vce_centre_peak_first {expect_figure vce_peaks_centre.sp vce_peak_v 1.0999 1.1001}
test vce_ring_peak_later {expect_figure vce_peaks.sp vce_peak_v 0.9999 1.0001}
test vce_ring_emitter_lifted {expect_figure vce_emitter.sp vce_peak_v 0.6999 0.7001}
test vce_missing_node {expect_refused vce_missing.sp vce_peak_v}
test line_rising_current {expect_figure line_rising.sp sens_pct_per_v 43.47 43.49}
test line_rising_low_supply {expect_figure line_rising.sp low_supply_dev_pct 21.73 21.75}
test line_falling_current {expect_figure line_falling.sp sens_pct_per_v 76.92 76.93}
test line_falling_low_supply {expect_figure line_falling.sp low_supply_dev_pct 38.45 38.47}
test line_flat_current {expect_figure line_flat.sp sens_pct_per_v 0 1e-9}
test line_missing_output_source {expect_refused line_missing.sp sens_pct_per_v}
test measure_missing_deck {
    if {![catch {deck_figures no_such_deck.sp}]} {error "no error"}
}

# the mos bench on stand-in cells whose answers are known
proc mos_bench_on {cells} {
    global root build
    set handle [open [file join $root benches mos_match.sp]]
    set text [read $handle]
    close $handle
    set include ".param vdd=3.3\n.include [file join $root tests cases $cells]\n.end"
    set deck [file join $build mos_bench_[file rootname $cells].sp]
    set handle [open $deck w]
    puts -nonewline $handle [regsub -line {^\.end$} $text $include]
    close $handle
    return $deck
}
set mos_deck [mos_bench_on mos_fake_cells.spice]
test mos_mirror_p_ratio_high {expect_figure $mos_deck mp1_err_pct 0.999 1.001}
test mos_mirror_p_ratio_low {expect_figure $mos_deck mp3_err_pct -1.001 -0.999}
test mos_mirror_p_gm_id {expect_figure $mos_deck mp_gm_id 3.98 4.02}
test mos_mirror_n_ratio {expect_figure $mos_deck mns2_err_pct 1.999 2.001}
test mos_mirror_n_gm_id {expect_figure $mos_deck mns_gm_id 24.9 25.1}
test mos_pair_sep_offset {expect_figure $mos_deck sep_offset_mv 0.985 0.995}
test mos_pair_sep_gm_id {expect_figure $mos_deck sep_gm_id 19.9 20.1}
test mos_pair_shared_offset {expect_figure $mos_deck shared_offset_mv -1.501 -1.499}
test mos_ring_vsg {expect_figure $mos_deck ring_vsg_v 0.8999 0.9001}
test mos_missing_cell {expect_refused [mos_bench_on mos_fake_cells_missing.spice] shared_offset_mv}

# the CI time summary, on made-up run folders
proc ci_time_tree {name report} {
    global build
    set top [file join $build ci_time $name]
    file delete -force $top
    set folder [file join $top build signoff demo]
    file mkdir [file join $folder spec dc tt_temp_27]
    set handle [open [file join $folder report.json] w]
    puts $handle $report
    close $handle
    foreach file {run.sp run.log} {
        close [open [file join $folder spec dc tt_temp_27 $file] w]
    }
    return $top
}
proc ci_time_run {top} {
    global root
    return [exec sh -c "cd '$top' && tclsh '[file join $root benches ci_time.tcl]' demo 2>&1"]
}
test ci_time_reads_checks_and_runs {
    set output [ci_time_run [ci_time_tree good {{"checks": {"spec": {"seconds": 12.5}}}}]]
    if {![string match "*spec*12.5 s*" $output] || ![string match "*dc*1 runs*" $output]} {error "read as: $output"}
}
test ci_time_garbled_report {
    if {![catch {ci_time_run [ci_time_tree garbled {{"checks": {"spec": }}}]} output]} {error "accepted: $output"}
}
test ci_time_check_without_seconds {
    if {![catch {ci_time_run [ci_time_tree noseconds {{"checks": {"spec": {"status": "pass"}}}}]} output]} {error "accepted: $output"}
}
test ci_time_missing_report {
    set top [ci_time_tree missing {{"checks": {}}}]
    file delete [file join $top build signoff demo report.json]
    if {![catch {ci_time_run $top} output]} {error "accepted: $output"}
}
test ci_time_run_without_log {
    set top [ci_time_tree nolog {{"checks": {"spec": {"seconds": 1.0}}}}]
    file delete [file join $top build signoff demo spec dc tt_temp_27 run.log]
    if {![catch {ci_time_run $top} output]} {error "accepted: $output"}
}

source [file join $root tests loops.tcl]
source [file join $root tests fallback.tcl]
source [file join $root tests route.tcl]

puts "$missed listed misses"
set summary "$passed passed, $failed failed"
set handle [open [file join $build summary] w]
puts $handle $summary
close $handle
puts $summary
exit [expr {$failed > 0}]
