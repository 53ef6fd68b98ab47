# Tobiq OTA headroom in the filter

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Return {name model} of every transistor in the OTA as simulated.
proc ota_devices {} {
    set channel [open [::spice::env NETLIST]]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -indices {\.subckt\s+tobiq_ota\s} $text start]} {
        error "the netlist holds no tobiq_ota"
    }
    set body [string range $text [lindex $start 0] [string first "\n.ends" $text [lindex $start 0]]]
    set devices {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet\S*)} $line -> name model]} {
            lappend devices [string tolower $name] [string tolower $model]
        }
    }
    if {[llength $devices] == 0} {
        error "tobiq_ota holds no transistor"
    }
    return $devices
}

::tobiq::main {
    # print vds - vdsat of every OTA device, by magnitude, at the idle operating point
    set lets {}
    set labels {}
    foreach ota {xa1 xa2 xa3} {
        foreach {name model} [ota_devices] {
            set device "@m.xdut.$ota.xota.$name.m$model"
            lappend lets "let h[llength $labels] = abs($device\[vds\]) - abs($device\[vdsat\])" "print h[llength $labels]"
            lappend labels "$ota.$name"
        }
    }
    set log [::tobiq::run_deck headroom "Tobiq OTA headroom at the idle operating point" \
        [::tobiq::fixture 15 dc "VSIG sig vref DC 0"] [list op {*}$lets] {}]

    set worst {}
    foreach label $labels index [lsearch -all $labels *] {
        if {![regexp -line "^h$index\\s*=\\s*(\\S+)" $log -> margin]} {
            error "the headroom run printed no margin for $label"
        }
        puts [format "%-16s %7.1f mV" $label [expr {$margin * 1e3}]]
        if {$worst eq {} || $margin < [lindex $worst 1]} {
            set worst [list $label $margin]
        }
    }
    puts "worst device: [lindex $worst 0]"
    ::tobiq::figure margin_mv [expr {[lindex $worst 1] * 1e3}]
}
