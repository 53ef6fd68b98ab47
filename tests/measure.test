# Measurement tests on synthetic responses

source [file join [file dirname [info script]] common.tcl]

# Return a log sweep from low to high with a number of points a decade.
proc log_sweep {low high perDecade} {
    set count [expr {int(round(log10($high / $low) * $perDecade))}]
    lmap i [lsearch -all [lrepeat [expr {$count + 1}] x] x] {expr {$low * pow(10.0, double($i) / $perDecade)}}
}

# Return the complex response G (w0/Q) s / (s^2 + (w0/Q) s + w0^2) on a sweep.
proc bandpass_response {freqs f0 q gain} {
    lmap f $freqs {
        set x [expr {$f / $f0}]
        ::measure::cdiv [list 0.0 [expr {$gain * $x / $q}]] [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]
    }
}

test bandpass-known {f0, Q and gain of a second-order bandpass within 0.5%} -body {
    set freqs [log_sweep 1e3 1e6 100]
    set mags [lmap h [bandpass_response $freqs 13.7e3 3.1 0.7] {::measure::cabs $h}]
    set figures [::measure::bandpass $freqs $mags]
    list [near [dict get $figures f0] 13.7e3 0.005] [near [dict get $figures q] 3.1 0.005] \
        [expr {abs([dict get $figures gain_db] - 20 * log10(0.7)) < 0.02}]
} -result {1 1 1}

test bandpass-design {the design point, 20 kHz and Q of 2, within 0.5%} -body {
    set freqs [log_sweep 2e3 200e3 200]
    set figures [::measure::bandpass $freqs [lmap h [bandpass_response $freqs 20e3 2.0 1.0] {::measure::cabs $h}]]
    list [near [dict get $figures f0] 20e3 0.005] [near [dict get $figures q] 2.0 0.005] \
        [near [expr {[dict get $figures f_low] * [dict get $figures f_high]}] 4e8 0.01]
} -result {1 1 1}

test bandpass-factor-two {a Q twice as high is told apart} -body {
    set freqs [log_sweep 1e3 1e6 100]
    set figures [::measure::bandpass $freqs [lmap h [bandpass_response $freqs 13.7e3 6.2 0.7] {::measure::cabs $h}]]
    list [near [dict get $figures q] 3.1 0.005] [near [dict get $figures q] 6.2 0.005]
} -result {0 1}

test bandpass-edge {a peak at the sweep's edge is an error} -body {
    set freqs [log_sweep 30e3 300e3 100]
    ::measure::bandpass $freqs [lmap h [bandpass_response $freqs 13.7e3 3.1 0.7] {::measure::cabs $h}]
} -returnCodes error -match glob -result {*edge of the sweep*}

test gain-at {gain at one frequency between sweep points} -body {
    set freqs [log_sweep 1e3 1e6 50]
    set mags [lmap h [bandpass_response $freqs 20e3 2.0 1.0] {::measure::cabs $h}]
    near [::measure::gain_at $freqs $mags 80e3] [expr {1.0 / hypot(1.0, 2.0 * (4.0 - 0.25))}] 0.002
} -result 1

# Synthetic loop: a driver of gain A behind Zo into a load ZL. The true loop gain is A ZL / (ZL + Zo).
proc injections {a zo zl} {
    set ratio [::measure::cdiv $zo $zl]
    set tv [::measure::cadd $a $ratio]
    set ti [::measure::cdiv [::measure::cadd $a {1 0}] $ratio]
    # voltage run: vy = 1; current run: iy = 1
    list [::measure::cmul {-1 0} $tv] {1 0} [::measure::cmul {-1 0} $ti] {1 0}
}

test loop-gain-double-injection {double injection gives A ZL / (ZL + Zo)} -body {
    set a {120.0 -35.0}
    set zo {5e3 2e3}
    set zl {20e3 -9e3}
    lassign [injections $a $zo $zl] vx vy ix iy
    set loop [lindex [::measure::loop_gain [list $vx] [list $vy] [list $ix] [list $iy]] 0]
    set exact [::measure::cdiv [::measure::cmul $a $zl] [::measure::cadd $zl $zo]]
    expr {[::measure::cabs [::measure::csub $loop $exact]] < 1e-9 * [::measure::cabs $exact]}
} -result 1

