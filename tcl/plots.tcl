# Datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {rawfile measure spice config run} {
    source [file join $root tcl $library.tcl]
}

namespace eval ::plots {
    variable corners {tt_1v80_27C ss_1v62_85C ss_1v62_0C ff_1v98_0C ff_1v62_85C}
    variable noise_corner ss_1v62_85C
}

# Find the trim step that the trim search left in a bench's log
proc ::plots::trim_step {folder} {
    set log [file join $folder command.log]
    if {![regexp -line {^trim_n\s*=\s*(\d+)\s*$} [::run::slurp $log] -> step]} {
        error "$log has no line 'trim_n = N'"
    }
    return $step
}

# Read the plot of a raw file whose name matches a pattern
proc ::plots::raw_plot {path {pattern *}} {
    set plots [::raw::read $path]
    if {[catch {::raw::plot $plots $pattern} plot]} {
        error "$path: $plot"
    }
    return $plot
}

# Read a vector, naming the file when it is absent
proc ::plots::vector {path plot name} {
    if {[catch {::raw::vector $plot $name} values]} {
        error "$path: $values"
    }
    return $values
}

# Ratio of two vectors of an AC raw file in dB, against frequency
proc ::plots::ratio_db {path numerator denominator} {
    set plot [raw_plot $path]
    set freqs [::spice::real [vector $path $plot frequency]]
    set top [vector $path $plot $numerator]
    set bottom [vector $path $plot $denominator]
    if {[catch {lmap f $freqs ratio [::spice::magnitude $top $bottom] {list $f [::measure::db $ratio]}} rows]} {
        error "$path: $rows"
    }
    return $rows
}

# Gain from IN to OUT in dB
proc ::plots::response {path} {
    ratio_db $path v(out) v(in)
}

# Rejection from VDD to OUT in dB
proc ::plots::rejection {path} {
    ratio_db $path v(vdd) v(out)
}

# Output noise density in nV/sqrt(Hz)
proc ::plots::noise {path} {
    set plot [raw_plot $path "*spectral density*"]
    set freqs [vector $path $plot frequency]
    lmap f $freqs density [vector $path $plot onoise_spectrum] {list $f [expr {$density * 1e9}]}
}

