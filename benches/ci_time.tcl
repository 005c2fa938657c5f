#!/usr/bin/env tclsh
# ci_time.tcl: the time of each sign-off check and bench of the last runs, from
# build/signoff/CONFIG/report.json and the run folders; run from the project's root
# A run's time is from its deck or header being written to its log's last write.
# Runs go in parallel, so the sums are busy minutes of one core, not wall time.

package require json

proc fail {message} {
    puts stderr "ci_time.tcl: $message"
    exit 1
}

set configs [lrange $argv 0 end]
if {![llength $configs]} {
    fail "usage: ci_time.tcl CONFIG ..."
}

set total_runs 0
set total_seconds 0.0
foreach config $configs {
    set report [file join build signoff $config report.json]
    if {[catch {open $report} handle]} {
        fail "no $report"
    }
    if {[catch {::json::json2dict [read $handle]} data]} {
        fail "$report is not JSON"
    }
    close $handle
    if {![dict exists $data checks]} {
        fail "$report has no checks"
    }
    dict for {check body} [dict get $data checks] {
        if {![dict exists $body seconds]} {
            fail "$report: check $check has no seconds"
        }
        puts [format "check %-10s %-8s %8.1f s" $config $check [dict get $body seconds]]
    }

    foreach folder [lsort [glob -nocomplain -type d [file join build signoff $config spec *]]] {
        set runs 0
        set seconds 0.0
        set sampled 0
        set sampled_seconds 0.0
        foreach run [glob -nocomplain -type d [file join $folder *]] {
            set start ""
            set end ""
            foreach name {run.sp header.spice} {
                if {[file exists [file join $run $name]]} {
                    set start [file mtime [file join $run $name]]
                    break
                }
            }
            foreach name {run.log command.log} {
                if {[file exists [file join $run $name]]} {
                    set end [file mtime [file join $run $name]]
                    break
                }
            }
            if {$start eq "" || $end eq ""} {
                fail "$run has no deck or no log"
            }
            incr runs
            set seconds [expr {$seconds + $end - $start}]
            if {[string match *_sample_* [file tail $run]]} {
                incr sampled
                set sampled_seconds [expr {$sampled_seconds + $end - $start}]
            }
        }
        puts [format "bench %-10s %-10s %4d runs %8.1f s, of which %4d mismatch runs %8.1f s" \
            $config [file tail $folder] $runs $seconds $sampled $sampled_seconds]
        incr total_runs $runs
        set total_seconds [expr {$total_seconds + $seconds}]
    }
}
puts [format "benches %d runs %.1f min" $total_runs [expr {$total_seconds / 60}]]
