# Production trim search

namespace eval ::trim {
    variable first 0
    variable last 30
}

# Bank codes for step n: A1 takes the upper half, A2 the lower.
proc ::trim::codes {n} {
    variable first
    variable last
    if {![string is integer -strict $n] || $n < $first || $n > $last} {
        error "trim step '$n' lies outside $first to $last"
    }
    list [expr {($n + 1) / 2}] [expr {$n / 2}]
}

# Find the step whose f0 is nearest the target. f0 falls as n rises, so a
# binary search brackets the target, and both neighbours of the bracket are
# then measured too, clamped to the ends of the range. measure is a command
# prefix called with n that returns f0. Returns a dict with n, f0 and tried
# (n -> f0 of every step measured).
proc ::trim::search {measure target} {
    variable first
    variable last
    set tried [dict create]
    set low $first
    set high $last

    # bracket the target
    if {[Measure $measure $low tried] <= $target} {
        set high $low
    } elseif {[Measure $measure $high tried] >= $target} {
        set low $high
    } else {
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[Measure $measure $middle tried] >= $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
    }

    # check neighbours
    foreach n [list [expr {$low - 1}] $low $high [expr {$high + 1}]] {
        if {$n >= $first && $n <= $last} {
            Measure $measure $n tried
        }
    }
    set best {}
    foreach n [lsort -integer [dict keys $tried]] {
        if {$n < $low - 1 || $n > $high + 1} {
            continue
        }
        set error [expr {abs([dict get $tried $n] - $target)}]
        if {$best eq {} || $error < [lindex $best 1]} {
            set best [list $n $error]
        }
    }
    set n [lindex $best 0]
    dict create n $n f0 [dict get $tried $n] tried $tried
}

proc ::trim::Measure {measure n triedName} {
    upvar 1 $triedName tried
    if {![dict exists $tried $n]} {
        set f0 [{*}$measure $n]
        if {![string is double -strict $f0] || [catch {expr {$f0 > 0 && $f0 < Inf}} valid] || !$valid} {
            error "trim step $n measured f0 '$f0'"
        }
        dict set tried $n $f0
    }
    dict get $tried $n
}
