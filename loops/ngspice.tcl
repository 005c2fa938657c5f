namespace eval gorgeloops::ngspice {}

# one ngspice run of deck in folder, with the kit's .spiceinit beside it
# where the sign-off command gives none; returns the log's text, or an
# error that quotes the first ngspice error line.  With aborts, the lines
# of a dc sweep that stopped at a point it could not solve are no error,
# and the caller finds the sweep short.
proc gorgeloops::ngspice::run {folder deck {aborts 0}} {
    set log [file rootname $deck].log
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file exists [file join $folder .spiceinit]]} {
            file copy -force $init [file join $folder .spiceinit]
            set handle [open [file join $folder .spiceinit] a]
            puts $handle "set num_threads=1"
            close $handle
        }
        set ::env(PDK) ihp-sg13g2
    }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    # ngspice's notes go to standard error, which in one file with the
    # printed figures split a figure's line in two
    set errors [file rootname $deck].err
    set code [catch {exec ngspice -b $deck > $log 2> $errors}]
    cd $here
    set handle [open [file join $folder $log]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder $errors]]
    set messages [read $handle]
    close $handle
    set output "$text\n$messages"
    if {$aborts} {
        regsub -all -line -nocase {^\s*(error: the operating point could not be simulated successfully\.|any of the following steps may fail.*|doanalyses:.*|dc simulation\(s\) aborted|warning from checkvalid: .*|error: incomplete or empty netlist|\s*or no ".plot", ".print", or ".fourier" lines in batch mode;|no simulations run!)\s*$} $output {} output
    }
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$|timestep too small.*$|simulation\(s\) aborted.*$|no such command.*$|unable to open.*$} $output found]} {
        error "ngspice failed in [file join $folder $deck]: [string trim $found]"
    }
    if {$code && !($aborts && [regexp -line -nocase {^\s*dc simulation\(s\) aborted\s*$} "$text\n$messages"])} {
        error "ngspice exited with an error in [file join $folder $deck], see $log and $errors"
    }
    return $text
}
