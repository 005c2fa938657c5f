#!/usr/bin/env tclsh
# benchmark netlists for the loop tool, written into the folder given

if {[llength $argv] != 1} {
    puts stderr "usage: bench_netlists.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
file mkdir $folder

# cascoded beta multiplier with start-up, twelve devices
# Cell nets take a single underscore before the cell number, because the tool
# merges every NET__N into NET.
set beta {
XMN1_@ na_@ na_@ VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMN2_@ nb_@ na_@ ns_@ VSS sg13_hv_nmos w=16u l=2u ng=8 m=1
XMN3_@ xa_@ xa_@ na_@ VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMN4_@ xb_@ xa_@ nb_@ VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMP1_@ pa_@ pb_@ VDD VDD sg13_hv_pmos w=6u l=2u ng=2 m=1
XMP2_@ pb_@ pb_@ VDD VDD sg13_hv_pmos w=6u l=2u ng=2 m=1
XMP3_@ xa_@ xb_@ pa_@ VDD sg13_hv_pmos w=6u l=1u ng=2 m=1
XMP4_@ xb_@ xb_@ pb_@ VDD sg13_hv_pmos w=6u l=1u ng=2 m=1
XR1_@ ns_@ VSS VSS rppd w=0.5u l=20u b=0 m=1
XMS1_@ st_@ VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMS2_@ st_@ na_@ VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMS3_@ xb_@ st_@ na_@ VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
}

# one stage of an NMOS and a PMOS mirror, feeding the next stage
set stage {
XMNA_@ n_@ n_@ VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMNB_@ p_@ n_@ VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMPA_@ p_@ p_@ VDD VDD sg13_hv_pmos w=6u l=2u ng=2 m=1
XMPB_@ n_+ p_@ VDD VDD sg13_hv_pmos w=6u l=2u ng=2 m=1
}

proc write_netlist {path name title body} {
    set handle [open $path w]
    puts $handle "* $name: $title"
    puts $handle ".subckt $name VDD VSS"
    puts -nonewline $handle $body
    puts $handle ".ends"
    close $handle
}

foreach {name cells} {beta_1k 83 beta_10k 833} {
    set body {}
    for {set k 1} {$k <= $cells} {incr k} {
        append body [string trimleft [string map [list @ $k] $beta]]
    }
    write_netlist [file join $folder $name.spice] $name \
        "$cells cascoded beta multipliers with start-up on shared supplies" $body
}

foreach {name stages} {chain_1k 250 chain_10k 2500} {
    set body "XR0 VDD n_1 VSS rppd w=0.5u l=20u b=0 m=1\n"
    for {set k 1} {$k <= $stages} {incr k} {
        append body [string trimleft [string map [list @ $k + [expr {$k + 1}]] $stage]]
    }
    write_netlist [file join $folder $name.spice] $name \
        "$stages stages of NMOS and PMOS mirrors in cascade, fed by one resistor" $body
}
