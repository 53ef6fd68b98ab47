# Tobiq model against the transistors

source [file join [file dirname [info script]] .. tcl tobiq.tcl]
foreach library {spectrum model} {
    source [file join $::tobiq::root tcl $library.tcl]
}

# Return the line of an instance in a subcircuit, as a list of words.
proc instance {cell name} {
    lassign [::tobiq::subckt [::tobiq::read_text [file join $::tobiq::root cells $cell.spice]] $cell] ports lines
    foreach line $lines {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return $line
        }
    }
    error "$cell has no instance $name"
}

# Return deck lines that hold a two-terminal device of the netlist between a
# driven node and a held node, both at mid-supply, with its body on ground.
proc two_terminal {cell name} {
    set line [instance $cell $name]
    set words [lrange $line 3 end]
    if {[string match -nocase *res* [lindex $line 4]]} {
        set words [linsert [lrange $line 4 end] 0 0]
    }
    set key [string tolower $name]
    list "$name ${key}_p ${key}_m $words" \
        "V${key}P ${key}_p 0 DC {vdd/2} AC 1" \
        "V${key}M ${key}_m 0 DC {vdd/2}"
}

# Return a complex value of a one-point AC plot.
proc point {plot vector} {
    lindex [::raw::vector $plot $vector] 0
}

