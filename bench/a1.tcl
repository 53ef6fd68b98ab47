# Tobiq A1 loop with the drawn integrator

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Return the line of one instance of the top cell with its nodes renamed.
proc top_instance {name nodes} {
    foreach line [split [::tobiq::top_text] \n] {
        set line [lindex [split $line "\$"] 0]
        if {[string equal -nocase [lindex $line 0] $name]} {
            return [join [lreplace $line 1 [llength $nodes] {*}$nodes]]
        }
    }
    error "the top cell has no instance $name"
}

# A1 in its lossy-integrator loop at one bank code, with the probe in its OUT
# and FB junction. BP carries every load that it carries in the filter; A2's
# and A3's low-impedance nodes are at VMID.
proc a1_fixture {code} {
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    join [list \
        "VSUP vdd 0 {vdd}" \
        "VREF vref 0 {vdd/2}" \
        "RMID vref vmid 10k" \
        "RSRC vref in 1k" \
        [top_instance XR1 {in vg1 0}] \
        [top_instance XR4 {vref vg1 0}] \
        [top_instance XRQ {bp vg1 0}] \
        [top_instance XR2 {bp vref 0}] \
        "XPF bp out 0 tobiq_postfilter" \
        "CADC out 0 5p" \
        "CWBP bp 0 30f" \
        "IREF vdd bias_gate 0.5u" \
        "XMREF bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "XMSINK ib bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "XA1 vg1 drive bp vmid [join $bits] ib vdd 0 vdd 0 tobiq_integrator" \
        "VPROBE bp drive DC 0 AC 1" \
        "IPROBE 0 bp DC 0 AC 0"] \n
}

# Run both injections at one code and return the phase margin figures.
proc a1_margin {code} {
    set name a1_code$code
    set text [join [list "* Tobiq A1 loop gain at bank code $code" \
        ".include \"[::spice::env HEADER]\"" \
        ".include \"[::spice::env NETLIST]\"" \
        ".include \"$::tobiq::root/cells/tobiq_postfilter.spice\"" \
        [a1_fixture $code] \
        ".control" "ac dec 40 10 1g" "write ${name}_v.raw v(drive) v(bp)" \
        "alter @vprobe\[acmag\]=0" "alter @iprobe\[acmag\]=1" \
        "ac dec 40 10 1g" "write ${name}_i.raw i(vprobe)" ".endc" ".end"] \n]
    ::spice::run $name $text [list ${name}_v.raw ${name}_i.raw]

    set voltage [::spice::plot ${name}_v.raw]
    set current [::spice::plot ${name}_i.raw]
    set freqs [::spice::real [::raw::vector $voltage frequency]]
    set vx [::raw::vector $voltage v(drive)]
    set vy [::raw::vector $voltage v(bp)]
    set ix [lmap i [::raw::vector $current i(vprobe)] {::measure::cmul {-1 0} $i}]
    set iy [lmap i $ix {::measure::cadd $i {1 0}}]
    ::measure::phase_margin $freqs [::measure::loop_gain $vx $vy $ix $iy]
}

::tobiq::main {
    set worst {}
    foreach code {0 7 15} {
        puts "a1: loop gain at bank code $code"
        set figures [a1_margin $code]
        puts [format "a1: code %2d  phase margin %.1f deg at %.3g MHz" $code \
            [dict get $figures pm_deg] [expr {[dict get $figures f_unity] / 1e6}]]
        if {$worst eq {} || [dict get $figures pm_deg] < [dict get $worst pm_deg]} {
            set worst [dict replace $figures code $code]
        }
    }
    puts "a1: worst at code [dict get $worst code]"
    ::tobiq::figure pm_deg [dict get $worst pm_deg]
    ::tobiq::figure funity_mhz [expr {[dict get $worst f_unity] / 1e6}]
    ::tobiq::figure worst_code [dict get $worst code]
}
