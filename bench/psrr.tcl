# Tobiq supply rejection after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Return the fixture at step n with 1 V of AC on the supply. The trim pins
# and EN tied high hang on the same source, so their coupling is counted too.
# VMID's source and IN, which sits on it, carry vmid times that ripple, or
# the ripple alone with supply 0.
proc rippled_fixture {n {vmid 0} {supply 1}} {
    set edits {}
    if {$supply} {
        lappend edits "VSUP vdd 0 {vdd}" "VSUP vdd 0 DC {vdd} AC 1"
    }
    if {$vmid} {
        lappend edits "VREF vref 0 {vdd/2}" "VREF vref 0 DC {vdd/2} AC $vmid"
    }
    set fixture [::tobiq::fixture $n dc "VSIG sig vref DC 0"]
    foreach {plain rippled} $edits {
        if {[string first $plain $fixture] < 0} {
            error "the fixture has no steady line '$plain'"
        }
        set fixture [string map [list $plain $rippled] $fixture]
    }
    return $fixture
}

# Sweep the ripple and print the rejection from the source node to the output
# at 20 and 400 kHz as positive figures.
proc rejection {name title fixture output prefix {source v(vdd)}} {
    ::tobiq::run_deck $name $title $fixture \
        [list "ac dec 50 1k 1meg" "write $name.raw $output $source"] [list $name.raw]
    set plot [::spice::plot $name.raw]
    set freqs [::spice::real [::raw::vector $plot frequency]]
    set mags [::spice::magnitude [::raw::vector $plot $output] [::raw::vector $plot $source]]
    foreach {suffix frequency} {20k 20e3 400k 400e3} {
        set gain [::measure::gain_at $freqs $mags $frequency]
        ::tobiq::figure ${prefix}_${suffix}_db [expr {-[::measure::db $gain]}]
    }
}

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]

    puts "psrr: AC on VDD, the trim pins and EN at trim step $n"
    rejection psrr "Tobiq supply rejection at trim step $n" [rippled_fixture $n] v(out) psrr

    # VMID made as VDD/2 on the chip, seen by an ADC referred to VMID
    puts "psrr: AC on VDD, with VMID and IN following VDD/2, OUT - VMID"
    rejection psrr_vmid "Tobiq supply rejection with VMID following VDD/2 at trim step $n" \
        [rippled_fixture $n 0.5] v(out)-v(vmid) psrr_vmid

    # VMID's own ripple, which the datasheet bounds against VDD's
    puts "psrr: AC on VMID's source alone, OUT - VMID"
    rejection vmid "Tobiq rejection of VMID ripple at trim step $n" \
        [rippled_fixture $n 1 0] v(out)-v(vmid) vmid_rejection v(vmid)
}
