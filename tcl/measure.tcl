# Measurements on simulated waveforms

namespace eval ::measure {}

# Complex helpers on {re im} pairs
proc ::measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::measure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::measure::carg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])}
}

proc ::measure::db {value} {
    if {$value <= 0} {
        error "cannot take dB of $value"
    }
    expr {20.0 * log10($value)}
}

proc ::measure::CheckSweep {freqs values what} {
    if {[llength $freqs] < 5 || [llength $freqs] != [llength $values]} {
        error "$what needs a sweep of 5 or more points with one value each ([llength $freqs] frequencies, [llength $values] values)"
    }
    set previous -Inf
    foreach f $freqs {
        if {![string is double -strict $f] || $f <= $previous || $f <= 0} {
            error "$what needs rising positive frequencies, got '$f' after '$previous'"
        }
        set previous $f
    }
}

# Centre frequency, Q and peak gain of a bandpass response. f0 is the peak of a
# parabola through the three points around the maximum, in dB against log f.
# Q is f0 over the bandwidth between the two half-power points.
proc ::measure::bandpass {freqs mags} {
    CheckSweep $freqs $mags bandpass
    set gains {}
    foreach m $mags {
        lappend gains [db $m]
    }
    set peak 0
    set index 0
    foreach g $gains {
        if {$g > [lindex $gains $peak]} {
            set peak $index
        }
        incr index
    }
    if {$peak == 0 || $peak == [llength $gains] - 1} {
        error "bandpass peak lies at the edge of the sweep ([lindex $freqs $peak] Hz)"
    }

    # interpolate peak
    set x0 [expr {log10([lindex $freqs [expr {$peak - 1}]])}]
    set x1 [expr {log10([lindex $freqs $peak])}]
    set x2 [expr {log10([lindex $freqs [expr {$peak + 1}]])}]
    set y0 [lindex $gains [expr {$peak - 1}]]
    set y1 [lindex $gains $peak]
    set y2 [lindex $gains [expr {$peak + 1}]]
    set denominator [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0) + $x0 * $x0 * ($y1 - $y2)) / $denominator}]
    set c [expr {$y1 - $a * $x1 * $x1 - $b * $x1}]
    if {$a >= 0} {
        error "bandpass peak is not a maximum"
    }
    set xpeak [expr {-$b / (2.0 * $a)}]
    set f0 [expr {pow(10.0, $xpeak)}]
    set gain [expr {$a * $xpeak * $xpeak + $b * $xpeak + $c}]

    # find half-power points
    set level [expr {$gain - 10.0 * log10(2.0)}]
    set low [Crossing $freqs $gains $level $peak -1]
    set high [Crossing $freqs $gains $level $peak 1]
    dict create f0 $f0 gain_db $gain q [expr {$f0 / ($high - $low)}] f_low $low f_high $high
}

# Frequency where the gain curve crosses a level, walking from a start index
# in one direction, by linear interpolation in dB against log f.
proc ::measure::Crossing {freqs gains level start step} {
    set last [expr {[llength $gains] - 1}]
    for {set i $start} {$i + $step >= 0 && $i + $step <= $last} {incr i $step} {
        set j [expr {$i + $step}]
        set gi [lindex $gains $i]
        set gj [lindex $gains $j]
        if {($gi - $level) * ($gj - $level) <= 0 && $gi != $gj} {
            set xi [expr {log10([lindex $freqs $i])}]
            set xj [expr {log10([lindex $freqs $j])}]
            return [expr {pow(10.0, $xi + ($level - $gi) * ($xj - $xi) / ($gj - $gi))}]
        }
    }
    error "response never crosses [format %.2f $level] dB on the [expr {$step < 0 ? {low} : {high}}] side of the peak"
}

# Magnitude at one frequency, interpolated in dB against log f.
proc ::measure::gain_at {freqs mags frequency} {
    CheckSweep $freqs $mags gain_at
    set last [expr {[llength $freqs] - 1}]
    if {$frequency < [lindex $freqs 0] || $frequency > [lindex $freqs $last]} {
        error "$frequency Hz lies outside the sweep"
    }
    for {set i 0} {$i < $last} {incr i} {
        set fa [lindex $freqs $i]
        set fb [lindex $freqs [expr {$i + 1}]]
        if {$frequency >= $fa && $frequency <= $fb} {
            set ga [db [lindex $mags $i]]
            set gb [db [lindex $mags [expr {$i + 1}]]]
            set share [expr {(log10($frequency) - log10($fa)) / (log10($fb) - log10($fa))}]
            return [expr {pow(10.0, ($ga + $share * ($gb - $ga)) / 20.0)}]
        }
    }
}