# Read a table of numbers with a fixed count of columns. Lines starting with
# # are comments.
proc ::plots::table {path count} {
    set rows {}
    set number 0
    foreach line [split [::run::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length] || $length != $count} {
            error "$path line $number: expected $count numbers, got '$line'"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number in '$line'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Write rows of numbers as a gnuplot data file
proc ::plots::write_data {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
    return $path
}

# Find a row of the limits by name
proc ::plots::limit {rows name key} {
    foreach row $rows {
        if {[dict get $row name] eq $name && [dict exists $row $key]} {
            return [dict get $row $key]
        }
    }
    error "the configuration has no row '$name' with a $key"
}

# Run one gnuplot script with its variables, numbers bare and the rest quoted.
# A clean run prints nothing, so any output, warnings included, fails the plot.
proc ::plots::gnuplot {script output variables} {
    set settings [list "output='$output'"]
    dict for {name value} $variables {
        if {[string is double -strict $value]} {
            lappend settings "$name=$value"
        } else {
            lappend settings "$name='$value'"
        }
    }
    file delete $output
    set status [catch {exec gnuplot -e [join $settings "; "] $script 2>@1} message]
    if {$status || $message ne {}} {
        error "gnuplot failed on $script: [string trim $message]"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output from $script"
    }
    puts "plots: wrote $output"
}

# Sort corner names in the order of the corner list, others after them
proc ::plots::corner_order {names} {
    variable corners
    lsort -command [list apply {{known a b} {
        set ia [lsearch -exact $known $a]
        set ib [lsearch -exact $known $b]
        if {$ia < 0} { set ia [llength $known] }
        if {$ib < 0} { set ib [llength $known] }
        if {$ia != $ib} {
            return [expr {$ia - $ib}]
        }
        string compare $a $b
    }} $corners] $names
}

# Plot the response at each corner at its own trim step
proc ::plots::response_plot {run data output} {
    variable corners
    set files {}
    foreach corner $corners {
        set folder [file join $run spec ac $corner]
        set step [trim_step $folder]
        puts "plots: response $corner at trim step $step"
        lappend files [write_data [file join $data response_$corner.dat] [response [file join $folder ac_n$step.raw]]]
    }
    gnuplot [file join $::root plot response.gp] [file join $output response.png] \
        [dict create data $files titles $corners]
}

# Plot the noise density at OUT and at BP
proc ::plots::noise_plot {run data output} {
    variable noise_corner
    set folder [file join $run spec noise $noise_corner]
    puts "plots: noise $noise_corner at OUT"
    set out [write_data [file join $data noise_out.dat] [noise [file join $folder noise.raw]]]
    puts "plots: noise $noise_corner at BP"
    set bp [write_data [file join $data noise_bp.dat] [noise [file join $folder noise_bp.raw]]]
    gnuplot [file join $::root plot noise.gp] [file join $output noise.png] \
        [dict create out_data $out bp_data $bp corner $noise_corner]
}

# Plot the supply rejection at each corner
proc ::plots::psrr_plot {run data output limits} {
    variable corners
    set files {}
    foreach corner $corners {
        puts "plots: psrr $corner"
        lappend files [write_data [file join $data psrr_$corner.dat] [rejection [file join $run spec psrr $corner psrr.raw]]]
    }

    # mark each row's minimum at the frequency in its name
    set marks {}
    foreach row $limits {
        if {[regexp {^psrr_(\d+)k$} [dict get $row name] -> khz]} {
            lappend marks [list [expr {$khz * 1e3}] [limit $limits [dict get $row name] min]]
        }
    }
    if {[llength $marks] == 0} {
        error "the configuration has no psrr_NNk rows"
    }
    set marks [write_data [file join $data psrr_limits.dat] $marks]

    gnuplot [file join $::root plot psrr.gp] [file join $output psrr.png] \
        [dict create data $files titles $corners limits $marks]
}

# Plot the model's centre frequency at every trim step
proc ::plots::trim_plot {records data output limits} {
    variable corners
    set files {}
    foreach corner $corners {
        puts "plots: trim $corner"
        set rows [table [file join $records $corner trim.dat] 2]
        lappend files [write_data [file join $data trim_$corner.dat] [lmap row $rows {
            list [lindex $row 0] [expr {[lindex $row 1] / 1e3}]
        }]]
    }
    gnuplot [file join $::root plot trim.gp] [file join $output trim.png] \
        [dict create data $files titles $corners f0_min [limit $limits f0 min] f0_max [limit $limits f0 max]]
}

# Plot the model's THD at every corner in the records
proc ::plots::thd_plot {records data output limits} {
    set found [corner_order [lmap folder [glob -nocomplain -types d -directory $records *] {file tail $folder}]]
    if {[llength $found] == 0} {
        error "$records holds no corner folder"
    }
    set files {}
    foreach corner $found {
        puts "plots: thd $corner"
        lappend files [write_data [file join $data thd_$corner.dat] [table [file join $records $corner thd.dat] 2]]
    }
    gnuplot [file join $::root plot thd.gp] [file join $output thd.png] \
        [dict create data $files titles $found thd_max [limit $limits thd max]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh tcl/plots.tcl RUNDIR RECORDS OUTDIR ?NOISE_CORNER?"
        exit 2
    }
    lassign [lmap path [lrange $argv 0 2] {file normalize $path}] run records output
    if {[llength $argv] == 4} {
        set ::plots::noise_corner [lindex $argv 3]
    }

    # The configuration names its included limits relative to the project.
    cd $root
    set data [file join $root build plots]
    if {[catch {
        if {![file isdirectory $run]} {
            error "run folder $run does not exist"
        }
        if {![file isdirectory $records]} {
            error "records folder $records does not exist"
        }
        set limits [::config::specs signoff/tobiq.toml]
        file mkdir $data $output
        ::plots::response_plot $run $data $output
        ::plots::noise_plot $run $data $output
        ::plots::psrr_plot $run $data $output $limits
        ::plots::trim_plot $records $data $output $limits
        ::plots::thd_plot $records $data $output $limits
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