::tobiq::main {
    set vdd $::env(SIGNOFF_VDD)
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set omega [expr {2.0 * acos(-1.0) * 20e3}]
    set params [dict create KELVIN $kelvin VDD $vdd]

    # resistors, C3 and the post-filter at 20 kHz
    puts "model: measuring the passives"
    set lines [list "VSUP vdd 0 {vdd}"]
    foreach {cell name} {tobiq XR1 tobiq XRQ tobiq XR2 tobiq XR4 tobiq_inverter XRFB tobiq_inverter XCFB} {
        lappend lines {*}[two_terminal $cell $name]
    }
    lappend lines \
        "XPFR pfr_in pfr_out 0 tobiq_postfilter" "VPFRIN pfr_in 0 DC {vdd/2} AC 1" "VPFROUT pfr_out 0 DC {vdd/2}" \
        "XPFC pfc_in pfc_out 0 tobiq_postfilter" "VPFCIN pfc_in 0 DC {vdd/2}" "VPFCOUT pfc_out 0 DC {vdd/2} AC 1"
    set probes {i(vxr1m) i(vxrqm) i(vxr2m) i(vxr4m) i(vxrfbm) i(vxcfbm) i(vpfrout) i(vpfcout)}
    ::tobiq::run_deck model_passives "Tobiq passives for the model" [join $lines \n] \
        [list "ac lin 1 20k 20k" "write model_passives.raw $probes"] [list model_passives.raw]
    set plot [::spice::plot model_passives.raw]
    foreach {name vector} {R1 i(vxr1m) RQ i(vxrqm) R2 i(vxr2m) R4 i(vxr4m) R3 i(vxrfbm) RPF i(vpfrout)} {
        dict set params $name [expr {1.0 / abs([lindex [point $plot $vector] 0])}]
    }
    dict set params C3 [expr {abs([lindex [point $plot i(vxcfbm)] 1]) / $omega}]
    dict set params CPF [expr {abs([lindex [point $plot i(vpfcout)] 1]) / $omega}]

    # Take the bank from the drawn integrator at codes 0 and 15, driven
    # from FB with VG held, and the OTA open-loop with a DC servo and about A1's
    # load (Rq, R2 and Rpf in parallel, and the bank).
    puts "model: measuring the bank and the OTA"
    set low [expr {$vdd / 2 - 0.05}]
    set high [expr {$vdd / 2 + 0.05}]
    set lines [list \
        "VSUP vdd 0 {vdd}" "VMID vmid 0 {vdd/2}" \
        "XBIAS vdd 0 vdd enb iba ibb ibc tobiq_bias" \
        "XBIAS2 vdd 0 vdd enb2 ibd vdd vdd tobiq_bias" \
        "XLOW vg0 ota0 fb0 vmid 0 0 0 0 iba vdd 0 vdd 0 tobiq_integrator" \
        "VVG0 vg0 vmid 0" "VFB0 fb0 vmid DC 0 AC 1" \
        "XHIGH vg15 ota15 fb15 vmid vdd vdd vdd vdd ibb vdd 0 vdd 0 tobiq_integrator" \
        "VVG15 vg15 vmid 0" "VFB15 fb15 vmid DC 0 AC 1" \
        "XOTA inp inn out ibc vdd 0 vdd 0 tobiq_ota" \
        "VINP inp 0 DC {vdd/2} AC 1" "LSERVO out inn 1e6" "CSERVO inn 0 1" \
        "RLOAD out vmid 105k" "CLOAD out 0 15p" \
        "XSWING inq vmid outq ibd vdd 0 vdd 0 tobiq_ota" \
        "VINQ inq 0 DC {vdd/2}" "RLOADQ outq vmid 105k" "CLOADQ outq 0 15p"]
    ::tobiq::run_deck model_blocks "Tobiq bank and OTA for the model" [join $lines \n] \
        [list "noise v(out) vinp dec 20 10k 40k" "setplot noise1" "write model_noise.raw inoise_spectrum" \
            "ac lin 1 20k 20k" "write model_bank.raw i(vvg0) i(vvg15)" \
            "ac dec 20 10 100k" "write model_ota.raw v(out)" \
            "dc vinq $low $high 1m" "write model_swing.raw v(outq)"] \
        [list model_bank.raw model_ota.raw model_noise.raw model_swing.raw]
    set bank [::spice::plot model_bank.raw]
    set c_low [expr {abs([lindex [point $bank i(vvg0)] 1]) / $omega}]
    set c_high [expr {abs([lindex [point $bank i(vvg15)] 1]) / $omega}]
    dict set params C0 $c_low
    dict set params CU [expr {($c_high - $c_low) / 15.0}]

    # one-pole fit through the gain at 10 Hz and at 20 kHz
    set ota [::spice::plot model_ota.raw]
    set freqs [::spice::real [::raw::vector $ota frequency]]
    set mags [::spice::magnitude [::raw::vector $ota v(out)]]
    set gain [lindex $mags 0]
    set gain_20k [::measure::gain_at $freqs $mags 20e3]
    dict set params OTA_GAIN $gain
    dict set params OTA_POLE_HZ [expr {20e3 / sqrt(pow($gain / $gain_20k, 2) - 1.0)}]
    set noise [::spice::plot model_noise.raw]
    dict set params OTA_NOISE [::measure::gain_at [::raw::vector $noise frequency] [::raw::vector $noise inoise_spectrum] 20e3]
    set swing [::spice::real [::raw::vector [::spice::plot model_swing.raw] v(outq)]]
    dict set params OTA_LOW [tcl::mathfunc::min {*}$swing]
    dict set params OTA_HIGH [expr {$vdd - [tcl::mathfunc::max {*}$swing]}]
    dict for {name value} $params {
        puts [format "model: %s = %.6g" $name $value]
    }

    # transistors' trim search
    set result [::tobiq::trim]
    set ta [dict get $result ta]
    set tb [dict get $result tb]
    set f0_spice [dict get $result figures f0]

    # model at the same codes
    set folder [::spice::env DIR]
    ::model::write_params $folder $params
    set started [clock milliseconds]
    ::model::compile $folder
    set figures [::model::bandpass $folder $ta $tb]
    set vn [::model::noise $folder $ta $tb]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "model: Icarus compiled and ran in [format %.1f $seconds] s"

    set f0 [dict get $figures f0]
    ::tobiq::figure f0_khz [expr {$f0 / 1e3}]
    ::tobiq::figure f0_spice_khz [expr {$f0_spice / 1e3}]
    ::tobiq::figure f0_err_pct [expr {abs($f0 - $f0_spice) / $f0_spice * 100.0}]
    ::tobiq::figure q [dict get $figures q]
    ::tobiq::figure gain_db [dict get $figures gain_db]
    ::tobiq::figure vn_uvrms [expr {$vn * 1e6}]
    ::tobiq::figure dr_db [expr {20.0 * log10(0.2 / $vn)}]
    ::tobiq::figure c1_pf [expr {([dict get $params C0] + $ta * [dict get $params CU]) * 1e12}]
    ::tobiq::figure c2_pf [expr {([dict get $params C0] + $tb * [dict get $params CU]) * 1e12}]
    ::tobiq::figure ota_gbw_mhz [expr {[dict get $params OTA_GAIN] * [dict get $params OTA_POLE_HZ] / 1e6}]
    ::tobiq::figure run_s $seconds
}