test loop-gain-sign {a loop gain of the wrong sign is not returned} -body {
    lassign [injections {50.0 0.0} {1e3 0} {1e4 0}] vx vy ix iy
    set loop [lindex [::measure::loop_gain [list $vx] [list $vy] [list $ix] [list $iy]] 0]
    expr {[lindex $loop 0] > 45.0}
} -result 1

# Two-pole loop gain A0 / ((1 + s/p1)(1 + s/p2)) and its exact phase margin.
proc two_pole {freqs a0 p1 p2} {
    lmap f $freqs {
        ::measure::cdiv [list $a0 0.0] [::measure::cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
    }
}

proc two_pole_margin {a0 p1 p2} {
    # solve |T| = 1 by bisection on log f
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set size [expr {$a0 / sqrt((1 + ($middle / $p1) ** 2) * (1 + ($middle / $p2) ** 2))}]
        if {$size > 1} {set low $middle} else {set high $middle}
    }
    expr {180.0 - (atan($middle / $p1) + atan($middle / $p2)) * 180.0 / acos(-1)}
}

test phase-margin-two-pole {phase margin of a two-pole loop within 0.3 degrees} -body {
    set freqs [log_sweep 10 1e9 50]
    set figures [::measure::phase_margin $freqs [two_pole $freqs 1e4 100.0 2e6]]
    set exact [two_pole_margin 1e4 100.0 2e6]
    list [expr {abs([dict get $figures pm_deg] - $exact) < 0.3}] [expr {$exact > 40 && $exact < 70}]
} -result {1 1}

test phase-margin-three-pole {phase beyond -180 degrees unwraps to a negative margin} -body {
    set freqs [log_sweep 10 1e9 50]
    set gains [lmap g [two_pole $freqs 1e5 100.0 1e5] f $freqs {::measure::cdiv $g [list 1.0 [expr {$f / 2e5}]]}]
    expr {[dict get [::measure::phase_margin $freqs $gains] pm_deg] < 0}
} -result 1

test phase-margin-two-crossings {a loop gain that crosses unity twice is an error} -body {
    set freqs [log_sweep 10 1e9 50]
    # a resonant bump above the first crossing lifts the gain over unity again
    set gains [lmap g [two_pole $freqs 1e4 100.0 1e8] f $freqs {
        set x [expr {$f / 5e6}]
        ::measure::cmul $g [::measure::cdiv {1 0} [list [expr {1 - $x * $x}] [expr {$x / 40.0}]]]
    }]
    ::measure::phase_margin $freqs $gains
} -returnCodes error -match glob -result {*crosses unity 3 times*}

test phase-margin-no-crossing {a loop gain that never reaches unity is an error} -body {
    set freqs [log_sweep 10 1e3 50]
    ::measure::phase_margin $freqs [two_pole $freqs 1e4 100.0 2e6]
} -returnCodes error -match glob -result {*crosses unity 0 times*}

# Sine with harmonics on an uneven time grid, as a transient writes it.
proc distorted {frequency amplitudes {stop 7e-4}} {
    set times {}
    set values {}
    set t 0.0
    set step [expr {1.0 / $frequency / 300}]
    set i 0
    while {$t <= $stop} {
        set v 0.05
        set k 1
        foreach amplitude $amplitudes {
            set v [expr {$v + $amplitude * sin(2 * acos(-1) * $k * $frequency * $t + 0.3 * $k)}]
            incr k
        }
        lappend times $t
        lappend values $v
        set t [expr {$t + $step * (0.6 + 0.8 * (($i * 7919) % 101) / 100.0)}]
        incr i
    }
    list $times $values
}

test thd-known {THD of a sine with known harmonics within 0.1 dB} -body {
    lassign [distorted 20e3 {0.3 0.003 0.001 0 0.0005}] times values
    set figures [::measure::thd $times $values 20e3 1e-4 10]
    set exact [expr {20 * log10(sqrt(0.003 ** 2 + 0.001 ** 2 + 0.0005 ** 2) / 0.3)}]
    list [expr {abs([dict get $figures thd_db] - $exact) < 0.1}] [near [dict get $figures fundamental] 0.3 0.002]
} -result {1 1}

