# Tobiq distortion at 20 kHz after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    set result [::tobiq::trim]
    ::tobiq::print_trim $result
    set n [dict get $result n]

    # size the input for 200 mV rms at OUT from the trimmed gain at 20 kHz
    set amplitude [expr {0.2 * sqrt(2.0) / [dict get $result figures gain_20k]}]
    set text [join [list \
        "* Tobiq distortion at trim step $n" \
        [::tobiq::includes] \
        [::tobiq::fixture $n ramp "VSIG sig vref SIN(0 $amplitude 20k)"] \
        ".option method=gear reltol=1e-4" \
        ".control" \
        "tran 50n 1.5m 0 50n uic" \
        "write thd.raw v(out) v(in)" \
        ".endc" \
        ".end"] \n]
    ::spice::run thd $text thd.raw

    # take ten whole periods once the supply ramp and the filter have settled
    set plot [::spice::plot thd.raw]
    set times [::raw::vector $plot time]
    set figures [::measure::thd $times [::raw::vector $plot v(out)] 20e3 1.0e-3 10]
    ::tobiq::figure thd_db [dict get $figures thd_db]
    ::tobiq::figure out_mvrms [expr {[dict get $figures fundamental] / sqrt(2.0) * 1e3}]
}
