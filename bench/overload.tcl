# Tobiq trim bank under overload

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Junction and terminal limits of the bank's devices
set rating 1.8

# Windows checked, in s: running, then EN low from fall on
set fall 0.6e-3
set stop 1.7e-3
set windows [list running 0.2e-3 $fall enlow [expr {$fall + 0.1e-3}] $stop]

# Return the nodes of one instance line, without its subcircuit name and parameters.
proc instance_nodes {lines instance} {
    foreach line $lines {
        set line [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $line 0] $instance]} {
            set nodes {}
            foreach word [lrange $line 1 end-1] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nodes [string tolower $word]
            }
            return $nodes
        }
    }
    error "no instance $instance"
}

# Return the simulator's name of a bank net, given the bank's ports and the
# chain of {prefix ports nodes} of the levels above it.
proc resolve {net levels} {
    foreach level $levels {
        lassign $level prefix ports nodes
        set index [lsearch -exact $ports $net]
        if {$index < 0} {
            return $prefix.$net
        }
        set net [lindex $nodes $index]
    }
    return $net
}

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]
    set amplitude [expr {3.0 * [::tobiq::full_scale_input $result]}]
    puts "overload: [format %.3f $amplitude] V peak at IN, three times full scale"

    # read the hierarchy down to the bank
    # A drawn integrator is extracted flat, so its bank devices are the ones
    # on a net of the bank (xbank_*), one level below the integrator.
    set netlist [::tobiq::read_text [::spice::env NETLIST]]
    lassign [::tobiq::subckt [::tobiq::top_text] tobiq] topPorts topLines
    set fixture [::tobiq::fixture $n ramp "VSIG sig vref SIN(0 $amplitude 20k)" static {} en]
    append fixture \n "VEN en_drive 0 PWL(0 0 10u {vdd} $fall {vdd} [expr {$fall + 10e-9}] 0)" \n "REN en_drive en 1k"
    set dutNodes [instance_nodes [split $fixture \n] XDUT]
    set integratorText $netlist
    if {![::tobiq::netlist_has tobiq_integrator]} {
        set integratorText [::tobiq::read_text [file join $::tobiq::root cells tobiq_integrator.spice]]
    }
    lassign [::tobiq::subckt $integratorText tobiq_integrator] integratorPorts integratorLines
    if {[lsearch -index end -nocase $integratorLines tobiq_capbank] >= 0} {
        lassign [::tobiq::subckt $netlist tobiq_capbank] bankPorts bankLines
        set bankLevels [list [list xbank $bankPorts [instance_nodes $integratorLines XBANK]]]
    } else {
        set bankLines [lmap line $integratorLines {
            if {![regexp -nocase {^\S+(\s+\S+){0,3}\s+xbank_} $line]} continue
            set line
        }]
        set bankLevels {}
    }
    puts "overload: [llength $bankLines] lines of the bank"

    # list every junction and terminal pair
    set checks {}
    set nets {}
    foreach instance {xa1 xa2} {
        set levels [lmap level $bankLevels {lset level 0 xdut.$instance.[lindex $level 0]}]
        lappend levels \
            [list xdut.$instance $integratorPorts [instance_nodes $topLines $instance]] \
            [list xdut $topPorts $dutNodes]
        foreach line $bankLines {
            set name [string tolower [lindex $line 0]]
            set model [string tolower [lsearch -inline -glob [string tolower $line] sky130_fd_pr__*]]
            set terminals [lmap net [lrange $line 1 4] {resolve [string tolower $net] $levels}]
            lassign $terminals d g s b
            set label $instance.$name
            if {[string match *nfet* $model]} {
                lappend checks [list junction $label.db $d $b] [list junction $label.sb $s $b]
            } elseif {[string match *pfet* $model]} {
                lappend checks [list junction $label.db $b $d] [list junction $label.sb $b $s]
            } elseif {[string match *diode* $model]} {
                lassign $terminals anode cathode
                lappend checks [list junction $label $cathode $anode]
                set terminals [list $anode $cathode]
            } else {
                continue
            }
            if {[string match *fet* $model]} {
                foreach {x y pair} [list $d $g dg $d $s ds $d $b db $g $s gs $g $b gb $s $b sb] {
                    lappend checks [list rating $label.$pair $x $y]
                }
            }
            foreach net $terminals {
                if {$net ne "0" && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    if {[llength $checks] == 0} {
        error "tobiq_capbank holds no device to check"
    }

    # drop junctions tied by their own terminals
    set checks [lmap check $checks {
        if {[lindex $check 0] eq "junction" && [lindex $check 2] eq [lindex $check 3]} continue
        set check
    }]

    # run three times full scale, EN falling at fall
    puts "overload: EN falls at [expr {$fall * 1e3}] ms"
    ::tobiq::run_deck overload "Tobiq at three times full scale, trim step $n" \
        [join [list $fixture ".option method=gear reltol=1e-4"] \n] \
        [list "tran 50n $stop 0 50n uic" "write overload.raw [lmap net $nets {string cat v( $net )}]"] overload.raw
    set plot [::spice::plot overload.raw]
    set times [::raw::vector $plot time]
    set waves [dict create 0 [lmap t $times {expr 0.0}]]
    foreach net $nets {
        dict set waves $net [::raw::vector $plot v($net)]
    }

    # junction margin is the least reverse bias, terminal margin what is left of the rating
    set worst {}
    set state_worst [dict create]
    foreach {state start end} $windows {
        foreach check $checks {
            lassign $check kind label x y
            set least Inf
            foreach t $times vx [dict get $waves $x] vy [dict get $waves $y] {
                if {$t < $start || $t > $end} {
                    continue
                }
                if {$kind eq "junction"} {
                    set margin [expr {$vx - $vy}]
                } else {
                    set margin [expr {$rating - abs($vx - $vy)}]
                }
                if {$margin < $least} {
                    set least $margin
                }
            }
            if {$least == Inf} {
                error "no time point of the $state window"
            }
            dict set least_of $kind $label $least
            if {![dict exists $state_worst $state] || $least < [dict get $state_worst $state]} {
                dict set state_worst $state $least
            }
            if {$worst eq {} || $least < [lindex $worst 2]} {
                set worst [list $kind $label $least $state]
            }
        }
        foreach kind {junction rating} {
            set sorted [lsort -real -stride 2 -index 1 [dict get $least_of $kind]]
            foreach {label least} [lrange $sorted 0 5] {
                puts [format "%-8s %-8s %-24s %8.1f mV" $state $kind $label [expr {$least * 1e3}]]
            }
        }
        foreach net $nets {
            set values {}
            foreach t $times v [dict get $waves $net] {
                if {$t >= $start && $t <= $end} {
                    lappend values $v
                }
            }
            puts [format "%-8s %-28s %6.3f to %6.3f V" $state $net [::tcl::mathfunc::min {*}$values] [::tcl::mathfunc::max {*}$values]]
        }
    }

    # wells 1 ms after EN fell
    set after [expr {$fall + 1e-3}]
    set index [lsearch -sorted -real -bisect $times $after]
    set wells [dict create well {} nw {}]
    foreach net $nets {
        if {[regexp {(well|nw)$} $net -> kind]} {
            set level [lindex [dict get $waves $net] $index]
            dict lappend wells $kind $level
            puts [format "overload: %s at %.3f V 1 ms after EN fell" $net $level]
        }
    }
    if {[llength [dict get $wells well]] != 2 || [llength [dict get $wells nw]] != 2} {
        error "expected WELL and NW of both banks, found $wells"
    }
    ::tobiq::figure well_pd_v [tcl::mathfunc::min {*}[dict get $wells well]]
    ::tobiq::figure nw_pd_v [tcl::mathfunc::max {*}[dict get $wells nw]]
    puts "worst: [lindex $worst 0] of [lindex $worst 1] with [lindex $worst 3]"
    dict for {state least} $state_worst {
        ::tobiq::figure margin_${state}_mv [expr {$least * 1e3}]
    }
    ::tobiq::figure margin_mv [expr {[lindex $worst 2] * 1e3}]
}
