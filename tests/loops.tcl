# tests of the loop tool, sourced by tests/all.tcl

source [file join $root loops gorgeloops.tcl]
set cases [file join $root tests cases]
set tool [file join $root loops gorgeloops.tcl]

proc write_case {name text} {
    global build
    set path [file join $build $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc loops_of {path args} {
    return [gorgeloops::feedback::format_loops [gorgeloops::feedback::positive_loops \
        [gorgeloops::graph::circuit $path $args] [expr {[dict exists $args max-loops] ? [dict get $args max-loops] : $gorgeloops::feedback::max_default}]]]
}

proc count_of {path args} {
    regexp -line {^positive_loops = (\d+)$} [loops_of $path {*}$args] -> count
    return $count
}

proc expect_loops {path expected args} {
    set count [count_of $path {*}$args]
    if {$count != $expected} {
        error "$count positive loops, not $expected"
    }
}

proc expect_fails {pattern path args} {
    if {![catch {loops_of $path {*}$args} message]} {
        error "accepted [file tail $path]"
    }
    if {![string match -nocase $pattern $message]} {
        error "failed without naming the fault: $message"
    }
}

proc expect_same_file {output expected} {
    set handle [open $expected]
    set want [string trimright [read $handle] \n]
    close $handle
    if {$output ne $want} {
        error "differs from [file tail $expected]:\n$output"
    }
}

proc cycle_count {successors} {
    set ::found {}
    gorgeloops::cycles::simple_cycles $successors {lappend ::found}
    return [llength $::found]
}

proc edges_of {list} {
    set edges [dict create]
    foreach item $list {
        lassign $item from to weight kind
        dict lappend edges "$from $to $weight" "$kind:D$from$to$weight"
    }
    return $edges
}

proc positive_count {list {limit 100000}} {
    return [llength [gorgeloops::feedback::positive_loops [edges_of $list] $limit]]
}

# reader refusals
test loops_missing_file {expect_fails {*cannot read*} [file join $build no_such_netlist.spice]}
test loops_unparsed_line {
    expect_fails {*unparsed*.frobnicate*} [write_case unparsed.spice "* bad card\n.subckt a VDD VSS n\nR1 n VSS 1k\n.frobnicate 3\n.ends\n"]
}
test loops_unknown_model {
    expect_fails {*nokit*} [write_case nokit.spice "* unknown model\n.subckt a VDD VSS n\nXM1 n n VSS VSS nokit w=1u l=1u\n.ends\n"]
}
test loops_unknown_mos_model {
    expect_fails {*nokit*} [write_case nokit_m.spice "* unknown model\n.subckt a VDD VSS n\nM1 n n VSS VSS nokit w=1u l=1u\n.ends\n"]
}
test loops_unknown_subckt {
    expect_fails {*missing_cell*} [write_case nosub.spice "* unknown subcircuit\n.subckt a VDD VSS n\nX1 n VSS missing_cell\n.ends\n"]
}
test loops_dependent_source {
    expect_fails {*E1*} [write_case esource.spice "* dependent source\n.subckt a VDD VSS n m\nE1 n VSS m VSS 2\nR1 m VSS 1k\n.ends\n"]
}
test loops_unbalanced_brace {
    expect_fails {*unbalanced*} [write_case brace.spice "* garbled parameter\n.subckt a VDD VSS n\nXR1 n VSS VSS rppd w=\{1u l=10u\n.ends\n"]
}
test loops_no_ends {
    expect_fails {*no .ends*} [write_case noends.spice "* cut off\n.subckt a VDD VSS n\nR1 n VSS 1k\n"]
}
test loops_too_few_nets {
    expect_fails {*XM1 gives 2 nets*} [write_case fewnets.spice "* short line\n.subckt a VDD VSS n\nXM1 n n sg13_lv_nmos\n.ends\n"]
}
test loops_wrong_port_count {
    expect_fails {*ports*} [write_case ports.spice "* port count\n.subckt leaf a b\nR1 a b 1k\n.ends\n.subckt a VDD VSS n\nX1 n leaf\n.ends\n"]
}
test loops_unknown_subckt_option {
    expect_fails {*no subcircuit nokit*} [file join $cases diode_latch.spice] subckt nokit
}
test loops_two_tops {
    expect_fails {*several top*} [write_case twotops.spice "* two cells\n.subckt a VDD n\nR1 n VDD 1k\n.ends\n.subckt b VDD n\nR1 n VDD 1k\n.ends\n"]
}
test loops_command_exit_status {
    if {![catch {exec tclsh $tool loops [file join $build no_such_netlist.spice] 2>@1} output]} {
        error "exit status 0: $output"
    }
    if {![string match "gorgeloops: *" $output]} {
        error "no message: $output"
    }
}

# reader forms
test loops_reader_forms {
    set path [write_case forms.spice [join {
        "latch read through the forms of the format"
        ".param wn=1u"
        ".subckt inv in out VDD VSS params: w=1u"
        "XMN out in VSS VSS sg13_lv_nmos w = {w*2} l='0.13u'   ; inline comment"
        "XMP out in VDD VDD"
        "* a comment between a line and its continuation"
        "+ sg13_lv_pmos w={2*w} l=0.13u $ another comment"
        ".ends inv"
        ".subckt latch VDD VSS x y"
        "X1 x y VDD VSS inv w=wn"
        "X2 y x VDD VSS inv"
        ".ends"
        ".control"
        "op"
        ".endc"
        ".end"
        "R9 never read"
    } \n]\n]
    set output [loops_of $path]
    set want "loop 1 weight 2: x y\n  x y weight 1: X1.XMN X1.XMP\n  y x weight 1: X2.XMN X2.XMP\npositive_loops = 1"
    if {$output ne $want} {
        error "read as:\n$output"
    }
}
test loops_inner_nets_get_paths {
    set path [write_case paths.spice "* inner nets\n.subckt stage in VDD VSS\nR1 in mid 1k\nR2 mid VSS 1k\n.ends\n.subckt top VDD VSS a\nX1 a VDD VSS stage\nX2 a VDD VSS stage\n.ends\n"]
    set text [gorgeloops::feedback::format_graph [gorgeloops::graph::circuit $path {}]]
    foreach want {{edge a x1.mid 0 resistive:X1.R1} {edge x2.mid a 0 resistive:X2.R1}} {
        if {[string first $want $text] < 0} {
            error "no '$want' in:\n$text"
        }
    }
}
test loops_title_line_of_a_deck {
    set path [write_case deck.sp "XM1 a b c d this title is not a device\nR1 a VDD 1k\nV1 VDD 0 3.3\n"]
    if {[gorgeloops::feedback::format_graph [gorgeloops::graph::circuit $path {}]] ne ""} {
        error "the title line was read as a device"
    }
}

# Johnson's count on graphs whose count is known
test johnson_complete_four {
    set graph [dict create a {b c d} b {a c d} c {a b d} d {a b c}]
    if {[set count [cycle_count $graph]] != 20} {error "$count cycles, not 20"}
}
test johnson_complete_three {
    if {[set count [cycle_count {a {b c} b {a c} c {a b}}]] != 5} {error "$count cycles, not 5"}
}
test johnson_two_disjoint {
    if {[set count [cycle_count {a b b c c a x y y x}]] != 2} {error "$count cycles, not 2"}
}
test johnson_self_loop {
    if {[set count [cycle_count {a {a b} b {}}]] != 1} {error "$count cycles, not 1"}
}
test johnson_no_cycle {
    if {[set count [cycle_count {a b b c c {}}]] != 0} {error "$count cycles, not 0"}
}
test johnson_long_ring {
    set graph [dict create]
    for {set i 0} {$i < 3000} {incr i} {
        dict set graph n$i [list n[expr {($i + 1) % 3000}]]
    }
    if {[set count [cycle_count $graph]] != 1} {error "$count cycles, not 1"}
}

# loop filter bounds
test filter_length_one {
    if {[positive_count {{a a 2 control}}]} {error "a self-loop was counted"}
}
test filter_weight_one {
    if {[positive_count {{a b 1 control} {b a 0 control}}]} {error "weight 1 was counted"}
}
test filter_weight_two {
    if {[positive_count {{a b 1 control} {b a 1 control}}] != 1} {error "weight 2 was not counted"}
}
test filter_weight_three {
    if {[positive_count {{a b 1 control} {b c 1 control} {c a 1 control}}]} {error "weight 3 was counted"}
}
test filter_weight_four {
    if {[positive_count {{a b 2 channel} {b c 1 control} {c a 1 control}}] != 1} {error "weight 4 was not counted"}
}
test filter_weight_zero {
    if {[positive_count {{a b 0 control} {b a 0 control}}]} {error "weight 0 was counted"}
}
test filter_conduction_pair {
    if {[positive_count {{a b 2 channel} {b a 0 resistive}}]} {error "a switch across a resistor was counted"}
    if {[positive_count {{a b 2 channel} {b a 2 channel}}]} {error "a transmission gate was counted"}
}
test filter_control_pair {
    if {[positive_count {{a b 2 channel} {b a 0 control}}] != 1} {error "a channel and a gate were dropped"}
}
test filter_parallel_weights {
    if {[positive_count {{a b 0 control} {a b 1 control} {b a 1 control}}] != 1} {error "not one loop from two parallel edges"}
}

# --max-loops
test max_loops_exactly {
    set latches {{a b 1 control} {b a 1 control} {c d 1 control} {d c 1 control} {e f 1 control} {f e 1 control}}
    if {[positive_count $latches 3] != 3} {error "three loops not listed with a limit of 3"}
    if {![catch {positive_count $latches 2} message] || ![string match *max-loops* $message]} {
        error "a limit of 2 passed: $message"
    }
}
test max_loops_counts_parallel_edges {
    if {![catch {positive_count {{a b 0 control} {a b 1 control} {b a 1 control}} 1} message]} {
        error "two weighted loops passed a limit of 1"
    }
}
test max_loops_not_a_number {
    expect_fails {*whole number*} [file join $cases diode_latch.spice] max-loops nokit
}

# order does not matter
test loops_reversed_device_order {
    set handle [open [file join $root build netlist ref10u.spice]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set body [lrange $lines 3 end-1]
    set reversed [list {*}[lrange $lines 0 2] {*}[lreverse $body] [lindex $lines end]]
    set path [write_case ref10u_reversed.spice [join $reversed \n]\n]
    set forward [loops_of [file join $root build netlist ref10u.spice]]
    if {[loops_of $path] ne $forward} {
        error "the reversed netlist gives another list"
    }
}
test loops_rotation_from_first_node {
    foreach list {{{b a 1 control} {a b 1 control}} {{a b 1 control} {b a 1 control}}} {
        set loop [lindex [gorgeloops::feedback::positive_loops [edges_of $list] 10] 0]
        if {[lindex $loop 0] ne {a b}} {error "loop given as [lindex $loop 0]"}
    }
}
test loops_merged_node_name {
    foreach order {{p q} {q p}} {
        lassign $order first second
        set path [write_case merged.spice "* merged nets\n.subckt m VDD VSS p q x\nV1 $first $second 0\nXM1 x p VSS VSS sg13_lv_nmos w=1u l=1u\nXM2 q x VDD VDD sg13_lv_pmos w=1u l=1u\nR1 x VSS 1k\nR2 p VSS 1k\n.ends\n"]
        set text [loops_of $path]
        if {![string match "*weight 2: p x*" $text]} {error "order $order gives:\n$text"}
    }
}

# held and merged nets
test loops_fixed_nets {
    set path [write_case fixed.spice "* latch on a port\n.subckt f VDD VSS a b\nXM1 b a VSS VSS sg13_lv_nmos w=1u l=1u\nXM2 a b VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]
    expect_loops $path 1
    expect_loops $path 0 fixed "vdd vss a"
    expect_loops $path 0 fixed "VDD,VSS,B"
}
test loops_pieces_merge {
    set path [write_case pieces.spice "* split supply\n.subckt p VDD VSS a b\nXM1 b a VSS__1 VSS sg13_lv_nmos w=1u l=1u\nXM2 a b VSS__2 VSS sg13_lv_nmos w=1u l=1u\nR1 VSS__1 VSS__2 0.2\nR2 VSS__2 VSS 0.3\nXM3 c a VSS__1 VSS sg13_lv_nmos w=1u l=1u\nXM4 a c VSS__2 VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]
    set text [loops_of $path]
    if {[string match *vss* $text]} {error "a supply piece is on a loop:\n$text"}
}
test loops_mos_capacitor_adds_nothing {
    set path [write_case moscap.spice "* mos capacitor\n.subckt c VDD VSS a b\nXM1 b a VSS VSS sg13_lv_nmos w=1u l=1u\nXM2 a b a VSS sg13_lv_nmos w=1u l=1u\nR1 a VDD 1k\nR2 b VDD 1k\n.ends\n"]
    expect_loops $path 0
}

# orientation from the schematic
test orient_no_counterpart {
    set schematic [write_case orient_sch.spice "* schematic\n.subckt o VDD VSS a b\nXM1 b a VSS VSS sg13_lv_nmos w=1u l=1u\nXM2 a b VDD VDD sg13_lv_pmos w=1u l=1u\n.ends\n"]
    set extracted [write_case orient_ext.spice "* extracted\n.subckt o VDD VSS a b\nX0 b a VSS VSS sg13_lv_nmos w=1u l=1u\nX1 a b VDD VDD sg13_lv_pmos w=1u l=1u\nX2 a a b VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]
    expect_fails {*X2*no schematic device*} $extracted schematic $schematic
}
test orient_disagreeing_counterparts {
    set schematic [write_case disagree_sch.spice "* schematic\n.subckt o VDD VSS a b c\nXM1 b c a VSS sg13_lv_nmos w=1u l=1u\nXM2 a c b VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]
    set extracted [write_case disagree_ext.spice "* extracted\n.subckt o VDD VSS a b c\nX0 b c a VSS sg13_lv_nmos w=1u l=1u\n.ends\n"]
    expect_fails {*X0*disagree*} $extracted schematic $schematic
}
test orient_each_mos_of_ref10u {
    set netlist [file join $root build netlist ref10u.spice]
    set handle [open $netlist]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set want [loops_of $netlist]
    set swapped 0
    foreach index [lsearch -all -regexp $lines {sg13_(hv|lv)_(n|p)mos}] {
        set line [lindex $lines $index]
        set words [split $line " "]
        set copy [lreplace $lines $index $index [join [lreplace $words 1 3 [lindex $words 3] [lindex $words 2] [lindex $words 1]] " "]]
        set path [write_case ref10u_swapped.spice [join $copy \n]\n]
        if {[loops_of $path schematic $netlist] ne $want} {
            error "swapping [lindex $words 0] changes the list"
        }
        incr swapped
    }
    if {$swapped < 20} {error "only $swapped MOS lines found"}
}

# the opened netlist of a sweep leaves out every capacitor
test open_netlist_without_capacitors {
    set path [file join $build capcell_open.spice]
    gorgeloops::returnmap::open_netlist [file join $cases capacitors.spice] capcell {{b X1}} $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^c} $text] || [string match "*m=1*" $text]} {error "a capacitor is left: $text"}
    if {![regexp -line {^X1 a gorge_x1 c VSS sg13_hv_nmos} $text] || ![regexp -line {^R1 c VSS 1k} $text]} {error "opened as: $text"}
}

# a loop list without its device names, which extraction renumbers
proc loop_nets {text} {
    regsub -all -line {:.*$} $text "" text
    return $text
}

# finding S2 on the extracted ref10u: one MOS of each kind (model, gate and
# diffusion nets) swapped in turn, since parallel fingers are the same case
test orient_each_mos_of_extracted_ref10u {
    set netlist [file join $root build netlist ref10u.spice]
    set extracted [file join $root build loops ref10u_c.spice]
    set handle [open $extracted]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set want [loop_nets [loops_of $netlist]]
    if {[loop_nets [loops_of $extracted schematic $netlist]] ne $want} {error "the extracted list differs unswapped"}
    set kinds {}
    foreach index [lsearch -all -regexp $lines {sg13_(hv|lv)_(n|p)mos}] {
        set words [split [lindex $lines $index] " "]
        set kind [list [lindex $words 5] [lindex $words 2] [lsort [list [lindex $words 1] [lindex $words 3]]]]
        if {$kind in $kinds} {
            continue
        }
        lappend kinds $kind
        set copy [lreplace $lines $index $index [join [lreplace $words 1 3 [lindex $words 3] [lindex $words 2] [lindex $words 1]] " "]]
        set path [write_case ref10u_extracted_swapped.spice [join $copy \n]\n]
        if {[loop_nets [loops_of $path schematic $netlist]] ne $want} {
            error "swapping [lindex $words 0] [lrange $words 1 4] changes the list"
        }
    }
    if {[llength $kinds] < 25} {error "only [llength $kinds] kinds of MOS found"}
}

# the list of ref10u and its copy without start-up
test ref10u_loop_list {
    expect_same_file [loops_of [file join $root build netlist ref10u.spice]] [file join $cases ref10u.loops]
}
test ref10u_nostartup_copy_is_current {
    set copy [file join $build ref10u_nostartup.spice]
    exec tclsh [file join $cases nostartup.tcl] [file join $root build netlist ref10u.spice] $copy
    set handle [open $copy]
    set fresh [read $handle]
    close $handle
    set handle [open [file join $cases ref10u_nostartup.spice]]
    set committed [read $handle]
    close $handle
    if {$fresh ne $committed} {error "tests/cases/ref10u_nostartup.spice is stale"}
}
test ref10u_nostartup_loop_list {
    expect_same_file [loops_of [file join $cases ref10u_nostartup.spice]] [file join $cases ref10u_nostartup.loops]
}

# the list comparison of make loops
proc compare_lists {expected actual} {
    return [gorgeloops::feedback::compare [write_case expected.loops $expected] [write_case actual.loops $actual]]
}
set two_loops "loop 1 weight 2: a b\n  a b weight 1: M1\n  b a weight 1: M2\nloop 2 weight 4: c d\n  c d weight 2: M3\n  d c weight 2: M4\npositive_loops = 2\n"
set one_loop "loop 1 weight 2: a b\n  a b weight 1: M1\n  b a weight 1: M2\npositive_loops = 1\n"
test compare_same {
    if {[llength [compare_lists $two_loops $two_loops]]} {error "equal lists differ"}
}
test compare_new_loop {
    set lines [compare_lists $one_loop $two_loops]
    if {$lines ne {{new loop, weight 4: c d}}} {error "gave: $lines"}
}
test compare_missing_loop {
    set lines [compare_lists $two_loops $one_loop]
    if {$lines ne {{missing loop, weight 4: c d}}} {error "gave: $lines"}
}
test compare_weight_changed {
    set lines [compare_lists $one_loop [string map {"weight 2: a b" "weight 4: a b"} $one_loop]]
    if {[llength $lines] != 2} {error "gave: $lines"}
}
test compare_count_disagrees {
    if {![catch {compare_lists $one_loop [string map {"= 1" "= 2"} $one_loop]} message] || ![string match *counts* $message]} {
        error "accepted: $message"
    }
}
test compare_garbled {
    if {![catch {compare_lists $one_loop [string map {"weight 2: a b" "weigth 2: a b"} $one_loop]} message] || ![string match *unparsed* $message]} {
        error "accepted: $message"
    }
}
test compare_cut_off {
    if {![catch {compare_lists $one_loop [string map {"positive_loops = 1" ""} $one_loop]} message] || ![string match *no\ positive_loops* $message]} {
        error "accepted: $message"
    }
}
test compare_missing_file {
    if {![catch {gorgeloops::feedback::compare [file join $build no_such.loops] [file join $cases ref10u.loops]}]} {
        error "no error"
    }
}

# the listed cases, each against its expected list
# each line: netlist | options or - | expected list or fails | what it shows
proc listed_cases {path} {
    global root
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set result {}
    foreach line $lines {
        set fields [lmap field [split $line |] {string trim $field}]
        lassign $fields netlist flags expected
        if {[llength $fields] != 4 || ![file exists [file join $root $netlist]]
                || ($expected ne "fails" && ![file exists [file join $root $expected]])} {
            error "unparsed case line: $line"
        }
        set options {}
        if {$flags ne "-"} {
            foreach {flag setting} $flags {
                lappend options [string range $flag 2 end] [file join $root $setting]
            }
        }
        lappend result [list $netlist $options $expected]
    }
    return $result
}

set listed {}
test case_list_reads {
    set listed [listed_cases [file join $cases loops_cases.txt]]
    if {[llength $listed] < 20} {error "only [llength $listed] cases"}
}
test case_list_refuses_garbled_line {
    if {![catch {listed_cases [write_case garbled_cases.txt "tests/cases/loops_mirror.spice | - \n"]}]} {error "accepted"}
}
foreach item $listed {
    lassign $item netlist options expected
    set name "case_[file rootname [file tail [expr {$expected eq "fails" ? $netlist : $expected}]]]"
    test $name {
        if {$expected eq "fails"} {
            if {![catch {loops_of [file join $root $netlist] {*}$options} message]} {
                error "accepted [file tail $netlist]"
            }
        } else {
            expect_same_file [loops_of [file join $root $netlist] {*}$options] [file join $root $expected]
        }
    }
}

# second computation with networkx on the same edge list
proc headers_of {text} {
    return [join [lsearch -all -inline -regexp [split $text \n] {^(loop |positive_loops)}] \n]
}

proc networkx_agrees {path args} {
    global root
    set graph [write_case networkx.graph [gorgeloops::feedback::format_graph [gorgeloops::graph::circuit $path $args]]\n]
    set theirs [exec python3 [file join $root tests loops_nx.py] $graph]
    set ours [headers_of [loops_of $path {*}$args]]
    if {$theirs ne $ours} {
        error "networkx gives\n$theirs\nand the tool\n$ours"
    }
}

test networkx_ref10u {networkx_agrees [file join $root build netlist ref10u.spice]}
test networkx_ref10u_nostartup {networkx_agrees [file join $cases ref10u_nostartup.spice]}
foreach item $listed {
    lassign $item netlist options expected
    if {$expected eq "fails"} {
        continue
    }
    test "networkx_[file rootname [file tail $expected]]" {networkx_agrees [file join $root $netlist] {*}$options}
}
test networkx_script_refuses_garbled_graph {
    set graph [write_case garbled.graph "edge a b 1 control:M1\nedge b a one control:M2\n"]
    if {![catch {exec python3 [file join $root tests loops_nx.py] $graph 2>@1} output]} {
        error "accepted: $output"
    }
}
test mesh_copy_is_current {
    set copy [file join $build loops_mesh.spice]
    exec tclsh [file join $cases mesh.tcl] $copy
    foreach path [list $copy [file join $cases loops_mesh.spice]] {
        set handle [open $path]
        lappend texts [read $handle]
        close $handle
    }
    if {[lindex $texts 0] ne [lindex $texts 1]} {error "tests/cases/loops_mesh.spice is stale"}
}

# dense graphs from a fixed linear congruential sequence, against networkx
proc next_draw {stateName} {
    upvar 1 $stateName state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {$state / 2147483648.0}]
}
test networkx_dense_graphs {
    set state 20261225
    for {set graph 0} {$graph < 6} {incr graph} {
        set edges [dict create]
        foreach from {a b c d e f g} {
            foreach to {a b c d e f g} {
                if {$from eq $to || [next_draw state] > 0.45} {
                    continue
                }
                set weight [expr {int(3 * [next_draw state])}]
                set kind [lindex {control channel diode resistive} [expr {int(4 * [next_draw state])}]]
                dict lappend edges "$from $to $weight" "$kind:D$graph$from$to"
            }
        }
        set path [write_case dense.graph [gorgeloops::feedback::format_graph $edges]\n]
        set theirs [exec python3 [file join $root tests loops_nx.py] $path]
        set ours [headers_of [gorgeloops::feedback::format_loops [gorgeloops::feedback::positive_loops $edges 1000000]]]
        if {$theirs ne $ours} {
            error "graph $graph: networkx gives\n$theirs\nand the tool\n$ours"
        }
        lappend counts [lindex [split $ours \n] end]
    }
    if {[lsearch -all -not -exact $counts "positive_loops = 0"] eq ""} {
        error "every graph gave no loop"
    }
}

# option values and the hierarchy names of compare
test max_loops_decimal_only {
    foreach bad {0x10 1e3 -1 " 5" nokit} {
        if {![catch {gorgeloops::options [list x.spice --max-loops $bad] {max-loops}} message]} {
            error "accepted --max-loops '$bad'"
        }
    }
    gorgeloops::options {x.spice --max-loops 0} {max-loops}
}
test compare_hierarchy_separators {
    set dotted "loop 1 weight 2: x1.a x1.b\n  x1.a x1.b weight 1: X1.M1\n  x1.b x1.a weight 1: X1.M2\npositive_loops = 1\n"
    if {[llength [compare_lists $dotted [string map {x1. x1_} $dotted]]]} {error "x1.a and x1_a differ"}
}
test pieces_only_in_the_last_name {
    foreach {net base} {vss__3 vss x1.vss__a_3#n2 x1.vss xs__1.n xs__1.n a__b.c__d a__b.c} {
        if {[gorgeloops::graph::piece_base $net] ne $base} {error "$net gives [gorgeloops::graph::piece_base $net]"}
    }
}

# the return-map judgement, on synthetic maps
proc synthetic_map {expression {low 0.0} {high 2.0}} {
    set points {}
    for {set step 0} {$low + $step * 1e-3 <= $high + 1e-9} {incr step} {
        set vx [expr {$low + $step * 1e-3}]
        lappend points [list $vx [expr $expression]]
    }
    return $points
}

proc expect_map {points crossings stable {gap_low ""} {gap_high ""}} {
    lassign [gorgeloops::returnmap::map_crossings $points] found steepest
    set stable_found [llength [lmap crossing $found {expr {[lindex $crossing 1] < 1 ? 1 : [continue]}}]]
    if {[llength $found] != $crossings || $stable_found != $stable} {
        error "[llength $found] crossings, $stable_found stable: $found"
    }
    set gap [gorgeloops::returnmap::map_gap $points [lmap crossing $found {lindex $crossing 0}] {}]
    if {$gap_low ne "" && ($gap * 1000 < $gap_low || $gap * 1000 > $gap_high)} {
        error "gap_mv [expr {$gap * 1000}], expected $gap_low to $gap_high"
    }
    return [dict create crossings $found flat [expr {$steepest < 0.01}]]
}

test map_one_stable_crossing {
    set result [expect_map [synthetic_map {0.5 * $vx + 0.5}] 1 1 24.9 25.1]
    lassign [lindex [dict get $result crossings] 0] place slope
    if {abs($place - 1.0) > 1e-6 || abs($slope - 0.5) > 1e-6} {error "crossing $place, slope $slope"}
}
test map_unstable_crossing {expect_map [synthetic_map {1.5 * $vx - 0.5}] 1 0}
test map_slope_just_under_one {expect_map [synthetic_map {0.99 * $vx + 0.01}] 1 1}
test map_slope_just_over_one {expect_map [synthetic_map {1.01 * $vx - 0.01}] 1 0}
test map_noisy_changes_are_one {
    expect_map [synthetic_map {$vx + ((abs($vx - 1.0015) < 2.5e-3) ? (int(round($vx * 1000)) % 2 ? 1e-4 : -1e-4) : 0.2 * (1.0 - $vx))}] 1 1
}
test map_two_crossings_6mv_apart {expect_map [synthetic_map {$vx + 10 * ($vx - 1.0) * ($vx - 1.0065)}] 2 1}
test map_two_crossings_either_order {
    set points [synthetic_map {$vx + 10 * ($vx - 1.0) * ($vx - 1.0065)}]
    expect_map [lreverse $points] 2 1
}
test map_gap_just_inside_window {
    # the map comes within 4 mV of the diagonal 49 mV from its crossing, which the window hides
    expect_map [synthetic_map {$vx + ((abs($vx - 1.049) < 5e-4) ? -4e-3 : 0.5 * (1.0 - $vx))}] 1 1 24.9 25.1
}
test map_gap_just_past_window {
    expect_map [synthetic_map {$vx + ((abs($vx - 1.051) < 5e-4) ? -4e-3 : 0.5 * (1.0 - $vx))}] 1 1 3.9 4.1
}
test map_low_end_within_1mv {expect_map [synthetic_map {$vx + 9e-4 + 0.2 * $vx}] 1 0}
test map_low_end_past_1mv {expect_map [synthetic_map {$vx + 1.1e-3 + 0.2 * $vx}] 0 0}
test map_high_end_within_1mv {expect_map [synthetic_map {$vx - 9e-4 + 0.5 * ($vx - 2.0)}] 1 0}
test map_high_end_past_1mv {expect_map [synthetic_map {$vx - 1.1e-3 + 0.5 * ($vx - 2.0)}] 0 0}
test map_end_and_change_are_one {expect_map [synthetic_map {$vx - 5e-4 + 0.2 * $vx}] 1 0}
test map_flat_is_one_crossing {
    set result [expect_map [synthetic_map {1.0 + 0.009 * $vx}] 1 1]
    if {![dict get $result flat]} {error "not marked flat"}
}
test map_just_steep_is_not_flat {
    set result [expect_map [synthetic_map {1.0 + 0.011 * $vx}] 1 1]
    if {[dict get $result flat]} {error "marked flat"}
}
test map_gap_at_window_edge_between_points {
    # fine points at the crossing and coarse ones 20 mV apart beyond, as a
    # refined sweep gives: the window ends at 1.05 V, between 1.04 and 1.06 V
    set points {}
    foreach vx {0.90 0.92 0.94 0.96 1.04 1.06 1.08 1.10} {
        lappend points [list $vx [expr {0.5 * $vx + 0.5}]]
    }
    for {set step -20} {$step < 20} {incr step} {
        set vx [expr {1.0 + $step * 0.001}]
        lappend points [list $vx [expr {0.5 * $vx + 0.5}]]
    }
    expect_map $points 1 1 24.99 25.01
}

# the refined sweep: where it refines, and how the points are joined
proc line_map {expression {low -0.05} {high 3.35} {step 0.02}} {
    set points {}
    for {set index 0} {$low + $index * $step <= $high + 1e-9} {incr index} {
        set vx [expr {$low + $index * $step}]
        lappend points [list $vx [expr $expression]]
    }
    return $points
}
test refine_around_a_sign_change {
    set windows [gorgeloops::returnmap::refine_windows [line_map {0.5 * $vx + 0.5}] 0.02]
    if {[llength $windows] != 1} {error "windows $windows"}
    lassign [lindex $windows 0] low high
    # the map lies within 20 mV of the diagonal from 0.96 to 1.04 V
    if {$low > 0.96 || $high < 1.04} {error "window $low to $high misses the crossing's 20 mV band"}
}
test refine_just_inside_20mv {
    set windows [gorgeloops::returnmap::refine_windows [line_map {$vx + 0.0199 + 0.001 * $vx}] 0.02]
    if {![llength $windows]} {error "no window"}
}
test refine_just_past_20mv {
    set windows [gorgeloops::returnmap::refine_windows [line_map {$vx + 0.0201 + 0.001 * $vx}] 0.02]
    if {[llength $windows]} {error "windows $windows"}
}
test refine_around_the_nearest_point {
    # a dip to 25 mV from the diagonal, which no 20 mV band holds
    set windows [gorgeloops::returnmap::refine_windows [line_map {$vx + 0.1 - 0.075 * exp(-pow(($vx - 2.0) / 0.1, 2))}] 0.02]
    set found 0
    foreach window $windows {
        if {[lindex $window 0] < 2.0 && [lindex $window 1] > 2.0} {set found 1}
    }
    if {!$found} {error "windows $windows"}
}
test refine_two_dips_either_order {
    set expression {$vx + 0.1 - 0.06 * exp(-pow(($vx - 1.0) / 0.05, 2)) - 0.07 * exp(-pow(($vx - 2.5) / 0.05, 2))}
    set forward [gorgeloops::returnmap::refine_windows [line_map $expression] 0.02]
    set backward [gorgeloops::returnmap::refine_windows [lreverse [line_map $expression]] 0.02]
    if {$forward ne $backward || [llength $forward] < 2} {error "windows $forward and $backward"}
}
test merge_keeps_coarse_outside_windows {
    set coarse {{0.0 0.1} {0.02 0.1} {0.04 0.1} {0.06 0.1}}
    set fine {{0.02 0.2} {0.03 0.2} {0.04 0.2}}
    set points [gorgeloops::returnmap::merge_points $coarse {{0.02 0.04}} $fine]
    if {$points ne {{0.0 0.1} {0.02 0.2} {0.03 0.2} {0.04 0.2} {0.06 0.1}}} {error "points $points"}
}

# closed-loop starts and the judgement of their motion
test starts_both_sides {
    set runs [gorgeloops::returnmap::starts {1.0} 3.3]
    if {$runs ne {1.02 0.98}} {error "runs $runs"}
}
test starts_inward_at_the_low_rail {
    set runs [gorgeloops::returnmap::starts {0.019} 3.3]
    if {[llength $runs] != 1 || abs([lindex $runs 0] - 0.039) > 1e-9} {error "runs $runs"}
}
test starts_both_sides_just_past_the_low_rail {
    if {[llength [gorgeloops::returnmap::starts {0.021} 3.3]] != 2} {error "one run"}
}
test starts_inward_at_the_high_rail {
    set runs [gorgeloops::returnmap::starts {3.29} 3.3]
    if {[llength $runs] != 1 || abs([lindex $runs 0] - 3.27) > 1e-9} {error "runs $runs"}
}
test starts_two_nodes_one_at_a_rail {
    set runs [gorgeloops::returnmap::starts {0.0 1.5} 3.3]
    if {[llength $runs] != 2 || [lindex $runs 0 0] != 0.02 || [lindex $runs 1 0] != 0.02} {error "runs $runs"}
}
test motion_nearer {
    set verdict [gorgeloops::returnmap::motion {1.0} {{{1.02 1.001}} {{0.98 0.999}}}]
    if {$verdict ne "nearer"} {error $verdict}
}
test motion_away_on_one_side {
    set verdict [gorgeloops::returnmap::motion {1.0} {{{1.02 1.001}} {{0.98 0.97}}}]
    if {$verdict ne "away"} {error $verdict}
}
test motion_away_on_the_other_side {
    set verdict [gorgeloops::returnmap::motion {1.0} {{{1.02 1.03}} {{0.98 0.999}}}]
    if {$verdict ne "away"} {error $verdict}
}
test motion_slow_just_under_1mv {
    set verdict [gorgeloops::returnmap::motion {1.0} {{{1.02 1.0191}} {{0.98 0.9809}}}]
    if {$verdict ne "slow"} {error $verdict}
}
test motion_drifting_away_under_1mv {
    set verdict [gorgeloops::returnmap::motion {1.0} {{{1.02 1.0205}} {{0.98 0.9809}}}]
    if {$verdict ne "drifting"} {error $verdict}
}
test motion_just_over_1mv {
    set verdict [gorgeloops::returnmap::motion {1.0} {{{1.02 1.0189}} {{0.98 0.9811}}}]
    if {$verdict ne "nearer"} {error $verdict}
}
test motion_two_nodes_away_on_one {
    set verdict [gorgeloops::returnmap::motion {1.0 2.0} {{{1.02 1.0} {2.02 2.05}} {{0.98 1.0} {1.98 2.0}}}]
    if {$verdict ne "away"} {error $verdict}
}
test grid_place_flat_first_node {
    # the first map is flat at 0.005 V, and the second crosses at 0.012 V
    set points {}
    for {set row 0} {$row <= 20} {incr row} {
        set x2 [expr {$row * 0.001}]
        for {set step 0} {$step <= 20} {incr step} {
            set x1 [expr {-0.01 + $step * 0.001}]
            lappend points [list $x1 $row 0.005 [expr {0.012 + 5.0 * ($x2 - 0.012)}]]
        }
    }
    lassign [gorgeloops::returnmap::grid_place $points 0.0 0.001] c1 c2
    if {abs($c1 - 0.005) > 1e-9 || abs($c2 - 0.012) > 1e-9} {error "placed at $c1, $c2"}
}
test grid_garbled_line {
    set path [write_case garbled_grid.txt "0.0 0.5 0.0 0.4\n0.002 0.5 0.002 O.4\n"]
    if {![catch {gorgeloops::returnmap::grid_read $path} message] || ![string match *unparsed* $message]} {error "no error: $message"}
}

# stability of a crossing of two break nodes
test classify_stable {
    if {[set kind [gorgeloops::returnmap::classify 0.5 0.2 0.1 0.5]] ne "stable"} {error $kind}
}
test classify_saddle {
    if {[set kind [gorgeloops::returnmap::classify 2.0 0.0 0.0 0.5]] ne "saddle"} {error $kind}
}
test classify_undecided {
    # stable with C2 = 4 C1, so the transients decide
    if {[set kind [gorgeloops::returnmap::classify 0 -2 2 2.5]] ne "undecided"} {error $kind}
}
test classify_bounds {
    if {[gorgeloops::returnmap::classify 0.999 0 0 0.5] ne "stable" || [gorgeloops::returnmap::classify 1.001 0 0 0.5] ne "saddle"} {
        error "J11 at 1 is not the bound"
    }
    if {[gorgeloops::returnmap::classify 0.5 0 0 0.999] ne "stable" || [gorgeloops::returnmap::classify 0.5 0 0 1.001] ne "saddle"} {
        error "J22 at 1 is not the bound"
    }
}
test nearest_either_order {
    foreach places {{1.2 2.2} {2.2 1.2}} {
        if {[gorgeloops::returnmap::nearest $places 2.0] != 2.2 || [gorgeloops::returnmap::nearest $places 1.5] != 1.2} {
            error "order $places"
        }
    }
    if {[gorgeloops::returnmap::nearest {2.2 1.2} ""] != 1.2} {error "no design point does not give the lowest"}
}

# the local grid places a crossing on its nearest point and gives the slopes
test grid_place_plane {
    set points {}
    for {set row 0} {$row <= 20} {incr row} {
        set x2 [expr {0.99 + $row * 0.001}]
        for {set step 0} {$step <= 20} {incr step} {
            set x1 [expr {0.49 + $step * 0.001}]
            set v1 [expr {0.5 + 0.3 * ($x1 - 0.5) - 0.2 * ($x2 - 1.0)}]
            set v2 [expr {1.0 + 0.1 * ($x1 - 0.5) + 0.6 * ($x2 - 1.0)}]
            lappend points [list $x1 $row $v1 $v2]
        }
    }
    lassign [gorgeloops::returnmap::grid_place $points 0.99 0.001] c1 c2 j11 j12 j21 j22
    foreach {name found want} [list c1 $c1 0.5 c2 $c2 1.0 j11 $j11 0.3 j12 $j12 -0.2 j21 $j21 0.1 j22 $j22 0.6] {
        if {abs($found - $want) > 1e-6} {error "$name = $found, not $want"}
    }
}

# break nodes by the rule of a gate or base leaving every loop
proc break_names {list} {
    set edges [edges_of $list]
    return [lmap item [gorgeloops::feedback::break_nodes [gorgeloops::feedback::positive_loops $edges 1000] $edges] {lindex $item 0}]
}
test break_not_on_a_cascode_node {
    # m lies on both loops but leaves each through a channel
    set names [break_names {{a m 1 control} {m b 2 channel} {b a 1 control} {c m 1 control} {m d 2 channel} {d c 1 control}}]
    if {$names ne {a c}} {error "broken at $names"}
}
test break_most_loops_first {
    set names [break_names {{a b 1 control} {b a 1 control} {b c 1 control} {c b 1 control}}]
    if {$names ne {b}} {error "broken at $names"}
}
test break_none_opens {
    if {![catch {break_names {{a b 2 channel} {b c 0 resistive} {c a 0 resistive}}} message] || ![string match "*no break node*" $message]} {
        error "no error: $message"
    }
}
test break_ref10u_moves_only_loop_gates {
    set edges [gorgeloops::graph::circuit [file join $root build netlist ref10u.spice] {}]
    set breaks [gorgeloops::feedback::break_nodes [gorgeloops::feedback::positive_loops $edges 1000] $edges]
    if {$breaks ne {{pg {XMP1 XMP4}}}} {error "breaks $breaks"}
}

# return maps simulated at tt, 27 C
source [file join $root benches ref10u header.tcl]
write_header tt 27 [file join $build header_tt_27.spice]

proc returnmap_run {netlist subckt args} {
    global root build
    set folder [file join $build returnmap_$subckt]
    file delete -force $folder
    set code [catch {exec tclsh [file join $root loops gorgeloops.tcl] returnmap $netlist --subckt $subckt \
        --header [file join $build header_tt_27.spice] --dir $folder {*}$args 2>@1} output]
    if {$code} {
        error "exit status not 0: $output"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc expect_crossings {figures crossings stable} {
    if {[dict get $figures crossings] != $crossings || [dict get $figures stable_crossings] != $stable} {
        error "crossings [dict get $figures crossings], stable [dict get $figures stable_crossings]"
    }
}

test returnmap_ref10u_against_dc_bench {
    set netlist [file join $root build netlist ref10u.spice]
    set figures [returnmap_run $netlist ref10u --schematic $netlist --hold EN=vdd --hold IOUT=1.0 --design vdd-1.1]
    expect_crossings $figures 1 1

    # the dc bench at the same corner, as a second simulation of the break node
    set folder [file join $build dc_tt_27]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    file copy [file join $root benches ref10u vce.inc] $folder
    set handle [open [file join $root benches ref10u dc.sp]]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle "* dc bench of ref10u at tt, 27 C\n.include [file join $build header_tt_27.spice]\n.include $netlist"
    puts $handle [join $body \n]
    close $handle
    set log [exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1"]
    if {![regexp -line {^pg_v = (\S+)} $log -> pg]} {error "the dc bench printed no pg_v"}
    set difference [expr {abs([dict get $figures op_v] - $pg)}]
    puts "      op_v [dict get $figures op_v] V, dc bench pg_v $pg V"
    if {$difference > 0.01} {error "op_v [dict get $figures op_v] V and pg_v $pg V differ by more than 10 mV"}
}
test returnmap_diode_latch_two_states {
    expect_crossings [returnmap_run [file join $cases loops_diode_latch.spice] diode_latch] 3 2
}
test returnmap_s1_latch_two_break_nodes {
    expect_crossings [returnmap_run [file join $cases loops_s1_latch.spice] s1_latch --hold IOUT=1.0] 3 2
}
test returnmap_self_biased_one_state {
    expect_crossings [returnmap_run [file join $cases rm_self_biased.spice] self_biased --hold IOUT=1.0] 1 1
}
# latches whose clock is held, a core whose dead state hardly moves, and a
# map that the closed loop contradicts
test returnmap_tg_latch_open {
    set figures [returnmap_run [file join $cases rm_tg_latch.spice] tg_latch --hold D=0 --hold CLK=vdd --hold CLKB=0]
    expect_crossings $figures 1 1
}
test returnmap_tg_latch_closed {
    expect_crossings [returnmap_run [file join $cases rm_tg_latch.spice] tg_latch --hold D=0 --hold CLK=0 --hold CLKB=vdd] 3 2
}
test returnmap_master_slave_clock_high {
    expect_crossings [returnmap_run [file join $cases rm_master_slave.spice] master_slave --hold D=0 --hold CLK=vdd --hold CLKB=0] 3 2
}
test returnmap_master_slave_clock_low {
    expect_crossings [returnmap_run [file join $cases rm_master_slave.spice] master_slave --hold D=0 --hold CLK=0 --hold CLKB=vdd] 3 2
}
test returnmap_rail_latch {
    set figures [returnmap_run [file join $cases rm_rail_latch.spice] rail_latch]
    expect_crossings $figures 3 2
}
test returnmap_dead_core_slow_state {
    set folder [file join $build returnmap_dead_core]
    file delete -force $folder
    set output [exec tclsh [file join $root loops gorgeloops.tcl] returnmap [file join $cases rm_dead_core.spice] \
        --subckt dead_core --header [file join $build header_tt_27.spice] --dir $folder --hold VB=0.4 --hold IOUT=1.0 2>@1]
    if {![regexp -line {^stable_crossings = 2$} $output] || ![regexp -line {^crossings = 3$} $output]} {error $output}
    if {[regexp -all -line {^crossing .* slow:} $output] != 1} {error "no single slow crossing: $output"}
}
test returnmap_ring_latch_disagrees {
    if {![catch {returnmap_run [file join $cases rm_ring_latch.spice] ring_latch} message] || ![string match "*disagree*" $message]} {
        error "no error: $message"
    }
}
foreach {name subckt} {rm_tg_latch tg_latch rm_master_slave master_slave rm_rail_latch rail_latch
        rm_dead_core dead_core rm_ring_latch ring_latch} {
    test returnmap_${name}_garbled {
        set handle [open [file join $cases $name.spice]]
        set text [read $handle]
        close $handle
        set garbled [write_case ${name}_garbled.spice [string map {".ends" "XBAD a b\n.ends"} $text]]
        if {![catch {returnmap_run $garbled $subckt} message]} {error "accepted: $message"}
    }
    test returnmap_${name}_missing {
        if {![catch {returnmap_run [file join $build no_such_$name.spice] $subckt} message]} {error "accepted: $message"}
    }
}

# the refined sweep against the full one
proc same_figures {refined full} {
    foreach name {crossings stable_crossings op_v} {
        if {[dict get $refined $name] != [dict get $full $name]} {
            error "$name [dict get $refined $name] refined, [dict get $full $name] full"
        }
    }
    if {abs([dict get $refined gap_mv] - [dict get $full gap_mv]) > 1.0} {
        error "gap_mv [dict get $refined gap_mv] refined, [dict get $full gap_mv] full"
    }
}
test returnmap_refined_as_full_one_node {
    set netlist [file join $root build netlist ref10u.spice]
    set arguments [list --schematic $netlist --hold EN=vdd --hold IOUT=1.0 --design vdd-1.1]
    same_figures [returnmap_run $netlist ref10u {*}$arguments] [returnmap_run $netlist ref10u {*}$arguments --sweep full]
}
test returnmap_refined_as_full_two_nodes {
    set netlist [file join $cases loops_s1_latch.spice]
    same_figures [returnmap_run $netlist s1_latch --hold IOUT=1.0] [returnmap_run $netlist s1_latch --hold IOUT=1.0 --sweep full]
}
test returnmap_sweep_mode_refused {
    if {![catch {returnmap_run [file join $cases rm_rail_latch.spice] rail_latch --sweep coarse} message] || ![string match "*--sweep*" $message]} {
        error "no error: $message"
    }
}

# every option a command takes is in its help
foreach {command options} {
    loops {subckt schematic fixed max-loops}
    graph {subckt schematic fixed max-loops}
    returnmap {subckt schematic fixed max-loops header hold dir design sweep}
} {
    test help_${command}_names_every_option {
        set text [exec tclsh [file join $root loops gorgeloops.tcl] $command --help]
        foreach option $options {
            if {![string match "*--$option *" $text]} {error "--$option missing from the help of $command"}
        }
    }
}
test help_of_an_unknown_command {
    if {![catch {exec tclsh [file join $root loops gorgeloops.tcl] help nosuch 2>@1} message]} {error "accepted: $message"}
}

test returnmap_no_loop_fails {
    if {![catch {returnmap_run [file join $cases loops_mirror.spice] mirror} message] || ![string match "*no positive loop*" $message]} {
        error "no error: $message"
    }
}
test returnmap_three_latches_fail {
    if {![catch {returnmap_run [file join $cases rm_three_latches.spice] three_latches} message] || ![string match "*3 break nodes*" $message]} {
        error "no error: $message"
    }
}
test returnmap_ngspice_failure_fails {
    set header [write_case header_nokit.spice ".lib [file join $build nokit.lib] nokit\n.temp 27\n.param vdd=3.3\n"]
    set code [catch {exec tclsh [file join $root loops gorgeloops.tcl] returnmap [file join $cases loops_diode_latch.spice] \
        --subckt diode_latch --header $header --dir [file join $build returnmap_nokit] 2>@1} output]
    if {!$code || ![string match "*ngspice*" $output]} {error "exit status $code: $output"}
}
test returnmap_hold_needs_a_value {
    if {![catch {returnmap_run [file join $cases loops_diode_latch.spice] diode_latch --hold EN} message] || ![string match "*NET=VALUE*" $message]} {
        error "no error: $message"
    }
}

# the command exits non-zero on a simulator that fails or writes a garbled map
proc with_fake_ngspice {script body} {
    global build env
    set bin [file join $build fakebin]
    file mkdir $bin
    set fake [file join $bin ngspice]
    set handle [open $fake w]
    puts $handle "#!/bin/sh\n$script"
    close $handle
    file attributes $fake -permissions 0755
    set saved $env(PATH)
    set env(PATH) "$bin:$saved"
    set code [catch {uplevel 1 $body} result]
    set env(PATH) $saved
    return -code $code $result
}
proc returnmap_exit {} {
    global root build cases
    return [catch {exec tclsh [file join $root loops gorgeloops.tcl] returnmap [file join $cases loops_diode_latch.spice] \
        --subckt diode_latch --header [file join $build header_tt_27.spice] --dir [file join $build returnmap_fake] 2>@1} output]
}
test returnmap_simulator_exit_fails {
    if {![with_fake_ngspice {echo "fake simulator stopped"; exit 3} {returnmap_exit}]} {error "exit status 0"}
}
test returnmap_garbled_wrdata_fails {
    if {![with_fake_ngspice {printf '0.0 0.5\n0.001 O.5\n0.002 0.5\n' > map.txt} {returnmap_exit}]} {error "exit status 0"}
}
# the map of ref10u without its start-up at a corner and temperature
proc nostartup_map {corner temp name} {
    global build cases tool
    write_header $corner $temp [file join $build header_${corner}_$temp.spice]
    set folder [file join $build $name]
    file delete -force $folder
    return [exec tclsh $tool returnmap [file join $cases ref10u_nostartup.spice] --subckt ref10u \
        --header [file join $build header_${corner}_$temp.spice] --dir $folder --hold EN=vdd --hold IOUT=1.0 --design vdd-1.1 2>@1]
}
test returnmap_ref10u_without_startup_dead_span {
    # at tt, -40 C the dead state runs within a millivolt of the diagonal and
    # counts as a stable state of its own
    set output [nostartup_map tt -40 returnmap_nostartup]
    if {![regexp -line {^stable_crossings = (\d+)$} $output -> stable] || $stable < 2} {error "not two stable states: $output"}
    if {![regexp -line {^dead (\S+) to (\S+) V, largest branch current (\S+) (\S+),} $output -> low high current unit]} {
        error "no dead line: $output"
    }
    set ::nostartup_current [expr {$current * [dict get {uA 1e-6 nA 1e-9 pA 1e-12 fA 1e-15} $unit]}]
    regexp -line {^op_v = (\S+)$} $output -> op
    set ::nostartup_dead [list $low $high $op]
    set ::nostartup_output $output
}
# the dead state is one state, though the map may split it in two spans
test returnmap_ref10u_without_startup_counts_one_dead_state {
    if {![info exists ::nostartup_output]} {error "no map from returnmap_ref10u_without_startup_dead_span"}
    if {![regexp -line {^stable_crossings = 2$} $::nostartup_output] || ![regexp -line {^crossings = 2$} $::nostartup_output]} {
        error [join [regexp -all -inline -line {^(?:dead|one state|crossings|stable_crossings) .*$} $::nostartup_output] {; }]
    }
}
# at fast, -40 C a closed loop with ng and nc at 10 mV stays dead for 20 ms
test returnmap_ref10u_without_startup_fast_cold {
    set output [nostartup_map fast -40 returnmap_nostartup_fast_cold]
    if {![regexp -line {^stable_crossings = (\d+)$} $output -> stable] || $stable < 2} {error "stable_crossings $stable"}
}
test returnmap_ref10u_tt_cold_one_state {
    set netlist [file join $root build netlist ref10u.spice]
    set folder [file join $build returnmap_startup_cold]
    file delete -force $folder
    set output [exec tclsh $tool returnmap $netlist --subckt ref10u --schematic $netlist \
        --header [file join $build header_tt_-40.spice] --dir $folder --hold EN=vdd --hold IOUT=1.0 --design vdd-1.1 2>@1]
    if {![regexp -line {^stable_crossings = 1$} $output] || ![regexp -line {^crossings = 1$} $output] || [regexp -line {^dead } $output]} {
        error "not one state: $output"
    }
}
# the dead span against closed-loop transients of a deck of the test's own,
# with only pg, ng and nc set at the start: from the middle of the span the
# core is still dead after 500 us, and from 200 mV below the operating point
# it runs
test returnmap_dead_span_against_transients {
    if {![info exists ::nostartup_dead]} {error "no dead span from returnmap_ref10u_without_startup_dead_span"}
    lassign $::nostartup_dead low high op
    set folder [file join $build dead_span_transients]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set middle [format %.3f [expr {($low + $high) / 2}]]
    set below [format %.3f [expr {$op - 0.2}]]
    set lines [list "* ref10u without start-up, closed loop from two starts" ".include [file join $build header_tt_-40.spice]" \
        ".include [file join $cases ref10u_nostartup.spice]" "XDUT vdd 0 vdd iout ref10u" "VDD vdd 0 {vdd}" "VOUT iout 0 1.0" \
        ".param start=0" ".ic v(xdut.pg)={start} v(xdut.ng)=0.01 v(xdut.nc)=0.01" ".option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-16 klu" ".control"]
    foreach {name level} [list middle $middle below $below] {
        lappend lines "alterparam start = $level" "reset" "tran 100n 500u 0 500n" "let last = v(xdut.pg)\[length(v(xdut.pg)) - 1\]" \
            "let current = -i(vout)\[length(v(xdut.pg)) - 1\]" "echo \"${name}_end = \$&last\"" "echo \"${name}_current = \$&current\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set log [exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1"]
    foreach name {middle below} {
        if {![regexp -line "^${name}_end = (\\S+)" $log -> pg_end($name)] || ![regexp -line "^${name}_current = (\\S+)" $log -> pg_current($name)]} {
            error "no $name figures: [string range $log end-400 end]"
        }
    }
    puts "      dead span $low to $high V: from $middle V pg ends at $pg_end(middle) V ($pg_current(middle) A),\
        from $below V at $pg_end(below) V ($pg_current(below) A)"
    if {abs($pg_current(middle)) > 1e-9} {error "the core runs at $pg_current(middle) A from $middle V, inside the dead span"}
    if {abs($pg_current(below)) < 5e-6 || abs($pg_end(below) - $op) > 0.01} {
        error "the core did not reach its operating point from $below V: $pg_end(below) V, $pg_current(below) A"
    }
}
# the largest branch current of the dead span against a sweep of the
# test's own over it, on the opened netlist that the tool wrote, upward
# from 2.0 V where the core runs, with a plain source at the gates
test returnmap_dead_current_against_a_sweep {
    if {![info exists ::nostartup_dead]} {error "no dead span from returnmap_ref10u_without_startup_dead_span"}
    lassign $::nostartup_dead low high
    set folder [file join $build dead_span_sweep]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck [list "* ref10u without start-up opened at pg, supply and output current over the dead span" \
        ".include [file join $build header_tt_-40.spice]" ".include [file join $build returnmap_nostartup open.spice]" \
        "XDUT vdd 0 vdd iout gates pg ref10u" "VDD vdd 0 {vdd}" "VOUT iout 0 1.0" "VG gates 0 2.0" "FPG pg 0 VG -1" \
        ".option reltol=1e-5 vntol=1e-8 abstol=1e-16 itl2=200 klu" ".control" "dc vg 2.0 $high 0.001" \
        "let inside = (v(gates) ge $low - 1e-6)" "let supply = abs(i(vdd)) * inside" "let output = abs(i(vout)) * inside" \
        "let top_supply = vecmax(supply)" "let top_output = vecmax(output)" \
        "echo \"supply = \$&top_supply\"" "echo \"output = \$&top_output\"" ".endc" ".end"]
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set log [exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1"]
    if {![regexp -line {^supply = (\S+)} $log -> supply] || ![regexp -line {^output = (\S+)} $log -> output]
            || ![string is double -strict $supply] || ![string is double -strict $output]} {
        error "no current: [string range $log end-400 end]"
    }
    set largest [expr {max($supply, $output)}]
    puts "      largest branch current over $low to $high V: $::nostartup_current A by the tool, $largest A by the sweep"
    if {$largest <= 0 || $::nostartup_current / $largest > 1.5 || $largest / $::nostartup_current > 1.5} {
        error "the tool gives $::nostartup_current A and the sweep $largest A"
    }
}
# the span rules on maps that a fake simulator answers from a case file
proc fake_map {case args} {
    global root build cases
    set folder [file join $build returnmap_[file rootname [file tail $case]]]
    file delete -force $folder
    set script "exec tclsh [file join $root tests fake_ngspice.tcl] [file join $cases $case] \"\$@\""
    return [with_fake_ngspice $script {
        set code [catch {exec tclsh [file join $root loops gorgeloops.tcl] returnmap [file join $cases loops_diode_latch.spice] \
            --subckt diode_latch --header [file join $build header_tt_27.spice] --dir $folder {*}$args 2>@1} output]
        list $code $output
    }]
}
# a copy of a fake case in build/ with one line changed
proc case_variant {case from to} {
    global build cases
    set handle [open [file join $cases $case]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "$case holds no line '$from'"
    }
    set path [file join $build [file rootname $case]_[string map {" " _} $to].tcl]
    set handle [open $path w]
    puts $handle [string map [list $from $to] $text]
    close $handle
    return $path
}
proc fake_figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name: $output"
    }
    return $value
}
test returnmap_dead_span_with_sign_changes_counts_once {
    lassign [fake_map rm_fake_dead_span.tcl] code output
    if {$code} {error $output}
    if {[fake_figure $output crossings] != 2 || [fake_figure $output stable_crossings] != 2} {error $output}
    if {[regexp -all -line {^dead } $output] != 1 || [regexp -all -line {^crossing \S+ V dead:} $output] != 9} {error $output}
}
test returnmap_slow_crossing_counts_once {
    lassign [fake_map rm_fake_slow_crossing.tcl] code output
    if {$code} {error $output}
    if {[fake_figure $output crossings] != 1 || [fake_figure $output stable_crossings] != 1} {error $output}
    if {![regexp -line {^dead 1\.8\d+ to 2\.1\d+ V} $output]} {error $output}
}
test returnmap_multivalued_span_without_crossing {
    lassign [fake_map rm_fake_multivalued.tcl] code output
    if {$code} {error $output}
    if {[fake_figure $output crossings] != 1 || [fake_figure $output stable_crossings] != 1} {error $output}
    if {[regexp -line {^dead } $output] || ![regexp -line {^span part 2\.790 to 3\.350 V live} $output]} {error $output}
}
test returnmap_marked_point_sets_the_gap {
    lassign [fake_map rm_fake_grazing.tcl] code output
    if {$code} {error $output}
    if {[fake_figure $output gap_mv] != 2.00 || [fake_figure $output stable_crossings] != 1} {error $output}
    if {![regexp -line {^marked 1 points of the up sweep} $output]} {error $output}
}
# the 1e12 ohm rule just under and just past 30 pA
foreach {leak dead} {29e-12 1 31e-12 0} {
    test returnmap_span_only_at_1e12_with_$leak {
        lassign [fake_map [case_variant rm_fake_leaky.tcl "set leak 29e-12" "set leak $leak"]] code output
        if {$dead} {
            if {$code || [fake_figure $output stable_crossings] != 2 || ![regexp -line {^dead .*only the 1e12 ohm shunt} $output]} {error $output}
        } elseif {!$code || ![string match "*span 1.980 to 2.527 V cannot be decided*" $output]} {
            error "exit $code: $output"
        }
    }
}
# two dead spans are one state unless a crossing lies between them
foreach {between crossings stable} {0 2 2 1 4 3} {
    test returnmap_two_dead_spans_with_between_$between {
        lassign [fake_map [case_variant rm_fake_two_dead.tcl "set between 0" "set between $between"]] code output
        if {$code || [fake_figure $output crossings] != $crossings || [fake_figure $output stable_crossings] != $stable
                || [regexp -all -line {^dead } $output] != 2} {
            error "exit $code: $output"
        }
    }
}
test returnmap_undecided_span_stops {
    lassign [fake_map rm_fake_undecided.tcl] code output
    if {!$code || ![string match "*cannot decide the span 1.980 to 2.527 V*" $output] || [regexp -line {^stable_crossings} $output]} {
        error "exit $code: $output"
    }
}
foreach marked {0 1} {
    test returnmap_dead_square_of_two_nodes_marked_$marked {
        global root build cases
        set folder [file join $build returnmap_fake_grid]
        file delete -force $folder
        set case [case_variant rm_fake_dead_grid.tcl "set marked 0" "set marked $marked"]
        set script "exec tclsh [file join $root tests fake_ngspice.tcl] $case \"\$@\""
        set output [with_fake_ngspice $script {
            exec tclsh [file join $root loops gorgeloops.tcl] returnmap [file join $cases loops_s1_latch.spice] --subckt s1_latch \
                --header [file join $build header_tt_27.spice] --hold IOUT=1.0 --dir $folder 2>@1
        }]
        if {[fake_figure $output crossings] != 2 || [fake_figure $output stable_crossings] != 2} {error $output}
        if {![regexp -line {^dead 1\.990 to 2\.610 V by 1\.990 to 2\.610 V} $output] || [fake_figure $output gap_mv] != 30.00} {error $output}
        if {$marked != [regexp -line {^marked 900 points of the up sweep, .*: 2\.010 to 2\.590 V by 2\.010 to 2\.590 V$} $output]} {error $output}
    }
}
test returnmap_run_limit {
    set saved $gorgeloops::returnmap::run_limit
    set gorgeloops::returnmap::run_limit 3
    set gorgeloops::returnmap::runs_taken 0
    set folder [file join $build returnmap_run_limit]
    file mkdir $folder
    set code [with_fake_ngspice {echo "Error: fake failure" >&2; exit 1} {
        catch {gorgeloops::returnmap::run_shunted $folder limit.sp {"* deck" ".control" ".endc" ".end"}} message
    }]
    set gorgeloops::returnmap::run_limit $saved
    if {!$code || ![string match "*more than 3 ngspice runs*" $message] || $gorgeloops::returnmap::runs_taken != 4} {
        error "runs $gorgeloops::returnmap::runs_taken: $message"
    }
}

# the span rules one by one
test witness_marks_just_past_its_limit {
    set points [gorgeloops::returnmap::branch_points {{1.0 1.0 999.9991 0 0} {1.02 1.0 999.9989 0 0}} 2]
    if {[lmap point $points {lindex $point 2}] ne {0 1}} {error $points}
}
test branch_current_is_the_largest_either_order {
    foreach row {{1.0 1.0 1000 -3e-12 2e-12} {1.0 1.0 1000 2e-12 -3e-12}} {
        set point [lindex [gorgeloops::returnmap::branch_points [list $row] 2] 0]
        if {[lindex $point 3] != 3e-12} {error "[lindex $point 3] from $row"}
    }
}
test near_runs_at_20_mv_and_1_mv {
    set run [lmap x {1.00 1.01 1.02} {list $x [expr {$x - 0.00099}]}]
    if {[gorgeloops::returnmap::near_runs $run] ne {{1.00 1.02}}} {error "20 mV run not found"}
    set short [lmap x {1.000 1.009 1.019} {list $x [expr {$x - 0.00099}]}]
    if {[gorgeloops::returnmap::near_runs $short] ne {}} {error "19 mV run found"}
    set outside [lmap x {1.00 1.01 1.02} {list $x [expr {$x - 0.00101}]}]
    if {[gorgeloops::returnmap::near_runs $outside] ne {}} {error "a run 1.01 mV off the diagonal found"}
    if {[gorgeloops::returnmap::near_runs [lreverse $run]] ne {{1.00 1.02}}} {error "reversed run not found"}
}
test branch_differences_just_past_1_mv {
    set up {{1.0 0.5} {1.02 0.5}}
    set places [gorgeloops::returnmap::branch_differences $up {{1.0 0.50099} {1.02 0.50101}}]
    if {$places ne {1.02}} {error $places}
    if {[gorgeloops::returnmap::branch_differences {{1.0 0.50099} {1.02 0.50101}} $up] ne {1.02}} {error "other order"}
}
test marked_runs_unsorted {
    set runs [gorgeloops::returnmap::marked_runs {{1.04 0 1} {1.0 0 1} {1.02 0 0} {1.06 0 1}}]
    if {$runs ne {{1.0 1.0} {1.04 1.06}}} {error $runs}
}
test merge_spans_join_and_clamp {
    set spans [gorgeloops::returnmap::merge_spans {{1.0 1.0 up a} {1.04 1.04 down b} {1.10 1.10 up c}} 0.99 2.0]
    if {[llength $spans] != 2} {error $spans}
    lassign $spans first second
    if {[dict get $first low] != 0.99 || abs([dict get $first high] - 1.06) > 1e-9 || [dict get $first branches] ne {down up}} {error $first}
    if {abs([dict get $second low] - 1.08) > 1e-9 || abs([dict get $second high] - 1.12) > 1e-9} {error $second}
}
test span_parts_cut_inside_only {
    set parts [gorgeloops::returnmap::span_parts [dict create low 1.0 high 2.0] {0.5 1.5 1.0 2.0}]
    if {$parts ne {{1.0 1.5} {1.5 2.0}}} {error $parts}
}
test part_starts_keep_the_clearance {
    set places {1.00 1.02 1.04 1.06 1.08 1.10}
    set starts [gorgeloops::returnmap::part_starts {1.0 1.1} $places {1.02}]
    if {$starts ne {1.00 1.06 1.10}} {error $starts}
    set starts [gorgeloops::returnmap::part_starts {1.0 1.1} $places {1.0199}]
    if {$starts ne {1.04 1.08 1.10}} {error "1.0199: $starts"}
    if {[gorgeloops::returnmap::part_starts {1.0 1.03} $places {1.015}] ne {}} {error "starts inside the clearance"}
}
test start_motion_at_1_mv {
    foreach {deltas signs want} {
        {0.000999} {-1} slow {0.001001} {1} with {-0.001001} {1} contrary
        {0.0005 -0.002} {1 -1} with {0.0005 -0.002} {1 1} contrary
    } {
        if {[set found [gorgeloops::returnmap::start_motion $deltas $signs]] ne $want} {error "$deltas $signs: $found"}
    }
}
test part_verdict_ends_either_way {
    set toward {{1.0 up 0.002 0.01} {1.2 up -0.002 -0.01}}
    if {[lindex [gorgeloops::returnmap::part_verdict $toward] 0] ne "dead"} {error "ends toward each other live"}
    set apart {{1.0 up -0.002 -0.01} {1.2 up 0.002 0.01}}
    if {[lindex [gorgeloops::returnmap::part_verdict $apart] 0] ne "live"} {error "ends apart dead"}
    set slow {{1.0 up -0.002 -0.01} {1.1 down 0.0 -0.01} {1.2 up -0.002 -0.01}}
    if {[lindex [gorgeloops::returnmap::part_verdict $slow] 0] ne "dead"} {error "a slow start live"}
}
test marked_points_add_no_sign_change_and_lower_the_gap {
    set points {}
    foreach x {0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.20 1.30 1.40 1.50} {
        lappend points [list $x [expr {1.0 + 0.5 * ($x - 1.0)}] 0]
    }
    lappend points {1.45 1.451 1}
    lassign [gorgeloops::returnmap::map_crossings $points] crossings
    if {[llength $crossings] != 1} {error "crossings $crossings"}
    set gap [gorgeloops::returnmap::map_gap $points {1.0} {}]
    if {abs($gap - 0.001) > 1e-9} {error "gap $gap"}
    set gap [gorgeloops::returnmap::map_gap $points {1.0} {{1.40 1.45}}]
    if {abs($gap - 0.025) > 1e-6} {error "gap outside the excluded range $gap"}
}
test sweep_read_garbled_and_missing {
    set path [write_case sweep_garbled.txt "0 1.0 2.0\n0.02 1.0 x\n"]
    if {![catch {gorgeloops::returnmap::sweep_read $path 2 1} message] || ![string match *unparsed* $message]} {error "no error: $message"}
    if {![catch {gorgeloops::returnmap::sweep_read [file join $build no_such_sweep.txt] 2 1}]} {error "no error"}
}
test grid_flat_either_node {
    foreach {expression2 want} {{0.5 * $x2} {} {1.0 + 0.009 * $x2} 2} {
        set points {}
        for {set row 0} {$row <= 10} {incr row} {
            set x2 [expr {$row * 0.02}]
            for {set step 0} {$step <= 10} {incr step} {
                set x1 [expr {$step * 0.002}]
                lappend points [list $x1 $row [expr {0.3 * $x1}] [expr $expression2]]
            }
        }
        if {[set flat [gorgeloops::returnmap::grid_flat $points 0.02]] ne $want} {error "flat nodes '$flat' for $expression2"}
    }
    set points {}
    for {set row 0} {$row <= 10} {incr row} {
        for {set step 0} {$step <= 10} {incr step} {
            lappend points [list [expr {$step * 0.002}] $row 1.0 [expr {0.5 * $row * 0.02}]]
        }
    }
    if {[set flat [gorgeloops::returnmap::grid_flat $points 0.02]] ne 1} {error "flat nodes '$flat' for a flat first map"}
}
