# Tobiq OTA headroom in the filter

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Return {path model} of every transistor under a cell, the trim bank, the
# trim buffers, the drawn dummies (drain and source on one net, so vds is
# zero) and the power-down switches (gate on EN or ENB, off at the idle point)
# left out. A flat extracted integrator holds the bank's and the buffers'
# devices too. Each bank device has a terminal on the bank's wells or its
# trickle node (well, nw, trickle, or xbank_well once extraction flattens the
# names), and each buffer device on a net of XBUF (xbuf_n0) or a trim pin.
proc transistors {text cell prefix} {
    set found {}
    foreach words [lindex [::tobiq::subckt $text $cell] 1] {
        set words [string tolower $words]
        if {[string index $words 0] ne "x"} {
            continue
        }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__[np]fet}]
        if {$model ne {}} {
            set nets [lrange $words 1 4]
            if {[lindex $nets 0] eq [lindex $nets 2] || [regexp {(^|[/._])enb?$} [lindex $nets 1]]} {
                continue
            }
            if {[lsearch -regexp $nets {(^|[/._])(well|nw|trickle)$}] < 0
                && [lsearch -regexp $nets {^xbuf[/._]}] < 0
                && ![regexp {^t[0-3]$} [lindex $nets 1]]} {
                lappend found $prefix.[lindex $words 0] $model
            }
            continue
        }
        set child [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {$child ni {tobiq_capbank tobiq_trimbuf} && [regexp -nocase -line "^\\s*\\.subckt\\s+$child\\s" $text]} {
            lappend found {*}[transistors $text $child $prefix.[lindex $words 0]]
        }
    }
    return $found
}

::tobiq::main {
    # collect the OTA devices as simulated, schematic or extracted
    set text [::tobiq::read_text [::spice::env NETLIST]]
    foreach cell {tobiq_integrator tobiq_inverter} {
        if {![::tobiq::netlist_has $cell]} {
            append text \n [::tobiq::read_text [file join $::tobiq::root cells $cell.spice]]
        }
    }
    set devices {}
    foreach {instance cell} {xa1 tobiq_integrator xa2 tobiq_integrator xa3 tobiq_inverter} {
        set own [transistors $text $cell $instance]
        if {[llength $own] == 0} {
            error "$instance holds no OTA transistor"
        }
        lappend devices {*}$own
    }
    puts "headroom: [expr {[llength $devices] / 2}] OTA devices in A1, A2 and A3"

    # print vds - vdsat of every OTA device, by magnitude, at the idle operating point
    set lets {}
    set labels {}
    foreach {path model} $devices {
        set device "@m.xdut.$path.m$model"
        lappend lets "let h[llength $labels] = abs($device\[vds\]) - abs($device\[vdsat\])" "print h[llength $labels]"
        lappend labels $path
    }
    set log [::tobiq::run_deck headroom "Tobiq OTA headroom at the idle operating point" \
        [::tobiq::fixture 15 dc "VSIG sig vref DC 0"] [list op {*}$lets] {}]

    set worst {}
    foreach label $labels index [lsearch -all $labels *] {
        if {![regexp -line "^h$index\\s*=\\s*(\\S+)" $log -> margin]} {
            error "the headroom run printed no margin for $label"
        }
        puts [format "%-20s %7.1f mV" $label [expr {$margin * 1e3}]]
        if {$worst eq {} || $margin < [lindex $worst 1]} {
            set worst [list $label $margin]
        }
    }
    puts "worst device: [lindex $worst 0]"
    ::tobiq::figure margin_mv [expr {[lindex $worst 1] * 1e3}]
}