test thd-factor-two {THD of doubled harmonics reads 6 dB higher} -body {
    lassign [distorted 20e3 {0.3 0.003 0.001}] times values
    set one [dict get [::measure::thd $times $values 20e3 1e-4 10] thd_db]
    lassign [distorted 20e3 {0.3 0.006 0.002}] times values
    set two [dict get [::measure::thd $times $values 20e3 1e-4 10] thd_db]
    expr {abs($two - $one - 20 * log10(2)) < 0.05}
} -result 1

test thd-window {a window past the run's end is an error} -body {
    lassign [distorted 20e3 {0.3 0.003}] times values
    ::measure::thd $times $values 20e3 1e-4 100
} -returnCodes error -match glob -result {*outside the run*}

test tone-amplitude {one tone among three at whole periods of the lowest} -body {
    lassign [distorted 5e3 {0.1 0 0 0.2 0 0 0 0 0 0 0 0 0 0 0 0.05} 1e-3] times values
    list [near [::measure::tone $times $values 20e3 5e3 0 4] 0.2 0.002] \
        [near [::measure::tone $times $values 80e3 5e3 0 4] 0.05 0.005]
} -result {1 1}

# THD in dB of a stage with a weak second-order term and a hard clip, at an rms level.
proc clipping_thd {clip level} {
    expr {10.0 * log10(1e-8 * ($level / 0.1) ** 2 + 1e-4 * ($level / $clip) ** 40)}
}

