#!/usr/bin/env tclsh
# start-up study of ref10u outside CI, at the three locked corners and three temperatures
#   study.tcl map        return map opened at the gate of the PMOS mirror, start-up included
#   study.tcl nostartup  supply-ramp bench with the start-up branch removed
# run from the project's root after make schematics; results in build/study/KIND/

set root [pwd]
source [file join $root benches ref10u mapgap.tcl]

proc fail {message} {
    puts stderr "study.tcl: $message"
    exit 1
}

set kind [lindex $argv 0]
if {[llength $argv] != 1 || $kind ni {map nostartup}} {
    fail "usage: study.tcl map|nostartup"
}
set netlist [file join $root build netlist ref10u.spice]
if {![file exists $netlist]} {
    fail "no $netlist, run make schematics first"
}

# name process vdd res, cap and hbt
set corners {
    tt tt 3.3 typ
    slow ss 3.0 wcs
    fast ff 3.6 bcs
}
set temperatures {-40 27 125}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

# a bench deck with its own includes written out
proc deck_body {path} {
    set handle [open $path]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set body {}
    foreach line $lines {
        if {[regexp {^\.include (\S+)$} $line -> name]} {
            set inner [open [file join [file dirname $path] $name]]
            lappend body [read $inner]
            close $inner
        } else {
            lappend body $line
        }
    }
    return [join $body \n]
}

if {$kind eq "map"} {
    set variant open
    set bench [file join $root benches ref10u map_open.sp]
} else {
    set variant nostartup
    set bench [file join $root benches ref10u ramp.sp]
}
set base [file join $root build study $kind]
file delete -force $base
file mkdir $base
exec tclsh [file join $root benches ref10u variant.tcl] $variant $netlist [file join $base ref10u_$variant.spice]

set jobs {}
set points {}
foreach {name process vdd passive} $corners {
    foreach temperature $temperatures {
        set folder [file join $base ${name}_$temperature]
        file mkdir $folder
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set handle [open [file join $folder run.sp] w]
        puts $handle "* ref10u $kind study at $name, $temperature C"
        foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_$passive CAP cap_$passive HBT hbt_$passive DIO dio_$process] {
            puts $handle ".lib $models/corner$file.lib $section"
        }
        puts $handle ".temp $temperature"
        puts $handle ".param vdd=$vdd"
        puts $handle ".include ../ref10u_$variant.spice"
        puts $handle [deck_body $bench]
        puts $handle ".end"
        close $handle
        lappend jobs "(cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1)"
        lappend points [list $name $temperature $folder]
    }
}
exec sh -c "[join $jobs { & }] & wait"

set summary [open [file join $base summary.txt] w]
set status 0
foreach point $points {
    lassign $point name temperature folder
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^\s*(Error.*)$} $log -> message]} {
        set line "$name $temperature C: ngspice failed: $message"
        set status 1
    } elseif {$kind eq "map"} {
        if {[catch {map_judge [map_read [file join $folder map.txt]]} result]} {
            set line "$name $temperature C: $result"
            set status 1
        } else {
            set places {}
            foreach crossing [dict get $result crossings] {
                lappend places [format "%.4f V (slope %.3f)" {*}$crossing]
            }
            set line [format "%s %s C: crossings %d at %s, stable %d, gap_mv %.2f" $name $temperature \
                [llength [dict get $result crossings]] [join $places {, }] [dict get $result stable] [dict get $result gap_mv]]
        }
    } else {
        regexp -line {^settle_us = (\S+)} $log -> settle
        regexp -line {^iout_end_ua = (\S+)} $log -> final
        if {![info exists settle] || ![info exists final]} {
            set line "$name $temperature C: no figures"
            set status 1
        } else {
            set state [expr {$final < 1 ? "stays dead" : "starts"}]
            set line "$name $temperature C: iout_end_ua $final, settle_us $settle, $state"
        }
        unset -nocomplain settle final
    }
    puts $line
    puts $summary $line
}
close $summary
exit $status
