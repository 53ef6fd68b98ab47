# Tobiq model fits and records at every corner

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {measure trim spectrum model run} {
    source [file join $root tcl $library.tcl]
}
set config signoff/tobiq.toml
set corners {tt_1v80_27C ss_1v62_85C ss_1v62_0C ff_1v98_0C ff_1v62_85C}

# Run the model bench at every corner and return corner -> figures.
proc fit {out} {
    global config corners
    puts "model-check: signoff sim $config model at [llength $corners] corners into $out"
    set status [catch {exec signoff sim $config model --samples 0 -j [llength $corners] --out $out 2>@1} output]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^model (\S+): (.*)$} $line -> corner pairs]} {
            set figures [dict create]
            foreach pair [split $pairs ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    error "model-check: cannot read '$pair' in: $line"
                }
                dict set figures $name $value
            }
            dict set found $corner $figures
        }
    }
    foreach corner $corners {
        if {![dict exists $found $corner] || ![dict exists $found $corner f0_err_pct]} {
            puts $output
            error "model-check: the model bench gave no figures at $corner"
        }
    }
    if {$status} {
        puts $output
        error "model-check: signoff sim failed"
    }
    return $found
}

# Print the table of the model's f0 against the transistors'.
proc report {found} {
    global corners
    puts ""
    puts "| Corner | TA | TB | f0, transistors (kHz) | f0, model (kHz) | Error (%) | Limit (%) | Q, model | DR, model (dB) | Icarus run (s) |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    set worst 0.0
    foreach corner $corners {
        set f [dict get $found $corner]
        puts [format "| %s | %d | %d | %.3f | %.3f | %.3f | 1.0 | %.3f | %.2f | %.1f |" $corner \
            [dict get $f trim_ta] [dict get $f trim_tb] [dict get $f f0_spice_khz] [dict get $f f0_khz] \
            [dict get $f f0_err_pct] [dict get $f q] [dict get $f dr_db] [dict get $f run_s]]
        set worst [expr {max($worst, [dict get $f f0_err_pct])}]
    }
    puts ""
    puts [format "model-check: worst f0 error %.3f%% against the specification's 1%%" $worst]
    expr {$worst <= 1.0}
}

# Sweep the whole trim range and the output amplitude on the model fitted at
# one corner, and write the records.
proc records {out folder corner} {
    set fitted [file join $out spec model $corner]
    set target [file join $folder $corner]
    file mkdir $target

    # Compile the model's present sources against the run's parameters.
    file copy -force [file join $fitted params.svh] $target
    ::model::compile $target
    puts "records: trim range at $corner"
    set lines [list "# f0 of the model over the trim range, fitted in [file normalize $fitted]" "# n f0_hz"]
    for {set n $::trim::first} {$n <= $::trim::last} {incr n} {
        lassign [::trim::codes $n] ta tb
        if {[catch {::model::bandpass $target $ta $tb trim_$n} figures]} {
            lappend lines "# step $n failed: $figures"
            continue
        }
        lappend lines "$n [format %.2f [dict get $figures f0]]"
    }
    write_lines [file join $target trim.dat] $lines

    puts "records: THD against amplitude at $corner"
    set n [production_step $fitted]
    lassign [::trim::codes $n] ta tb
    set lines [list "# THD of the model at 20 kHz at the production step $n, fitted in [file normalize $fitted]" "# amplitude_mv_rms thd_db"]
    foreach amplitude {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7} {
        if {[catch {::model::thd $target $ta $tb $amplitude tone} result]} {
            lappend lines "# input $amplitude V failed: $result"
            continue
        }
        lassign $result rms thd
        lappend lines [format "%.2f %.2f" [expr {$rms * 1e3}] $thd]
    }
    write_lines [file join $target thd.dat] $lines
}

# Take the records of every corner side by side, one process a corner.
proc all_records {out folder} {
    global corners root
    set pipes {}
    foreach corner $corners {
        lappend pipes $corner [open "|tclsh [file join $root tcl modelcheck.tcl] corner-records $out $folder $corner 2>@1"]
    }
    set failed {}
    foreach {corner pipe} $pipes {
        while {[gets $pipe line] >= 0} {
            if {[string match records:* $line]} {
                puts $line
            }
        }
        if {[catch {close $pipe} message]} {
            puts $message
            lappend failed $corner
        }
    }
    if {$failed ne {}} {
        error "records failed at $failed"
    }
}

# Production step that the bench's trim search chose.
proc production_step {fitted} {
    set channel [open [file join $fitted command.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^trim_n = (\d+)} $text -> n]} {
        error "no trim step in $fitted/command.log"
    }
    return $n
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

lassign $argv mode out folder
switch -- $mode {
    check {
        if {![report [fit $out]]} {
            exit 1
        }
    }
    records {
        ::run::require records $out
        all_records $out $folder
    }
    corner-records {
        records $out $folder [lindex $argv 3]
    }
    default {
        puts stderr "usage: tclsh tcl/modelcheck.tcl check OUT | records RUN RECORDS"
        exit 2
    }
}
