# Tobiq distortion at 20 kHz after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    ::tobiq::thd_bench thd 0.2
}
