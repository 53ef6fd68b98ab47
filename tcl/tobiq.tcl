# Tobiq testbench library

namespace eval ::tobiq {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 20e3
    variable cache [dict create]
    variable vmid_source 10k
    variable pin_high vdd
}

foreach library {rawfile measure trim spice} {
    source [file join $::tobiq::root tcl $library.tcl]
}

# Print a figure as signoff reads it.
proc ::tobiq::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Models, cells and the levels above the leaf cells. A bench may give its own
# text of the top cell, with a probe in it.
proc ::tobiq::includes {{top {}}} {
    variable root
    set lines [list \
        ".include \"[::spice::env HEADER]\"" \
        ".include \"[::spice::env NETLIST]\""]
    foreach cell {tobiq_integrator tobiq_inverter} {
        if {![netlist_has $cell]} {
            lappend lines ".include \"$root/cells/$cell.spice\""
        }
    }
    if {$top eq {}} {
        lappend lines ".include \"$root/cells/tobiq.spice\""
    } else {
        lappend lines $top
    }
    join $lines \n
}

# Whole text of a file
proc ::tobiq::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Whether signoff's netlist holds a cell, as it does once the cell is drawn.
proc ::tobiq::netlist_has {cell} {
    regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" [read_text [::spice::env NETLIST]]
}

# Text of the top cell
proc ::tobiq::top_text {} {
    variable root
    read_text [file join $root cells tobiq.spice]
}

# Return the lowercase port list of a subcircuit in a netlist's text, and the
# lines of its body as lists of words, continuations joined and comments dropped.
proc ::tobiq::subckt {text name} {
    if {![regexp -nocase -indices "\\n\\.subckt\\s+$name\\s" "\n$text" found]} {
        error "no subcircuit $name"
    }
    set begin [lindex $found 0]
    set end [string first "\n.ends" [string tolower "\n$text"] $begin]
    set lines {}
    foreach line [split [string range "\n$text" $begin $end] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            lset lines end [concat [lindex $lines end] [regexp -all -inline {\S+} [string range $line 1 end]]]
        } elseif {$line ne {} && [string index $line 0] ne "*"} {
            lappend lines [regexp -all -inline {\S+} [regsub {\s*\$.*$} $line {}]]
        }
    }
    set header [lindex $lines 0]
    list [lmap port [lrange $header 2 end] {string tolower $port}] [lrange $lines 1 end]
}

# Trim pins tied to pin_high or ground for step n, TA0..TA3 then TB0..TB3.
proc ::tobiq::code_nodes {n} {
    variable pin_high
    lassign [::trim::codes $n] ta tb
    set nodes {}
    foreach code [list $ta $tb] {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend nodes [expr {($code >> $bit) & 1 ? $pin_high : "0"}]
        }
    }
    return $nodes
}

# The fixture around the IP. The supply is steady (dc) or ramps from 0 V in
# 10 us (ramp). VMID comes from a VDD/2 source through vmid_source (10k, the
# chip's mid-supply buffer), IN through 1k, and
# OUT carries the ADC's 5 pF. VPWR senses the IP's own supply current. The
# signal is the source text between vref and sig. A sampled load connects the
# 5 pF through the ADC's transmission gate at 400 kS/s, tracking for the first
# half of each period and holding the sample for the second half. The
# integrator outputs start from mid-supply, because at ss, 0 C with res and
# cap low the operating point is found no other way. The reference's gate
# lines start near their running levels too, because with the power-down
# switches on them some mismatch samples at ss_1v62_0C found no DC point
# otherwise. Those samples also need more Newton steps than the default. A
# bench may give the
# trim pins' nodes in place of those of step n, and EN's node, which is high
# on the bench's supply otherwise.
proc ::tobiq::fixture {n supply signal {load static} {codes {}} {enable vdd}} {
    if {$codes eq {}} {
        set codes [code_nodes $n]
    }
    if {$supply eq "ramp"} {
        set lines [list "VSUP vdd 0 PWL(0 0 10u {vdd})" "VREF vref 0 PWL(0 0 10u {vdd/2})"]
    } else {
        set lines [list "VSUP vdd 0 {vdd}" "VREF vref 0 {vdd/2}"]
    }
    lappend lines \
        "VPWR vdd vdd_ip 0" \
        "RMID vref vmid $::tobiq::vmid_source" \
        $signal \
        "RSRC sig in 1k" \
        "XDUT vdd_ip 0 vmid in out $codes $enable tobiq" \
        ".nodeset v(xdut.bp)={vdd/2} v(xdut.lp)={vdd/2} v(xdut.inv)={vdd/2}" \
        ".nodeset v(xdut.xbias.ng)=0.65 v(xdut.xbias.pg)={vdd-0.8}" \
        ".option itl1=1000 itl2=1000"
    if {$load eq "static"} {
        lappend lines "CADC out 0 5p"
    } elseif {$load eq "sampled"} {
        lappend lines \
            "VCLK clock_source 0 PULSE(0 {vdd} 0 1n 1n 1.248u 2.5u)" \
            "VCLKB clockb_source 0 PULSE({vdd} 0 0 1n 1n 1.248u 2.5u)" \
            "RCLK clock_source clock 1k" \
            "RCLKB clockb_source clockb 1k" \
            "XADCN out clock adc 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58" \
            "XADCP out clockb adc vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58" \
            "CADC adc 0 5p"
    } else {
        error "unknown load '$load'"
    }
    join $lines \n
}