# Level at which that curve crosses a THD, by plain bisection.
proc clipping_level {clip target} {
    set low 1e-3
    set high 10.0
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[clipping_thd $clip $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test level-known {levels at -60 dB and 1% THD within 1%, the THD within 0.5 dB} -body {
    set measure {apply {{level} {list $level [clipping_thd 0.4 $level]}}}
    set result {}
    foreach target {-60 -40} {
        set found [::measure::level_at $measure $target 0.2 0.8]
        lappend result [near [dict get $found level] [clipping_level 0.4 $target] 0.01] \
            [expr {abs([dict get $found thd_db] - $target) <= 0.5}]
    }
    return $result
} -result {1 1 1 1}

test level-factor-two {a clip twice as high is told apart} -body {
    set found [::measure::level_at {apply {{level} {list $level [clipping_thd 0.8 $level]}}} -60 0.2 2.0]
    list [near [dict get $found level] [clipping_level 0.4 -60] 0.01] [near [dict get $found level] [clipping_level 0.8 -60] 0.01]
} -result {0 1}

test level-reached {the level reached is returned, beside the level asked} -body {
    set found [::measure::level_at {apply {{level} {list [expr {0.9 * $level}] [clipping_thd 0.4 $level]}}} -60 0.2 0.8]
    set exact [clipping_level 0.4 -60]
    list [near [dict get $found level] [expr {0.9 * $exact}] 0.01] [near [dict get $found asked] $exact 0.01]
} -result {1 1}

test level-never {a curve that stays below the target is an error} -body {
    ::measure::level_at {apply {{level} {list $level [expr {min(-50.0, [clipping_thd 0.4 $level])}]}}} -40 0.2 0.8
} -returnCodes error -match glob -result {*never reaches -40.00 dB*}

test level-above {a curve already above the target at the low level is an error} -body {
    ::measure::level_at {apply {{level} {list $level [clipping_thd 0.1 $level]}}} -60 0.2 0.8
} -returnCodes error -match glob -result {*already*}

test level-count {the search stops at its count of calls} -setup {
    set ::calls 0
} -body {
    set status [catch {::measure::level_at {apply {{level} {incr ::calls; list $level [clipping_thd 0.4 $level]}}} -60 0.2 0.8 3 1e-6} message]
    list $status [string match "*in 3 calls*" $message] $::calls
} -result {1 1 3}

test level-garbled {a measurement that is no level and THD is an error} -body {
    set result {}
    foreach answer {garbled {0.3} {0.3 -60 1} {-0.3 -60} {0.3 nan} "\{0.3 -60"} {
        lappend result [catch {::measure::level_at [list apply {{answer level} {return $answer}} $answer] -60 0.2 0.8} message] \
            [string match "*not a level and a THD*" $message]
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test level-bad-bracket {levels out of order, or no number, are an error} -body {
    set measure {apply {{level} {list $level [clipping_thd 0.4 $level]}}}
    list [catch {::measure::level_at $measure -60 0.8 0.2}] [catch {::measure::level_at $measure -60 0 0.8}] \
        [catch {::measure::level_at $measure minus60 0.2 0.8}] [catch {::measure::level_at $measure -60 0.2 0.8 1}]
} -result {1 1 1 1}

test noise-white {white noise integrates to density times the root of the band} -body {
    set freqs [log_sweep 10 1e6 50]
    set noise [::measure::integrated_noise $freqs [lrepeat [llength $freqs] 10e-9] 100 200e3]
    near $noise [expr {10e-9 * sqrt(200e3 - 100)}] 0.001
} -result 1

test noise-flicker {1/f noise integrates to K ln(high/low)} -body {
    set freqs [log_sweep 10 1e6 200]
    set noise [::measure::integrated_noise $freqs [lmap f $freqs {expr {sqrt(1e-12 / $f)}}] 100 200e3]
    near $noise [expr {sqrt(1e-12 * log(2000.0))}] 0.002
} -result 1

test noise-band {a band outside the sweep is an error} -body {
    set freqs [log_sweep 1e3 1e6 50]
    ::measure::integrated_noise $freqs [lrepeat [llength $freqs] 1e-9] 100 200e3
} -returnCodes error -match glob -result {*outside the sweep*}

test average-known {mean of a ramp over a window} -body {
    near [::measure::average {0 1 2 3 4} {0 10 20 30 40} 1.5 3.5] 25.0 1e-12
} -result 1

# A 20 kHz tone whose amplitude rises as 1 - exp(-t/tau) from t0, on a DC offset
proc rising_tone {tau t0 stop} {
    set times {}
    set values {}
    for {set t 0.0; set i 0} {$t <= $stop} {set t [expr {[incr i] * 200e-9}]} {
        set amplitude [expr {$t < $t0 ? 0.0 : 1.0 - exp(-($t - $t0) / $tau)}]
        lappend times $t
        lappend values [expr {0.3 + $amplitude * sin(2 * acos(-1) * 20e3 * $t)}]
    }
    list $times $values
}

test settling-known {a tone rising with tau = 32 us is within 1% after tau ln(100) plus half a period, to the next 5 us window} -body {
    # the window around t0 + 147.4 us, biased 3.2 us later by its averaging, ends by 180 us
    lassign [rising_tone 32e-6 100e-6 600e-6] times values
    near [::measure::settling $times $values 20e3 100e-6 600e-6 1.0 0.01 5e-6] 180e-6 0.03
} -result 1

test settling-factor-two {twice the time constant is told apart} -body {
    lassign [rising_tone 64e-6 100e-6 600e-6] times values
    expr {[::measure::settling $times $values 20e3 100e-6 600e-6 1.0 0.01 5e-6] > 300e-6}
} -result 1

test settling-never {a tone still rising at the end of the run fails} -body {
    lassign [rising_tone 200e-6 100e-6 600e-6] times values
    ::measure::settling $times $values 20e3 100e-6 600e-6 1.0 0.01 5e-6
} -returnCodes error -match glob -result {*had not settled*}

test peak-known {largest magnitude over a window, a negative sample included} -body {
    list [::measure::peak {0 1 2 3 4} {0.1 -0.5 0.2 0.4 -0.9} 0.5 3.5] \
        [::measure::peak {0 1 2 3 4} {0.1 -0.5 0.2 0.4 -0.9} 2.0 3.0]
} -result {0.5 0.4}

test worst-both-orders {the worst pick is the same in either order} -body {
    set forward [dict create tt 19.9 ss_hot 19.2 ff_cold 20.4 ss_cold 19.6]
    set backward [dict create ss_cold 19.6 ff_cold 20.4 ss_hot 19.2 tt 19.9]
    list [::measure::worst $forward max] [::measure::worst $backward max] \
        [::measure::worst $forward min] [::measure::worst $backward min]
} -result {{ff_cold 20.4} {ff_cold 20.4} {ss_hot 19.2} {ss_hot 19.2}}

test worst-two-values {two unequal values in both orders} -body {
    list [::measure::worst {a 1.0 b 2.0} max] [::measure::worst {b 2.0 a 1.0} max] \
        [::measure::worst {a 1.0 b 2.0} min] [::measure::worst {b 2.0 a 1.0} min]
} -result {{b 2.0} {b 2.0} {a 1.0} {a 1.0}}

test worst-not-number {a figure that is no number is an error} -body {
    ::measure::worst {tt 1.0 ss nan} max
} -returnCodes error -match glob -result {*not a number*}
