# Tobiq output noise after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# Return the group that a device's noise is booked to. An extracted
# integrator is flat, so its OTA and bank are booked together.
proc noise_group {device} {
    foreach {pattern group} {
        *xdut.xa1.xota.* ota_a1
        *xdut.xa2.xota.* ota_a2
        *xdut.xa3.xota.* ota_a3
        *xdut.xa3.xr* res_r3
        *xdut.xr1.* res_r1
        *xdut.xrq.* res_rq
        *xdut.xr2.* res_r2
        *xdut.xr4.* res_r4
        *xdut.xpf.* postfilter
        *xdut.xbias.* bias
        *xdut.xa?.xbank.* bank
        *xdut.xa1.* integrator_a1
        *xdut.xa2.* integrator_a2
        *rmid* vmid_source
        *rsrc* in_source
        *.xcap.* capacitance_probe
    } {
        if {[string match $pattern $device]} {
            return $group
        }
    }
    error "noise of '$device' belongs to no group"
}

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]

    # A spare bank at A1's code, driven across FB and VG, gives the integrating
    # capacitance. Its IB and WP on VDD leave its well bias off.
    set bits [lrange [::tobiq::code_nodes $n] 0 3]
    set log [::tobiq::run_deck noise "Tobiq output noise at trim step $n" \
        [join [list [::tobiq::fixture $n dc "VSIG sig vref DC 0 AC 1"] \
            "VCFB cfb vref DC 0 AC 1" "VCVG cvg vref DC 0" "XCAP cfb cvg vref $bits vdd vdd vdd 0 tobiq_capbank"] \n] \
        [list "ac lin 1 20k 20k" "let c_int = mag(i(vcvg)) / (2 * pi * 20e3)" "print c_int" \
            "noise v(out) vsig dec 50 100 250k 1" "setplot noise1" "write noise.raw all" \
            "noise v(xdut.bp) vsig dec 50 100 250k" "setplot noise3" "write noise_bp.raw onoise_spectrum"] \
        [list noise.raw noise_bp.raw]]

    # integrate the spectrum and each device's share
    set plot [::spice::plot noise.raw]
    set freqs [::raw::vector $plot frequency]
    set vn [::measure::integrated_noise $freqs [::raw::vector $plot onoise_spectrum] 100 200e3]
    set groups [dict create]
    foreach name [dict get $plot names] {
        if {![regexp {^onoise[._]} $name] || $name eq "onoise_spectrum" || [regexp {\.(1overf|id|ig[bds]|rb[dps]b|rbp[ds]|r[dgs])$|_(1overf|thermal|id|rs)$} $name]} {
            continue
        }
        set share [::measure::integrated_noise $freqs [::raw::vector $plot $name] 100 200e3]
        set group [noise_group $name]
        if {![dict exists $groups $group]} {
            dict set groups $group 0.0
        }
        dict set groups $group [expr {[dict get $groups $group] + $share * $share}]
    }
    set booked [expr {sqrt([tcl::mathop::+ {*}[dict values $groups]])}]
    if {abs($booked - $vn) > 0.02 * $vn} {
        error "device shares add up to [format %.4g $booked] V, not the total [format %.4g $vn] V"
    }
    if {![regexp -line {^c_int\s*=\s*(\S+)} $log -> capacitance]} {
        error "the noise run printed no c_int"
    }

    # same band at BP, ahead of the post-filter
    set bp [::spice::plot noise_bp.raw]
    set vn_bp [::measure::integrated_noise [::raw::vector $bp frequency] [::raw::vector $bp onoise_spectrum] 100 200e3]

    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set boltzmann 1.380649e-23
    ::tobiq::figure vn_uvrms [expr {$vn * 1e6}]
    ::tobiq::figure vn_bp_uvrms [expr {$vn_bp * 1e6}]
    ::tobiq::figure c_int_pf [expr {$capacitance * 1e12}]
    ::tobiq::figure k_out [expr {$vn * $vn * $capacitance / ($boltzmann * $kelvin)}]
    foreach group [lsort [dict keys $groups]] {
        ::tobiq::figure noise_${group}_uvrms [expr {sqrt([dict get $groups $group]) * 1e6}]
    }
}
