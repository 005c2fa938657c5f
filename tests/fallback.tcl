# tests of the ref10u benches' operating-point strategies; sourced by all.tcl

source [file join $root benches ref10u fallback.tcl]
source [file join $root benches ref10u header.tcl]
set fallback_cases [file join $root tests cases]
set fallback_netlist [file join $root build netlist ref10u.spice]

# the driver as a command; returns {code output}
proc fallback_run {bench header netlist name} {
    global root build
    set folder [file join $build fallback $name]
    file delete -force $folder
    set code [catch {exec tclsh [file join $root benches ref10u fallback.tcl] $bench \
        --header $header --netlist $netlist --dir $folder 2>@1} output]
    return [list $code $output]
}
proc fallback_forced {bench strategy header netlist name} {
    global root build
    set folder [file join $build fallback $name]
    file delete -force $folder
    set code [catch {exec tclsh [file join $root tests fallback_force.tcl] $bench $strategy \
        $header $netlist $folder 2>@1} output]
    if {$code} {error "strategy $strategy of $bench: [string range $output end-300 end]"}
    return $output
}
proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: [string range $output 0 400]"
    }
    return $value
}

# min and max of a row of the locked limits
proc row_limits {path row} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "name = \"$row\"" $text]
    if {$start < 0} {
        error "no row $row in $path"
    }
    set end [string first "\[\[spec\]\]" $text $start]
    set block [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    if {![regexp -line {^min = (\S+)$} $block -> low] || ![regexp -line {^max = (\S+)$} $block -> high]} {
        error "row $row has no min and max"
    }
    return [list $low $high]
}

set fallback_header_tt [file join $build fallback_tt_27.spice]
file mkdir [file join $build fallback]
write_header tt 27 $fallback_header_tt

# choosing among the strategies' results
set running_figures {iout_ua 9.9 iout_low_ua 9.9 iout_high_ua 9.9}
set dead_figures {iout_ua 2e-5 iout_low_ua 2e-5 iout_high_ua 2e-5}
test fallback_dead_then_running {
    set chosen [fallback::choose dc [list [list written converged $dead_figures] [list opiter converged $running_figures]]]
    if {[lrange $chosen 0 1] ne {opiter running}} {error "chose $chosen"}
}
test fallback_running_then_dead {
    set chosen [fallback::choose dc [list [list written converged $running_figures] [list opiter converged $dead_figures]]]
    if {[lrange $chosen 0 1] ne {written running}} {error "chose $chosen"}
}
test fallback_failed_then_dead {
    set chosen [fallback::choose dc [list {written failed {Error: no convergence}} [list opiter converged $dead_figures] \
        [list free converged $dead_figures]]]
    if {[lrange $chosen 0 1] ne {opiter dead}} {error "chose $chosen"}
}
test fallback_just_under_running {
    set chosen [fallback::choose dc [list [list written converged {iout_ua 9.9 iout_low_ua 0.999 iout_high_ua 9.9}]]]
    if {[lindex $chosen 1] ne "dead"} {error "chose $chosen"}
}
test fallback_just_over_running {
    set chosen [fallback::choose dc [list [list written converged {iout_ua 9.9 iout_low_ua 1.001 iout_high_ua 9.9}]]]
    if {[lindex $chosen 1] ne "running"} {error "chose $chosen"}
}
test fallback_missing_running_figure {
    if {![catch {fallback::choose dc [list [list written converged {iout_ua 9.9}]]} message]} {error "chose without iout_low_ua"}
    if {![string match *iout_low_ua* $message]} {error "refused without naming it: $message"}
}
test fallback_every_strategy_failed {
    if {![catch {fallback::choose pd {{written failed {Error: a}} {opiter failed {Error: b}}}} message]} {error "chose one"}
    if {![string match "*written: Error: a*opiter: Error: b*" $message]} {error "message $message"}
}
test fallback_unjudged_bench_takes_the_first {
    set chosen [fallback::choose pd {{written failed {Error: a}} {opiter converged {idd_ua 1e-6}} {ramp converged {idd_ua 2e-6}}}]
    if {[lindex $chosen 0] ne "opiter"} {error "chose $chosen"}
}
test fallback_garbled_figure {
    if {![catch {fallback::figures "iout_ua = 9.9\nidd_ua = nine"}]} {error "read a garbled figure"}
    if {![catch {fallback::figures "iout_ua = nan"}]} {error "read nan as a figure"}
}
test fallback_figures_read {
    set figures [fallback::figures "Circuit: a deck\niout_ua = 9.90472\nidd_ua = 2.90739E-06\n"]
    if {$figures ne {iout_ua 9.90472 idd_ua 2.90739E-06}} {error "read $figures"}
}
test fallback_ramp_state_garbled {
    if {![catch {fallback::last_row [file join $fallback_cases fallback_garbled_state.txt]} message]} {error "read it"}
    if {![string match *nan* $message]} {error "refused without naming it: $message"}
}
test fallback_ramp_state_missing {
    if {![catch {fallback::last_row [file join $fallback_cases no_such_state.txt]}]} {error "read it"}
}
test fallback_deck_without_control {
    if {![catch {fallback::read_deck [file join $fallback_cases fallback_no_control.sp]} message]} {error "read it"}
    if {![string match *.control* $message]} {error "refused without saying why: $message"}
}
test fallback_unknown_bench {
    lassign [fallback_run nosuch $fallback_header_tt $fallback_netlist unknown] code output
    if {!$code || ![string match "*no bench nosuch*" $output]} {error "ran: $output"}
}
test fallback_missing_netlist {
    lassign [fallback_run dc $fallback_header_tt [file join $build no_such.spice] missing] code output
    if {!$code || [regexp -line {^iout_ua = } $output]} {error "ran: $output"}
}

