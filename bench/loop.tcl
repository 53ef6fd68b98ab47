# Tobiq loop gain of each OTA after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Return the top cell with a probe in the OUT and FB junction of one OTA. The
# OTA's output is moved to probe_drive, and the probe joins it to the net that
# carries every load of that OTA.
proc probed_top {instance} {
    set lines {}
    set found 0
    foreach line [split [::tobiq::top_text] \n] {
        if {[string equal -nocase [lindex $line 0] $instance]} {
            set junction [lindex $line 2]
            if {![string equal -nocase $junction [lindex $line 3]]} {
                error "$instance does not join OUT and FB in the top cell: $line"
            }
            lappend lines [lreplace $line 2 2 probe_drive]
            lappend lines "VPROBE $junction probe_drive DC 0 AC 1" "IPROBE 0 $junction DC 0 AC 0"
            set found 1
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        error "the top cell has no instance $instance"
    }
    list [join $lines \n] [string tolower $junction]
}

# Run both injections and return the phase margin figures.
proc loop_margin {n instance} {
    lassign [probed_top $instance] top junction
    set name loop_[string tolower $instance]
    ::tobiq::run_deck $name "Tobiq loop gain of $instance at trim step $n" \
        [::tobiq::fixture $n dc "VSIG sig vref DC 0"] \
        [list "ac dec 40 10 1g" "write ${name}_v.raw v(xdut.probe_drive) v(xdut.$junction)" \
            "alter @v.xdut.vprobe\[acmag\]=0" "alter @i.xdut.iprobe\[acmag\]=1" \
            "ac dec 40 10 1g" "write ${name}_i.raw i(v.xdut.vprobe)"] \
        [list ${name}_v.raw ${name}_i.raw] $top
    set voltage [::spice::plot ${name}_v.raw]
    set current [::spice::plot ${name}_i.raw]
    set freqs [::spice::real [::raw::vector $voltage frequency]]
    set vx [::raw::vector $voltage v(xdut.probe_drive)]
    set vy [::raw::vector $voltage v(xdut.$junction)]

    # driver current flows from probe_drive through the probe; the injected 1 A joins it at the junction
    set ix [lmap i [::raw::vector $current i(v.xdut.vprobe)] {::measure::cmul {-1 0} $i}]
    set iy [lmap i $ix {::measure::cadd $i {1 0}}]
    set gains [::measure::loop_gain $vx $vy $ix $iy]
    set figures [::measure::phase_margin $freqs $gains]
    dict set figures min_gain [::measure::min_gain $freqs $gains 100 100e3]
    return $figures
}

::tobiq::main {
    set result [::tobiq::trim]
    foreach {ota instance} {a1 XA1 a2 XA2 a3 XA3} {
        set figures [loop_margin [dict get $result n] $instance]
        ::tobiq::figure pm_${ota}_deg [dict get $figures pm_deg]
        ::tobiq::figure funity_${ota}_mhz [expr {[dict get $figures f_unity] / 1e6}]
        ::tobiq::figure loopmin_${ota} [dict get $figures min_gain]
    }
}