# Loop gain from two injections at one junction (Middlebrook's double
# injection, with the probe placed as in Tian's method). The voltage run gives
# the driver-side and load-side voltages, the current run the driver's and the
# load's currents. T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vx/vy and Ti = -ix/iy.
proc ::measure::loop_gain {vx vy ix iy} {
    if {[llength $vx] != [llength $vy] || [llength $ix] != [llength $iy] || [llength $vx] != [llength $ix]} {
        error "loop_gain needs four vectors of one length"
    }
    set result {}
    foreach a $vx b $vy c $ix d $iy {
        set tv [cmul {-1 0} [cdiv $a $b]]
        set ti [cmul {-1 0} [cdiv $c $d]]
        set numerator [csub [cmul $tv $ti] {1 0}]
        set denominator [cadd [cadd $tv $ti] {2 0}]
        lappend result [cdiv $numerator $denominator]
    }
    return $result
}

# Phase margin of a loop gain T (complex pairs against rising frequency). The
# loop gain must cross unity exactly once. Phase is unwrapped from the lowest
# frequency, where a negative-feedback loop gain is near 0 degrees.
proc ::measure::phase_margin {freqs gains} {
    CheckSweep $freqs $gains phase_margin
    set pi [expr {acos(-1.0)}]
    set phases {}
    set previous {}
    set turns 0.0
    foreach g $gains {
        set phase [carg $g]
        if {$previous ne {}} {
            while {$phase + $turns - $previous > $pi} {
                set turns [expr {$turns - 2 * $pi}]
            }
            while {$phase + $turns - $previous < -$pi} {
                set turns [expr {$turns + 2 * $pi}]
            }
        }
        set previous [expr {$phase + $turns}]
        lappend phases $previous
    }

    set crossings {}
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set ma [cabs [lindex $gains $i]]
        set mb [cabs [lindex $gains [expr {$i + 1}]]]
        if {($ma - 1.0) * ($mb - 1.0) < 0 || $mb == 1.0} {
            set xa [expr {log10([lindex $freqs $i])}]
            set xb [expr {log10([lindex $freqs [expr {$i + 1}]])}]
            set share [expr {(0.0 - log10($ma)) / (log10($mb) - log10($ma))}]
            set pa [lindex $phases $i]
            set pb [lindex $phases [expr {$i + 1}]]
            lappend crossings [list [expr {pow(10.0, $xa + $share * ($xb - $xa))}] [expr {$pa + $share * ($pb - $pa)}]]
        }
    }
    if {[llength $crossings] != 1} {
        error "loop gain crosses unity [llength $crossings] times (at [join [lmap c $crossings {format %.4g [lindex $c 0]}] {, }] Hz); exactly one is needed"
    }
    lassign [lindex $crossings 0] frequency phase
    set degrees [expr {$phase * 180.0 / $pi}]
    dict create pm_deg [expr {180.0 + $degrees}] f_unity $frequency
}

# Smallest loop-gain magnitude between two frequencies.
proc ::measure::min_gain {freqs gains from to} {
    set least Inf
    foreach f $freqs g $gains {
        if {$f >= $from && $f <= $to} {
            set least [expr {min($least, [cabs $g])}]
        }
    }
    if {$least == Inf} {
        error "no sweep point between $from and $to Hz"
    }
    return $least
}

# Linear interpolation of a sampled waveform
proc ::measure::Sample {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} {
        return $va
    }
    expr {$va + ($t - $ta) * ($vb - $va) / ($tb - $ta)}
}

proc ::measure::Window {times values start stop} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "a waveform needs two or more samples with one value each"
    }
    # forgive rounding at the run's ends
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$start < [lindex $times 0] && $start > [lindex $times 0] - $slack} {
        set start [lindex $times 0]
    }
    if {$stop > [lindex $times end] && $stop < [lindex $times end] + $slack} {
        set stop [lindex $times end]
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "window $start to $stop s lies outside the run ([lindex $times 0] to [lindex $times end] s)"
    }
    set ts [list $start]
    set vs [list [Sample $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend ts $t
            lappend vs $v
        }
    }
    lappend ts $stop
    lappend vs [Sample $times $values $stop]
    list $ts $vs
}

