# Tobiq supply rejection after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Return the fixture at step n with 1 V of AC on the supply. The trim pins
# tied high hang on the same source, so their coupling is counted too.
proc rippled_fixture {n} {
    set plain "VSUP vdd 0 {vdd}"
    set fixture [::tobiq::fixture $n dc "VSIG sig vref DC 0"]
    if {[string first $plain $fixture] < 0} {
        error "the fixture has no steady supply line '$plain'"
    }
    string map [list $plain "VSUP vdd 0 DC {vdd} AC 1"] $fixture
}

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]

    # sweep the supply ripple
    puts "psrr: AC on VDD and the trim pins at trim step $n"
    ::tobiq::run_deck psrr "Tobiq supply rejection at trim step $n" [rippled_fixture $n] \
        [list "ac dec 50 1k 1meg" "write psrr.raw v(out) v(vdd)"] [list psrr.raw]
    set plot [::spice::plot psrr.raw]
    set freqs [::spice::real [::raw::vector $plot frequency]]
    set mags [::spice::magnitude [::raw::vector $plot v(out)] [::raw::vector $plot v(vdd)]]

    # rejection as a positive figure
    foreach {name frequency} {psrr_20k_db 20e3 psrr_400k_db 400e3} {
        set gain [::measure::gain_at $freqs $mags $frequency]
        ::tobiq::figure $name [expr {-[::measure::db $gain]}]
    }
}