# the strategies with ngspice
test fallback_every_strategy_fails_prints_nothing {
    lassign [fallback_run dc $fallback_header_tt [file join $fallback_cases fallback_unsolvable.spice] unsolvable] code output
    if {!$code} {error "exit 0: $output"}
    if {[regexp -line {^[a-z_0-9]+ = } $output]} {error "printed a figure: $output"}
    if {![regexp -line {^Error: .*every strategy failed} $output]} {error "no error line: $output"}
}
test fallback_transient_every_strategy_fails {
    lassign [fallback_run ramp $fallback_header_tt [file join $fallback_cases fallback_unsolvable.spice] unsolvable_ramp] code output
    if {!$code || [regexp -line {^[a-z_0-9]+ = } $output]} {error "printed: $output"}
}
test fallback_dead_everywhere_prints_the_dead_core {
    lassign [fallback_run dc $fallback_header_tt [file join $fallback_cases fallback_dead.spice] dead] code output
    if {$code} {error $output}
    if {![regexp -line {^strategy written .* served, core dead$} $output]} {error "not the first dead strategy: $output"}
    foreach strategy {opiter free ramp} {
        if {![regexp -line "^strategy $strategy .*found the dead core$" $output]} {error "$strategy not tried: $output"}
    }
    set current [printed $output iout_ua]
    if {abs($current - 0.001) > 1e-6} {error "iout_ua $current, not 1 nA"}
}

# each strategy alone against the deck as written, at tt, 27 C
foreach {bench figure strategies tolerance} {
    dc iout_ua {opiter free ramp} 1e-4
    line sens_pct_per_v {opiter free ramp} 1e-3
    pd idd_ua {opiter ramp} 1e-3
    ramp iout_end_ua {uic} 1e-3
    enable iout_end_ua {ramp} 1e-3
} {
    set written [fallback_forced $bench written $fallback_header_tt $fallback_netlist ${bench}_written]
    foreach strategy $strategies {
        test fallback_${bench}_${strategy}_as_written [list apply {{bench figure strategy tolerance written} {
            global fallback_header_tt fallback_netlist
            set output [fallback_forced $bench $strategy $fallback_header_tt $fallback_netlist ${bench}_$strategy]
            set reference [printed $written $figure]
            set value [printed $output $figure]
            if {abs($value - $reference) > $tolerance * abs($reference)} {
                error "$figure $value under $strategy, $reference as written"
            }
        }} $bench $figure $strategy $tolerance $written]
    }
}

# the review samples, each at its row: bench corner temperature seed row
proc review_samples {path} {
    if {![file exists $path]} {
        error "no samples file $path"
    }
    set handle [open $path]
    set samples {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5 || [lindex $line 0] ni {dc line pd ramp enable returnmap}
            || ![string is double -strict [lindex $line 2]] || ![string is entier -strict [lindex $line 3]]} {
            close $handle
            error "unparsed line in $path: $line"
        }
        lappend samples $line
    }
    close $handle
    return $samples
}

# the return map's options as the sign-off configuration gives them
proc returnmap_options {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^command = "tclsh loops/gorgeloops.tcl returnmap (.*)"$} $text -> options]} {
        error "$path runs no return map"
    }
    return $options
}

proc review_sample_figure {bench corner temp seed} {
    global root build fallback_netlist
    set name ${bench}_${corner}_${temp}_$seed
    set header [file join $build fallback $name.spice]
    write_header $corner $temp $header $seed
    if {$bench eq "returnmap"} {
        set folder [file join $build fallback $name]
        file delete -force $folder
        set code [catch {exec tclsh [file join $root loops gorgeloops.tcl] returnmap $fallback_netlist \
            {*}[returnmap_options [file join $root signoff ref10u.toml]] --header $header --dir $folder 2>@1} output]
        if {$code} {error "return map failed: [string range $output end-300 end]"}
        return [printed $output stable_crossings]
    }
    lassign [fallback_run $bench $header $fallback_netlist $name] code output
    if {$code} {error $output}
    if {[regexp -line {^strategy written .* served} $output]} {error "the written strategy served: $output"}
    return [printed $output iout_ua]
}

test review_samples_garbled {
    if {![catch {review_samples [file join $fallback_cases fallback_no_control.sp]}]} {error "read it"}
}
test review_samples_missing {
    if {![catch {review_samples [file join $fallback_cases no_such_samples.txt]}]} {error "read it"}
}
foreach sample [review_samples [file join $fallback_cases review_samples.txt]] {
    lassign $sample bench corner temp seed row
    test review_sample_${bench}_${corner}_${temp}_$seed [list apply {{bench corner temp seed row} {
        global root
        lassign [row_limits [file join $root signoff ref10u.limits.toml] $row] low high
        set value [review_sample_figure $bench $corner $temp $seed]
        if {$value < $low || $value > $high} {error "$row: $value outside $low to $high"}
    }} $bench $corner $temp $seed $row]
}

# the netlist of the static benches, without its capacitors
test without_capacitors_keeps_the_rest {
    set path [fallback::without_capacitors [file join $fallback_cases capacitors.spice] [file join $build capacitors_static.spice]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line -nocase {^c} $text] || [string match "*m=1*" $text]} {error "a capacitor is left: $text"}
    foreach kept {"X1 a b c VSS sg13_hv_nmos w=1u" "+ l=1u" "R1 c VSS 1k" ".subckt capcell" ".ends"} {
        if {[string first $kept $text] < 0} {error "'$kept' is gone: $text"}
    }
}
test without_capacitors_missing_netlist {
    if {![catch {fallback::without_capacitors [file join $build no_such.spice] [file join $build none_static.spice]}]} {
        error "accepted"
    }
}