# Write a deck of the IP in its fixture with a control section, run it, and
# return the log. A bench may give its own top cell.
proc ::tobiq::run_deck {name title fixture control raws {top {}}} {
    set text [join [list "* $title" [includes $top] $fixture ".control" {*}$control ".endc" ".end"] \n]
    ::spice::run $name $text $raws
}

# Input amplitude that gives an rms level at OUT at 20 kHz after trim, by the
# small-signal gain, full scale (200 mV) unless given.
proc ::tobiq::full_scale_input {result {rms 0.2}} {
    expr {$rms * sqrt(2.0) / [dict get $result figures gain_20k]}
}

# Run a 20 kHz tone for an rms level at OUT after trim, and return its THD and
# the level that OUT reached. THD is taken over two windows of ten periods,
# from 1.0 and 1.6 ms, once the supply ramp and the filter have settled, and
# the two must agree within 1 dB.
proc ::tobiq::tone_thd {result rms name} {
    set n [dict get $result n]
    set amplitude [full_scale_input $result $rms]
    run_deck $name "Tobiq distortion at trim step $n, [format %.1f [expr {$rms * 1e3}]] mV rms at OUT" \
        [join [list [fixture $n ramp "VSIG sig vref SIN(0 $amplitude 20k)"] ".option method=gear reltol=1e-4"] \n] \
        [list "tran 50n 2.1m 0 50n uic" "write $name.raw v(out) v(in)"] $name.raw

    # compare the two windows
    set plot [::spice::plot $name.raw]
    set times [::raw::vector $plot time]
    set early [::measure::thd $times [::raw::vector $plot v(out)] 20e3 1.0e-3 10]
    set late [::measure::thd $times [::raw::vector $plot v(out)] 20e3 1.6e-3 10]
    set level [expr {[dict get $late fundamental] / sqrt(2.0) * 1e3}]
    puts [format "%s: %.1f mV rms at OUT, THD %.2f dB from 1.0 ms, %.2f dB from 1.6 ms" \
        $name $level [dict get $early thd_db] [dict get $late thd_db]]
    if {abs([dict get $late thd_db] - [dict get $early thd_db]) > 1.0} {
        error [format "THD moved from %.2f to %.2f dB between the windows at %.1f mV rms, so the output has not settled" \
            [dict get $early thd_db] [dict get $late thd_db] $level]
    }
    dict create thd_db [dict get $late thd_db] thd_early_db [dict get $early thd_db] out_mvrms $level
}

# Trim, run one tone at an rms level at OUT and print its figures.
proc ::tobiq::thd_bench {name rms} {
    set figures [tone_thd [trim] $rms $name]
    foreach figure {thd_early_db thd_db out_mvrms} {
        figure $figure [dict get $figures $figure]
    }
}

# Run an AC sweep at step n and measure the bandpass at OUT against IN.
proc ::tobiq::ac_figures {n {extra {}}} {
    variable cache
    variable vmid_source
    variable pin_high
    set key [list $n $extra $vmid_source $pin_high]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set name ac_n$n[string map {" " _ = _} $extra]
    if {$vmid_source ne "10k"} {
        append name _vmid$vmid_source
    }
    if {$pin_high ne "vdd"} {
        append name _$pin_high
    }
    run_deck $name "Tobiq AC response at trim step $n" \
        [join [list [fixture $n dc "VSIG sig vref DC 0 AC 1"] $extra] \n] \
        [list "ac dec 200 2k 200k" "write $name.raw v(out) v(in)"] [list $name.raw]
    set plot [::spice::plot $name.raw]
    set freqs [::spice::real [::raw::vector $plot frequency]]
    set mags [::spice::magnitude [::raw::vector $plot v(out)] [::raw::vector $plot v(in)]]
    set figures [::measure::bandpass $freqs $mags]
    dict set figures gain_20k [::measure::gain_at $freqs $mags 20e3]
    dict set cache $key $figures
    return $figures
}

# Run the production trim search and print its step and codes. Returns the
# step, its codes and the AC figures there.
proc ::tobiq::trim {{extra {}}} {
    variable target
    set found [::trim::search [list apply {{extra n} {dict get [::tobiq::ac_figures $n $extra] f0}} $extra] $target]
    set n [dict get $found n]
    lassign [::trim::codes $n] ta tb
    set figures [ac_figures $n $extra]
    puts "trim: step $n (TA $ta, TB $tb), f0 [format %.4g [dict get $figures f0]] Hz after [dict size [dict get $found tried]] sweeps"
    figure trim_n $n
    figure trim_ta $ta
    figure trim_tb $tb
    dict create n $n ta $ta tb $tb figures $figures
}

# Run a bench body and exit non-zero on any error, as signoff needs.
proc ::tobiq::main {body} {
    if {[catch {uplevel #0 $body} message options]} {
        puts stderr "Error: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    exit 0
}
