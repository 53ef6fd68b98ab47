# Trim search tests on synthetic f0(n)

source [file join [file dirname [info script]] common.tcl]

# f0 of step n for an untrimmed f0, as the bank adds half a unit a step. Out-of-range steps are an error.
proc synthetic_f0 {untrimmed n} {
    if {$n < 0 || $n > 30} {
        error "step $n wraps the bank codes"
    }
    lappend ::asked $n
    expr {$untrimmed / (1.0 + 0.0335 * $n)}
}

# Return the step nearest the target by trying every one.
proc nearest_step {untrimmed target} {
    set best 0
    for {set n 1} {$n <= 30} {incr n} {
        if {abs([synthetic_f0 $untrimmed $n] - $target) < abs([synthetic_f0 $untrimmed $best] - $target)} {
            set best $n
        }
    }
    return $best
}

test trim-codes {steps split between A1 and A2} -body {
    lmap n {0 1 2 13 29 30} {::trim::codes $n}
} -result {{0 0} {1 0} {1 1} {7 6} {15 14} {15 15}}

test trim-codes-range {a step past either end is an error} -body {
    list [catch {::trim::codes -1}] [catch {::trim::codes 31}]
} -result {1 1}

test trim-middle {the search finds the nearest step in the middle of the range} -body {
    set results {}
    foreach untrimmed {24.1e3 26.0e3 29.7e3 33.3e3} {
        set ::asked {}
        set found [::trim::search [list synthetic_f0 $untrimmed] 20e3]
        set count [llength $::asked]
        lappend results [expr {[dict get $found n] == [nearest_step $untrimmed 20e3] && $count <= 10}]
    }
    return $results
} -result {1 1 1 1}

test trim-low-end {an f0 already low clamps at step 0} -body {
    set ::asked {}
    set found [::trim::search {synthetic_f0 19.0e3} 20e3]
    list [dict get $found n] [lsort -integer -unique $::asked]
} -result {0 {0 1}}

test trim-high-end {an f0 still high at step 30 clamps there} -body {
    set ::asked {}
    set found [::trim::search {synthetic_f0 45.0e3} 20e3]
    list [dict get $found n] [lsort -integer -unique $::asked]
} -result {30 {0 29 30}}

test trim-next-to-ends {targets between the first two and the last two steps} -body {
    list [dict get [::trim::search {synthetic_f0 20.2e3} 20e3] n] \
        [dict get [::trim::search {synthetic_f0 20.7e3} 20e3] n] \
        [dict get [::trim::search [list synthetic_f0 [expr {20e3 * 2.005}]] 20e3] n]
} -result {0 1 30}

test trim-bad-measure {a failed measurement stops the search} -body {
    ::trim::search {apply {{n} {return nan}}} 20e3
} -returnCodes error -match glob -result {*measured f0 'nan'*}
