# Supply power measurement on known loads

source [file join [file dirname [info script]] common.tcl]

# Return the power that the power bench's measurement reads for a resistor load.
proc power_of {load} {
    set folder [run_case power_resistor.sp [list @ROOT@ $::root @LOAD@ $load]]
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^power_uw\s*=\s*(\S+)} $log -> power]} {
        error "no power_uw in the log"
    }
    return $power
}

test power-resistor {a 60k load at 1.8 V draws 54 uW, and the bench's own 10k is not counted} -body {
    near [power_of 60k] 54.0 0.001
} -result 1

test power-double-load {twice the resistance reads half the power} -body {
    near [power_of 120k] 27.0 0.001
} -result 1
