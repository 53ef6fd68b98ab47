# Tobiq band selection in a transient after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]

    # three tones of 50 mV at f0/4, f0 and 4 f0, in series from the mid-supply source
    set tones "VLOW sig_low vref SIN(0 50m 5k)\nVMIDBAND sig_mid sig_low SIN(0 50m 20k)\nVHIGH sig sig_mid SIN(0 50m 80k)"
    ::tobiq::run_deck band "Tobiq band selection at trim step $n" \
        [join [list [::tobiq::fixture $n ramp $tones] ".option method=gear"] \n] \
        [list "tran 100n 1.4m 0 100n uic" "write band.raw v(out) v(in)"] band.raw

    # measure each tone over four periods of the lowest, after 0.6 ms of settling
    set plot [::spice::plot band.raw]
    set times [::raw::vector $plot time]
    set gains {}
    foreach frequency {5e3 20e3 80e3} {
        set out [::measure::tone $times [::raw::vector $plot v(out)] $frequency 5e3 0.6e-3 4]
        set in [::measure::tone $times [::raw::vector $plot v(in)] $frequency 5e3 0.6e-3 4]
        lappend gains [expr {$out / $in}]
    }
    lassign $gains low centre high
    ::tobiq::figure gain_low_db [::measure::db $low]
    ::tobiq::figure gain_centre_db [::measure::db $centre]
    ::tobiq::figure gain_high_db [::measure::db $high]
    ::tobiq::figure sel_db [::measure::db [expr {$centre / max($low, $high)}]]
}