# Amplitude of one frequency in a waveform, by a DFT (trapezoidal integral)
# over whole periods of a base frequency, starting at a given time.
proc ::measure::tone {times values frequency base start periods} {
    set stop [expr {$start + double($periods) / $base}]
    lassign [Window $times $values $start $stop] ts vs
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set last [expr {[llength $ts] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set ta [lindex $ts $i]
        set tb [lindex $ts [expr {$i + 1}]]
        set va [lindex $vs $i]
        set vb [lindex $vs [expr {$i + 1}]]
        set step [expr {$tb - $ta}]
        set cosine [expr {$cosine + 0.5 * $step * ($va * cos($omega * $ta) + $vb * cos($omega * $tb))}]
        set sine [expr {$sine + 0.5 * $step * ($va * sin($omega * $ta) + $vb * sin($omega * $tb))}]
    }
    set span [expr {$stop - $start}]
    expr {2.0 / $span * hypot($cosine, $sine)}
}

# Total harmonic distortion in dB, harmonics 2 to count, over whole periods.
proc ::measure::thd {times values frequency start periods {count 7}} {
    set fundamental [tone $times $values $frequency $frequency $start $periods]
    if {$fundamental <= 0} {
        error "no fundamental at $frequency Hz"
    }
    set power 0.0
    for {set k 2} {$k <= $count} {incr k} {
        set amplitude [tone $times $values [expr {$k * $frequency}] $frequency $start $periods]
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power <= 0} {
        error "harmonics sum to zero, so THD is undefined"
    }
    dict create thd_db [expr {10.0 * log10($power) - [db $fundamental]}] fundamental $fundamental
}

# Output level at which THD reaches a target in dB, by regula falsi with the
# Illinois step on THD against the log of the level, between a low and a high
# level that bracket the target. measure is a command prefix called with a
# level that returns the level reached and its THD in dB. The search ends at
# the first point within tolerance dB of the target, and fails after count
# calls. Returns the level reached there, its THD, the level asked and the calls.
proc ::measure::level_at {measure target low high {count 12} {tolerance 0.5}} {
    foreach {name value} [list target $target low $low high $high tolerance $tolerance] {
        if {![string is double -strict $value]} {
            error "level search needs a number as $name, not '$value'"
        }
    }
    if {$low <= 0 || $high <= $low || $tolerance <= 0} {
        error "level search needs 0 < low < high and a positive tolerance, got $low, $high and $tolerance"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "level search needs a count of 2 or more, not '$count'"
    }

    # measure the bracket
    set points [list [LevelPoint $measure $low] [LevelPoint $measure $high]]
    lassign [lindex $points 0] a - thdLow
    lassign [lindex $points 1] b - thdHigh
    set fa [expr {$thdLow - $target}]
    set fb [expr {$thdHigh - $target}]
    if {$fa > $tolerance} {
        error [format "THD is already %.2f dB at the lowest level, above the target of %.2f dB" $thdLow $target]
    }
    if {$fb < -$tolerance} {
        error [format "THD never reaches %.2f dB, only %.2f dB at the highest level" $target $thdHigh]
    }

    # close in on the target
    while {1} {
        set nearest [lindex [lsort -real -index 3 [lmap point $points {
            linsert $point end [expr {abs([lindex $point 2] - $target)}]
        }]] 0]
        if {[lindex $nearest 3] <= $tolerance} {
            lassign $nearest x level thd
            return [dict create level $level thd_db $thd asked [expr {exp($x)}] calls [llength $points]]
        }
        if {[llength $points] >= $count} {
            error [format "THD came no nearer than %.2f dB to %.2f dB in %d calls" [lindex $nearest 3] $target $count]
        }
        set c [expr {$b - $fb * ($b - $a) / ($fb - $fa)}]
        set point [LevelPoint $measure [expr {exp($c)}]]
        lappend points $point
        set fc [expr {[lindex $point 2] - $target}]
        if {$fc * $fb < 0} {
            set a $b
            set fa $fb
        } else {
            set fa [expr {$fa / 2.0}]
        }
        set b $c
        set fb $fc
    }
}

# One point of the level search, as {log of the level asked, level reached, THD}.
proc ::measure::LevelPoint {measure level} {
    set answer [{*}$measure $level]
    if {[catch {lassign $answer reached thd; llength $answer} size] || $size != 2
            || ![string is double -strict $reached] || ![string is double -strict $thd]
            || [catch {expr {$reached > 0 && $reached < Inf && abs($thd) < Inf}} valid] || !$valid} {
        error "level search got '$answer' at $level, not a level and a THD"
    }
    list [expr {log($level)}] $reached $thd
}

# Time from start until a tone's amplitude, taken by the DFT over one period
# in windows every step seconds, stays within a relative tolerance of a
# reference amplitude up to stop. The time runs to the end of the first window
# of that final run. A run that never settles is an error.
proc ::measure::settling {times values frequency start stop reference tolerance step} {
    if {$reference <= 0 || $tolerance <= 0 || $step <= 0} {
        error "settling needs a positive reference, tolerance and step"
    }
    set period [expr {1.0 / $frequency}]
    set settled {}
    for {set k 0} {$start + $k * $step + $period <= $stop * (1 + 1e-12)} {incr k} {
        set begin [expr {$start + $k * $step}]
        set amplitude [tone $times $values $frequency $frequency $begin 1]
        if {abs($amplitude - $reference) > $tolerance * $reference} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled [expr {$begin + $period - $start}]
        }
    }
    if {$k == 0} {
        error "no whole period between $start and $stop s"
    }
    if {$settled eq {}} {
        error "the tone had not settled within [expr {$tolerance * 100}]% by $stop s"
    }
    return $settled
}

