# Tobiq into a sampling ADC after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]

    # drive 200 mV rms at OUT, as the distortion bench does
    set amplitude [::tobiq::full_scale_input $result]
    ::tobiq::run_deck sampled "Tobiq into a sampling ADC at trim step $n" \
        [join [list [::tobiq::fixture $n ramp "VSIG sig vref SIN(0 $amplitude 20k)" sampled] ".option method=gear reltol=1e-4"] \n] \
        [list "tran 100n 2.11m 0 100n uic" "write sampled.raw v(adc) v(in)"] sampled.raw
    set plot [::spice::plot sampled.raw]
    set times [::raw::vector $plot time]

    # read each held sample in the middle of its hold phase, over two windows of ten periods, two periods apart
    set windows {}
    foreach start {1.0e-3 1.6e-3} {
        set sampleTimes {}
        set samples {}
        for {set k 0} {$k <= 200} {incr k} {
            set t [expr {$start + $k * 2.5e-6}]
            lappend sampleTimes $t
            lappend samples [::measure::Sample $times [::raw::vector $plot v(adc)] [expr {$t + 1.875e-6}]]
        }
        set figures [::measure::thd $sampleTimes $samples 20e3 $start 10]
        set input [::measure::tone $times [::raw::vector $plot v(in)] 20e3 20e3 $start 10]
        dict set figures gain_db [::measure::db [expr {[dict get $figures fundamental] / $input}]]
        lappend windows $figures
    }
    lassign $windows early figures
    puts [format "sampled: THD %.2f dB from 1.0 ms, %.2f dB from 1.6 ms" [dict get $early thd_db] [dict get $figures thd_db]]
    ::tobiq::figure thd_early_db [dict get $early thd_db]
    ::tobiq::figure gain_db [dict get $figures gain_db]
    ::tobiq::figure thd_db [dict get $figures thd_db]
    if {abs([dict get $figures thd_db] - [dict get $early thd_db]) > 1.0} {
        error "THD of the samples moved by more than 1 dB between the windows, so the output has not settled"
    }
}
