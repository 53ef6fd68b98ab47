# Tobiq output level at -60 dB and 1% THD after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Search range at OUT, V rms
set lowest 0.25
set highest 0.75
set tones [dict create]

# Run a tone once for each level asked, and return the level reached and its THD.
proc run_tone {result level} {
    global tones
    set key [format %.6g $level]
    if {![dict exists $tones $key]} {
        set figures [::tobiq::tone_thd $result $level tone_[expr {[dict size $tones] + 1}]]
        dict set tones $key [list [expr {[dict get $figures out_mvrms] / 1e3}] [dict get $figures thd_db]]
    }
    dict get $tones $key
}

::tobiq::main {
    set result [::tobiq::trim]
    foreach {label target} {60db -60 1pct -40} {
        # start from the nearest tones already run on each side of the target
        set low $lowest
        set high $highest
        dict for {key point} $tones {
            if {[lindex $point 1] < $target} {
                set low [expr {max($low, $key)}]
            } else {
                set high [expr {min($high, $key)}]
            }
        }
        puts [format "swingsearch: THD of %g dB between %.1f and %.1f mV rms" $target [expr {$low * 1e3}] [expr {$high * 1e3}]]
        set found [::measure::level_at [list ::run_tone $result] $target $low $high]
        ::tobiq::figure level_${label}_mvrms [expr {[dict get $found level] * 1e3}]
        ::tobiq::figure thd_${label}_db [dict get $found thd_db]
    }
    ::tobiq::figure tones [dict size $tones]
}
