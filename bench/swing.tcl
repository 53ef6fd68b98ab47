# Tobiq distortion at 300 mV rms after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

::tobiq::main {
    ::tobiq::thd_bench swing 0.3
}
