# Spectra of sampled records

namespace eval ::spectrum {}

# Read a record of whitespace columns (time, then values), skipping # lines.
# Returns a list of columns. A short or garbled line is an error.
proc ::spectrum::read_columns {path count} {
    if {![file exists $path]} {
        error "record $path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set columns [lrepeat $count {}]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path line $number holds [llength $fields] fields, not $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lset columns $i end+1 $value
        }
    }
    if {[llength [lindex $columns 0]] == 0} {
        error "record $path holds no samples"
    }
    return $columns
}

# Fourier transform of a record at one frequency, sum of x[n] exp(-j w n T),
# by rotating one phasor from sample to sample.
proc ::spectrum::dft {values step frequency} {
    set angle [expr {-2.0 * acos(-1.0) * $frequency * $step}]
    set c [expr {cos($angle)}]
    set s [expr {sin($angle)}]
    set pr 1.0
    set pi 0.0
    set re 0.0
    set im 0.0
    foreach x $values {
        set re [expr {$re + $x * $pr}]
        set im [expr {$im + $x * $pi}]
        set next [expr {$pr * $c - $pi * $s}]
        set pi [expr {$pr * $s + $pi * $c}]
        set pr $next
    }
    list $re $im
}

# Magnitude of the response out/in of two records over a list of frequencies.
proc ::spectrum::response {inputs outputs step freqs} {
    if {[llength $inputs] != [llength $outputs]} {
        error "input and output records differ in length"
    }
    lmap f $freqs {
        ::measure::cabs [::measure::cdiv [dft $outputs $step $f] [dft $inputs $step $f]]
    }
}

# Radix-2 FFT of a real list whose length is a power of 2. Returns {re im} pairs.
proc ::spectrum::fft {values} {
    set n [llength $values]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "FFT length $n is not a power of 2"
    }
    set bits [expr {int(round(log($n) / log(2)))}]

    # reorder by bit reversal
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set j 0
        for {set b 0} {$b < $bits} {incr b} {
            set j [expr {($j << 1) | (($i >> $b) & 1)}]
        }
        lset re $j [expr {double([lindex $values $i])}]
    }

    # butterflies
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1.0) / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start $k} {$start < $n} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }
    lmap r $re i $im {list $r $i}
}

# RMS of a sampled noise record within a band, from a Welch average of
# Hann-windowed segments of a power-of-2 length. The mean of each segment is
# removed first.
proc ::spectrum::band_rms {values step segment low high} {
    set count [expr {[llength $values] / $segment}]
    if {$count < 1} {
        error "record of [llength $values] samples is shorter than one segment of $segment"
    }
    set window {}
    set power 0.0
    for {set i 0} {$i < $segment} {incr i} {
        set w [expr {0.5 - 0.5 * cos(2.0 * acos(-1.0) * $i / $segment)}]
        lappend window $w
        set power [expr {$power + $w * $w}]
    }
    set resolution [expr {1.0 / ($segment * $step)}]
    set total 0.0
    for {set k 0} {$k < $count} {incr k} {
        set part [lrange $values [expr {$k * $segment}] [expr {($k + 1) * $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$part] / double($segment)}]
        set bins [fft [lmap x $part w $window {expr {($x - $mean) * $w}}]]
        for {set bin 1} {$bin < $segment / 2} {incr bin} {
            set f [expr {$bin * $resolution}]
            if {$f >= $low && $f <= $high} {
                lassign [lindex $bins $bin] r i
                set total [expr {$total + 2.0 * ($r * $r + $i * $i) / ($power * $segment)}]
            }
        }
    }
    expr {sqrt($total / $count)}
}
