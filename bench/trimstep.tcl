# Tobiq trim change while running

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Time of the code change
set change 1.2e-3

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]
    lassign [::trim::codes $n] ta tb
    set next [expr {$ta < 15 ? $ta + 1 : $ta - 1}]
    set amplitude [::tobiq::full_scale_input $result]
    puts "trimstep: TA from $ta to $next at [expr {$change * 1e3}] ms, full scale, step $n"

    # run the change, and the new code from the start for reference
    foreach {label first} [list switched $ta steady $next] {
        set sources {}
        set pins {}
        for {set bit 0} {$bit < 4} {incr bit} {
            set before [expr {($first >> $bit) & 1}]
            set after [expr {($next >> $bit) & 1}]
            lappend sources "VTA$bit ta$bit 0 PWL(0 0 10u {vdd*$before} $change {vdd*$before} [expr {$change + 1e-6}] {vdd*$after})"
            lappend pins ta$bit
        }
        set codes [lreplace [::tobiq::code_nodes $n] 0 3 {*}$pins]
        set fixture [::tobiq::fixture $n ramp "VSIG sig vref SIN(0 $amplitude 20k)" static $codes]
        ::tobiq::run_deck step_$label "Tobiq with TA $first then $next at step $n" \
            [join [list $fixture {*}$sources ".option method=gear reltol=1e-4"] \n] \
            [list "tran 0.2u 1.6m 0 0.2u uic" "linearize v(out)" "write step_$label.raw v(out)"] step_$label.raw
        set plot [::spice::plot step_$label.raw]
        set times [::raw::vector $plot time]
        dict set waves $label [::raw::vector $plot v(out)]
    }

    # take the largest error after the change, and when it last exceeds 1% of the full-scale peak
    set bound [expr {0.01 * 0.2 * sqrt(2.0)}]
    set jump 0.0
    set settled $change
    foreach t $times switched [dict get $waves switched] steady [dict get $waves steady] {
        if {$t < $change} {
            continue
        }
        set error [expr {abs($switched - $steady)}]
        set jump [expr {max($jump, $error)}]
        if {$error > $bound} {
            set settled $t
        }
    }
    ::tobiq::figure jump_mv [expr {$jump * 1e3}]
    ::tobiq::figure settle_us [expr {($settled - $change) * 1e6}]
}
