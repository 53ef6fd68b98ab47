# Tobiq f0 over temperature after one trim at 27 C

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    set result [::tobiq::trim ".temp 27"]
    set n [dict get $result n]

    # keep the code and sweep both ends of the temperature range
    set worst 0.0
    foreach temperature {0 27 85} {
        set f0 [dict get [::tobiq::ac_figures $n ".temp $temperature"] f0]
        ::tobiq::figure f0_${temperature}c_khz [expr {$f0 / 1e3}]
        set worst [expr {max($worst, abs($f0 / $::tobiq::target - 1.0) * 100)}]
    }
    ::tobiq::figure drift_pct $worst
}
