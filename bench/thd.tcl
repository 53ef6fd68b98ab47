# Tobiq distortion at 20 kHz after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]

    # drive 200 mV rms at OUT
    set amplitude [::tobiq::full_scale_input $result]
    ::tobiq::run_deck thd "Tobiq distortion at trim step $n" \
        [join [list [::tobiq::fixture $n ramp "VSIG sig vref SIN(0 $amplitude 20k)"] ".option method=gear reltol=1e-4"] \n] \
        [list "tran 50n 2.1m 0 50n uic" "write thd.raw v(out) v(in)"] thd.raw

    # compare two windows of ten periods, two periods apart, once the supply ramp and the filter have settled
    set plot [::spice::plot thd.raw]
    set times [::raw::vector $plot time]
    set early [::measure::thd $times [::raw::vector $plot v(out)] 20e3 1.0e-3 10]
    set figures [::measure::thd $times [::raw::vector $plot v(out)] 20e3 1.6e-3 10]
    puts [format "thd: %.2f dB from 1.0 ms, %.2f dB from 1.6 ms" [dict get $early thd_db] [dict get $figures thd_db]]
    ::tobiq::figure thd_early_db [dict get $early thd_db]
    ::tobiq::figure thd_db [dict get $figures thd_db]
    ::tobiq::figure out_mvrms [expr {[dict get $figures fundamental] / sqrt(2.0) * 1e3}]
    if {abs([dict get $figures thd_db] - [dict get $early thd_db]) > 1.0} {
        error "THD moved by more than 1 dB between the windows, so the output has not settled"
    }
}
