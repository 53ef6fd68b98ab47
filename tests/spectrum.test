# Spectrum tests on synthetic records

source [file join [file dirname [info script]] common.tcl]
source [file join $root tcl spectrum.tcl]

# Return samples of a sine of an amplitude and frequency at a step.
proc sine {count step amplitude frequency} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$amplitude * sin(2.0 * acos(-1.0) * $frequency * $i * $step)}]
    }
    return $values
}

test dft-single-tone {the DFT of a sine over whole periods is N A / 2} -body {
    set values [sine 1000 1e-6 0.3 20e3]
    near [::measure::cabs [::spectrum::dft $values 1e-6 20e3]] [expr {1000 * 0.3 / 2}] 1e-6
} -result 1

test response-first-order {an impulse through a sampled first-order lowpass gives its corner} -body {
    # y[n] = a y[n-1] + (1 - a) x[n], whose -3 dB point is known in closed form
    set a 0.9
    set inputs [concat 1.0 [lrepeat 1999 0.0]]
    set outputs {}
    set y 0.0
    foreach x $inputs {
        set y [expr {$a * $y + (1 - $a) * $x}]
        lappend outputs $y
    }
    set f 1000.0
    set w [expr {2 * acos(-1) * $f * 1e-6}]
    set expected [expr {(1 - $a) / sqrt(1 - 2 * $a * cos($w) + $a * $a)}]
    near [lindex [::spectrum::response $inputs $outputs 1e-6 [list $f]] 0] $expected 1e-9
} -result 1

test fft-against-dft {each FFT bin equals the DFT at its frequency} -body {
    set values [lmap i [lsearch -all [lrepeat 64 x] x] {expr {sin(0.3 * $i) + 0.2 * cos(1.1 * $i * $i)}}]
    set bins [::spectrum::fft $values]
    set worst 0.0
    foreach k {0 1 5 17 31 32 63} {
        set direct [::spectrum::dft $values 1.0 [expr {$k / 64.0}]]
        set worst [expr {max($worst, [::measure::cabs [::measure::csub [lindex $bins $k] $direct]])}]
    }
    expr {$worst < 1e-9}
} -result 1

test fft-length {an FFT of a length that is not a power of 2 fails} -body {
    ::spectrum::fft {1 2 3}
} -returnCodes error -match glob -result {*not a power of 2*}

test band-rms-tone {a tone in the band gives its rms, and one above the band is left out} -body {
    set step 5e-7
    set values [lmap a [sine 4096 $step 0.3 20e3] b [sine 4096 $step 0.1 300e3] {expr {$a + $b}}]
    near [::spectrum::band_rms $values $step 2048 100 200e3] [expr {0.3 / sqrt(2)}] 0.002
} -result 1

test band-rms-short {a record shorter than one segment fails} -body {
    ::spectrum::band_rms [lrepeat 100 0.0] 1e-6 2048 100 200e3
} -returnCodes error -match glob -result {*shorter than one segment*}

test read-columns-garbled {a garbled record line fails} -body {
    set path [file join [::tcltest::temporaryDirectory] garbled.dat]
    set channel [open $path w]
    puts $channel "0 1 2\n1e-6 x 3"
    close $channel
    ::spectrum::read_columns $path 3
} -returnCodes error -match glob -result {*is not a number*}

test read-columns-missing {a missing record fails} -body {
    ::spectrum::read_columns /nonexistent/record.dat 3
} -returnCodes error -match glob -result {*does not exist*}
