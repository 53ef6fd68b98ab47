# Raw-file reader tests

source [file join [file dirname [info script]] common.tcl]

set folder [run_case rc_lowpass.sp]

# Return the worst relative error of an RC low-pass sweep against 1/(1 + j f/fc).
proc lowpass_error {plot} {
    set corner [expr {1.0 / (2 * acos(-1) * 1e3 * 159.1549e-9)}]
    set worst 0.0
    foreach f [::raw::vector $plot frequency] v [::raw::vector $plot v(b)] {
        set exact [::measure::cdiv {1 0} [list 1.0 [expr {[lindex $f 0] / $corner}]]]
        set worst [expr {max($worst, [::measure::cabs [::measure::csub $v $exact]])}]
    }
    return $worst
}

test raw-binary-ac {binary AC sweep reads back the RC response} -body {
    set plot [::raw::plot [::raw::read [file join $folder rc_binary.raw]] {AC*}]
    list [dict get $plot complex] [llength [::raw::vector $plot v(b)]] [expr {[lowpass_error $plot] < 1e-6}]
} -result {1 81 1}

test raw-ascii-ac {ASCII AC sweep equals the binary one} -body {
    set binary [::raw::plot [::raw::read [file join $folder rc_binary.raw]]]
    set ascii [::raw::plot [::raw::read [file join $folder rc_ascii.raw]]]
    set worst 0.0
    foreach a [::raw::vector $ascii v(b)] b [::raw::vector $binary v(b)] {
        set worst [expr {max($worst, [::measure::cabs [::measure::csub $a $b]])}]
    }
    list [llength [::raw::vector $ascii V(B)]] [expr {$worst < 1e-12}] [expr {[lowpass_error $ascii] < 1e-6}]
} -result {81 1 1}

test raw-binary-tran {binary transient is real and settles to the sine's amplitude at the corner} -body {
    set plot [::raw::plot [::raw::read [file join $folder rc_tran.raw]] {Transient*}]
    set late [lmap t [::raw::vector $plot time] v [::raw::vector $plot v(b)] {expr {$t > 2e-3 ? $v : 0}}]
    set peak [tcl::mathfunc::max {*}$late]
    list [dict get $plot complex] [expr {$peak > 0.70 && $peak < 0.713}]
} -result {0 1}

test raw-truncated-binary {a binary file cut short is an error} -body {
    set channel [open [file join $folder rc_binary.raw] rb]
    set data [read $channel]
    close $channel
    set cut [file join $folder cut_binary.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    ::raw::read $cut
} -returnCodes error -match glob -result {*truncated*}

test raw-truncated-ascii {an ASCII file cut short is an error} -body {
    set channel [open [file join $folder rc_ascii.raw] rb]
    set data [read $channel]
    close $channel
    set cut [file join $folder cut_ascii.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    ::raw::read $cut
} -returnCodes error -match glob -result {*truncated*}

test raw-header-only {a file with a header and no data is an error} -body {
    set channel [open [file join $folder rc_binary.raw] rb]
    set data [read $channel]
    close $channel
    set cut [file join $folder header_only.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 [expr {[string first "Binary:\n" $data] + 7}]]
    close $channel
    ::raw::read $cut
} -returnCodes error -match glob -result {*truncated*}

test raw-garbled {a garbled header is an error} -body {
    set garbled [file join $folder garbled.raw]
    set channel [open $garbled w]
    puts -nonewline $channel [join {
        "Title: * garbled raw file for the reader's tests" "Plotname: AC Analysis" "Flags: complex"
        "No. Variables: two" "No. Points: 3" "Variables:" "\t0\tfrequency\tfrequency grid=3"
        "\t1\tv(b)\tvoltage" "Values:" " 0\t1.0e+01,0.0e+00" "\t1.0e+00,0.0e+00" ""} \n]
    close $channel
    ::raw::read $garbled
} -returnCodes error -match glob -result {*'No. Variables' is 'two'*}

test raw-empty {an empty file is an error} -body {
    set empty [file join $folder empty.raw]
    close [open $empty w]
    ::raw::read $empty
} -returnCodes error -match glob -result {*empty*}

test raw-missing {a missing file is an error} -body {
    ::raw::read [file join $folder no_such.raw]
} -returnCodes error -match glob -result {*does not exist*}

test raw-missing-vector {asking for an absent vector is an error} -body {
    ::raw::vector [::raw::plot [::raw::read [file join $folder rc_binary.raw]]] v(out)
} -returnCodes error -match glob -result {*has no vector 'v(out)'*}
