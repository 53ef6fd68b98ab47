# Tobiq AC response after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Largest VMID source impedance up to 100 kHz that the datasheet allows
set vmid_limit 20k

# Lowest high level of the trim pins, from a register on another supply
set pin_level 1.62

::tobiq::main {
    set result [::tobiq::trim]
    set figures [dict get $result figures]
    ::tobiq::figure f0_khz [expr {[dict get $figures f0] / 1e3}]
    ::tobiq::figure q [dict get $figures q]
    ::tobiq::figure gain_db [dict get $figures gain_db]

    # Repeat at the same step with VMID behind the weakest source allowed,
    # because the off plates' hold returns the banks' current into VMID.
    set ::tobiq::vmid_source $vmid_limit
    puts "ac: VMID through $vmid_limit at trim step [dict get $result n]"
    set loaded [::tobiq::ac_figures [dict get $result n]]
    ::tobiq::figure gain_vmid_db [dict get $loaded gain_db]
    ::tobiq::figure f0_vmid_khz [expr {[dict get $loaded f0] / 1e3}]
    set ::tobiq::vmid_source 10k

    # Repeat at the same step with the trim pins' high level from a source of its own.
    set ::tobiq::pin_high pin
    puts "ac: trim pins high at $pin_level V at trim step [dict get $result n]"
    set pins [::tobiq::ac_figures [dict get $result n] "VPIN pin 0 $pin_level"]
    ::tobiq::figure q_pins [dict get $pins q]
    ::tobiq::figure gain_pins_db [dict get $pins gain_db]
    ::tobiq::figure f0_pins_khz [expr {[dict get $pins f0] / 1e3}]
}
