# Shared test set-up

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {rawfile measure trim spice} {
    source [file join $root tcl $library.tcl]
}

# Check that a figure lies within a relative tolerance of its true value.
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Run a deck from tests/cases with ngspice in a fresh folder, and return it.
proc run_case {deck {edits {}}} {
    set folder [file join [::tcltest::temporaryDirectory] [file rootname $deck]-[incr ::case_runs]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root tests cases $deck]]
    set text [string map $edits [read $channel]]
    close $channel
    set channel [open [file join $folder $deck] w]
    puts $channel $text
    close $channel
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec -ignorestderr ngspice -b $deck >& run.log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    return $folder
}
set case_runs 0