# Largest magnitude of a waveform over a window, samples and both ends.
proc ::measure::peak {times values start stop} {
    lassign [Window $times $values $start $stop] ts vs
    tcl::mathfunc::max {*}[lmap v $vs {expr {abs($v)}}]
}

# Mean of a waveform over a window, by the trapezoidal rule.
proc ::measure::average {times values start stop} {
    lassign [Window $times $values $start $stop] ts vs
    set area 0.0
    set last [expr {[llength $ts] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $ts [expr {$i + 1}]] - [lindex $ts $i]) * ([lindex $vs $i] + [lindex $vs [expr {$i + 1}]])}]
    }
    expr {$area / ($stop - $start)}
}

# RMS of a noise density (V/sqrt(Hz)) integrated over a band, by the
# trapezoidal rule on the power density against linear frequency.
proc ::measure::integrated_noise {freqs density low high} {
    CheckSweep $freqs $density integrated_noise

    # take sweep ends that miss the band's edges only by rounding
    if {abs($low - [lindex $freqs 0]) <= 1e-6 * $low} {
        set low [lindex $freqs 0]
    }
    if {abs($high - [lindex $freqs end]) <= 1e-6 * $high} {
        set high [lindex $freqs end]
    }
    if {$low < [lindex $freqs 0] || $high > [lindex $freqs end] || $high <= $low} {
        error "band $low to $high Hz lies outside the sweep"
    }
    set squares [lmap d $density {expr {$d * $d}}]
    lassign [Window $freqs $squares $low $high] fs ps
    set area 0.0
    set last [expr {[llength $fs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $fs [expr {$i + 1}]] - [lindex $fs $i]) * ([lindex $ps $i] + [lindex $ps [expr {$i + 1}]])}]
    }
    expr {sqrt($area)}
}

# Worst of a set of figures, as a {key value} pair. For a figure held below a
# maximum the largest is worst, for one held above a minimum the smallest.
# Equal values go to the key that sorts first, so the order of the input never
# changes the answer.
proc ::measure::worst {figures sense} {
    if {$sense ni {max min}} {
        error "sense must be max or min, not '$sense'"
    }
    if {[dict size $figures] == 0} {
        error "no figures to pick from"
    }
    set best {}
    foreach key [lsort [dict keys $figures]] {
        set value [dict get $figures $key]
        if {![string is double -strict $value] || [catch {expr {$value == $value}} valid] || !$valid} {
            error "figure of $key is '$value', not a number"
        }
        if {$best eq {} || ($sense eq "max" && $value > [lindex $best 1]) || ($sense eq "min" && $value < [lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}
