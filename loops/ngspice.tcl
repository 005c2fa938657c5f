namespace eval gorgeloops::ngspice {}

# one ngspice run of deck in folder, with the kit's .spiceinit beside it
# where the sign-off command gives none; returns the log's text, or an
# error that quotes the first ngspice error line
proc gorgeloops::ngspice::run {folder deck} {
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
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$|timestep too small.*$|simulation\(s\) aborted.*$|no such command.*$|unable to open.*$} "$text\n$messages" found]} {
        error "ngspice failed in [file join $folder $deck]: [string trim $found]"
    }
    if {$code} {
        error "ngspice exited with an error in [file join $folder $deck], see $log and $errors"
    }
    return $text
}
