# Tobiq AC response after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    set result [::tobiq::trim]
    set figures [dict get $result figures]
    ::tobiq::figure f0_khz [expr {[dict get $figures f0] / 1e3}]
    ::tobiq::figure q [dict get $figures q]
    ::tobiq::figure gain_db [dict get $figures gain_db]
}
