# Tobiq error budget against the last signoff run

source [file join [file dirname [info script]] run.tcl]

lassign $argv folder
::run::require budget $folder
set corners $::run::corners

# Worst value by a key function, as {corner value}.
proc worst {values score} {
    set best {}
    foreach corner [lsort [dict keys $values]] {
        set value [dict get $values $corner]
        set s [apply $score $value]
        if {$best eq {} || $s > [lindex $best 2]} {
            set best [list $corner $value $s]
        }
    }
    lrange $best 0 1
}

set run [::run::name $folder]
puts "Tobiq error budget, figures from the $run ([file join $folder spec values.csv])"
puts ""
set rows [::run::rows $folder]

# noise and dynamic range
puts "## Noise, DR = 20 log10(Vrms sqrt(C/K)) + 84 dB at 200 mV rms"
puts ""
puts "| Corner | vn at OUT (uV rms) | K at OUT | C chosen (pF) | DR from K and C (dB) | C for 70 dB (pF) | Budget (uV) | Limit (uV) |"
puts "|---|---|---|---|---|---|---|---|"
set noisiest {}
foreach corner $corners {
    set f [::run::bench_figures $folder noise $corner]
    if {$noisiest eq {} || [dict get $f vn_uvrms] > [lindex $noisiest 1]} {
        set noisiest [list $corner [dict get $f vn_uvrms]]
    }
}
set shown [lsort -unique [list ss_1v62_85C [lindex $noisiest 0]]]
foreach corner $shown {
    set f [::run::bench_figures $folder noise $corner]
    set k [dict get $f k_out]
    set c [dict get $f c_int_pf]
    set dr [expr {20.0 * log10(0.2 * sqrt($c / $k)) + 84.0}]
    set needed [expr {$k * pow(pow(10.0, (70.0 - 84.0) / 20.0) / 0.2, 2)}]
    puts [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | 70 | 90 |" $corner [dict get $f vn_uvrms] $k $c $dr $needed]
}
puts ""
puts "The noisiest corner is [lindex $noisiest 0]. The plan assumed K of about 6.4 at OUT."
puts ""

# the other budgets
puts "## f0, Q, gain and power"
puts ""
puts "| Quantity | Worst corner | Worst figure | Budget | Limit |"
puts "|---|---|---|---|---|"
lassign [worst [::run::row_values $rows f0] {value {expr {abs($value - 20.0)}}}] corner value
puts [format "| f0 after trim | %s | %.3f kHz (%+.2f%%) | ±2.2%% | ±3%% |" $corner $value [expr {($value - 20.0) / 20.0 * 100}]]
lassign [worst [::run::row_values $rows q] {value {expr {abs($value - 2.0)}}}] corner value
puts [format "| Q | %s | %.3f (%+.1f%%) | ±8%% | 1.8 to 2.2 |" $corner $value [expr {($value - 2.0) / 2.0 * 100}]]
lassign [worst [::run::row_values $rows gain_f0] {value {expr {abs($value)}}}] corner value
puts [format "| Gain at f0 | %s | %+.3f dB | ±0.5 dB | ±1 dB |" $corner $value]
set tt [dict get [::run::row_values $rows power] tt_1v80_27C]
puts [format "| Power, typical | tt_1v80_27C | %.2f uW | 45 uW | 60 uW |" $tt]
lassign [worst [::run::row_values $rows power_corners] {value {expr {$value}}}] corner value
puts [format "| Power, highest corner | %s | %.2f uW | 45 uW | 60 uW (own row) |" $corner $value]
lassign [worst [::run::row_values $rows thd] {value {expr {$value}}}] corner value
puts [format "| THD, 200 mV rms | %s | %.2f dB | -55 dB | -46 dB |" $corner $value]
foreach ota {a1 a2 a3} {
    lassign [worst [::run::row_values $rows pm_$ota] {value {expr {-$value}}}] corner value
    puts [format "| Phase margin, %s | %s | %.1f deg | 60 deg | 55 deg |" [string toupper $ota] $corner $value]
}
lassign [worst [::run::row_values $rows startup] {value {expr {$value}}}] corner value
puts [format "| Reference start-up | %s | %.1f us | 20 us | 100 us |" $corner $value]
