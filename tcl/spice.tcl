# ngspice runs for command benches

namespace eval ::spice {
    variable runs 0
}

# Value of a signoff environment variable, which every command bench needs.
proc ::spice::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq {}} {
        error "SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# Run one deck in the bench's folder. The deck's text must write its results
# with ngspice's write command to the raw files it names. Returns the log.
# A non-zero exit, an error line or a missing raw file is an error.
proc ::spice::run {name text raws} {
    variable runs
    set folder [env DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    foreach raw $raws {
        file delete -force [file join $folder $raw]
    }
    set channel [open $deck w]
    puts $channel $text
    close $channel

    incr runs
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b $name.sp >& $name.log} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice could not run $deck: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck (exit [lindex [dict get $options -errorcode] 2]); see $log"
    }
    # Refuse ngspice's fallback to a transient operating point. It runs for
    # 10 us only, far short of the filter's settling, so it is no DC solution.
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open|undefined parameter|could not find a valid modelname|transient op started} $line]} {
            error "ngspice reported '[string trim $line]' on $deck; see $log"
        }
    }
    foreach raw $raws {
        if {![file exists [file join $folder $raw]]} {
            error "ngspice wrote no [file join $folder $raw]; see $log"
        }
    }
    return $output
}

# Read a raw file that a run wrote in the bench's folder.
proc ::spice::plot {raw {pattern *}} {
    ::raw::plot [::raw::read [file join [env DIR] $raw]] $pattern
}

# Magnitude of a complex vector, optionally divided by another.
proc ::spice::magnitude {numerator {denominator {}}} {
    if {$denominator eq {}} {
        return [lmap value $numerator {::measure::cabs $value}]
    }
    lmap a $numerator b $denominator {::measure::cabs [::measure::cdiv $a $b]}
}

# Real parts of a vector, which ngspice stores complex in an AC plot.
proc ::spice::real {vector} {
    lmap value $vector {lindex $value 0}
}
