#!/usr/bin/env tclsh
# start-up study of ref10u without its start-up, outside CI: at the three locked
# corners and three temperatures, the supply-ramp bench and the return map
# run from the project's root after make schematics; results in build/study/nostartup/

set root [pwd]
source [file join $root benches ref10u header.tcl]

proc fail {message} {
    puts stderr "study.tcl: $message"
    exit 1
}

set netlist [file join $root build netlist ref10u.spice]
if {![file exists $netlist]} {
    fail "no $netlist, run make schematics first"
}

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

set base [file join $root build study nostartup]
file delete -force $base
file mkdir $base
set copy [file join $base ref10u_nostartup.spice]
exec tclsh [file join $root tests cases nostartup.tcl] $netlist $copy
set ramp [deck_body [file join $root benches ref10u ramp.sp]]

set jobs {}
set points {}
foreach corner {tt slow fast} {
    foreach temperature {-40 27 125} {
        set folder [file join $base ${corner}_$temperature]
        file mkdir $folder
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        write_header $corner $temperature [file join $folder header.spice]
        set handle [open [file join $folder run.sp] w]
        puts $handle "* ref10u without start-up, supply ramp at $corner, $temperature C"
        puts $handle ".include header.spice"
        puts $handle ".include ../ref10u_nostartup.spice"
        puts $handle $ramp
        puts $handle ".end"
        close $handle
        lappend jobs "(cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1;\
            tclsh '$root/loops/gorgeloops.tcl' returnmap '$copy' --subckt ref10u --header header.spice\
            --hold EN=vdd --hold IOUT=1.0 --design vdd-1.1 --dir map > returnmap.txt 2>&1)"
        lappend points [list $corner $temperature $folder]
    }
}
exec sh -c "[join $jobs { & }] & wait"

set summary [open [file join $base summary.txt] w]
set status 0
foreach point $points {
    lassign $point corner temperature folder
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    set handle [open [file join $folder returnmap.txt]]
    set map [read $handle]
    close $handle
    if {![regexp -line {^settle_us = (\S+)} $log -> settle] || ![regexp -line {^iout_end_ua = (\S+)} $log -> final]} {
        set line "$corner $temperature C: the ramp printed no figures"
        set status 1
    } elseif {![regexp -line {^stable_crossings = (\S+)} $map -> stable] || ![regexp -line {^crossings = (\S+)} $map -> crossings]
            || ![regexp -line {^gap_mv = (\S+)} $map -> gap] || ![regexp -line {^ngspice runs = (\S+)} $map -> runs]} {
        set line "$corner $temperature C: the return map failed: [string trim $map]"
        set status 1
    } else {
        set state [expr {$final < 1 ? "stays dead" : "starts"}]
        set dead [join [lmap item [regexp -all -inline -line {^dead [^,]*, largest branch current [^,]*} $map] {string range $item 5 end}] {; }]
        set line "$corner $temperature C: ramp iout_end_ua $final ($state); map crossings $crossings, stable $stable,\
            dead [expr {$dead eq "" ? "none" : $dead}], gap_mv $gap, $runs ngspice runs"
    }
    puts $line
    puts $summary $line
}
close $summary
exit $status
