# ngspice raw files

namespace eval ::raw {
    namespace export read
}

# Read every plot of a raw file, binary or ASCII. Each plot is a dict with keys
# name, complex (0 or 1), names (vector names in file order) and vectors
# (name -> list of reals, or of {re im} pairs). A short or garbled file is an error.
proc ::raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set offset 0
    while {$offset < [string length $data]} {
        # stop at trailing white space
        if {[string trim [string range $data $offset end]] eq {}} {
            break
        }
        lassign [ReadPlot $path $data $offset] plot offset
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

# Return the plot whose name matches a glob pattern, or the last plot.
proc ::raw::plot {plots {pattern *}} {
    set found {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot name]]} {
            set found $plot
        }
    }
    if {$found eq {}} {
        error "no plot matches '$pattern'"
    }
    return $found
}

# Return a vector by name, case-insensitively.
proc ::raw::vector {plot name} {
    foreach known [dict get $plot names] {
        if {[string equal -nocase $known $name]} {
            return [dict get $plot vectors $known]
        }
    }
    error "plot '[dict get $plot name]' has no vector '$name' (it has [join [dict get $plot names] {, }])"
}

proc ::raw::ReadPlot {path data offset} {
    set header [dict create]
    set names {}
    set format {}
    while 1 {
        set end [string first "\n" $data $offset]
        if {$end < 0} {
            error "raw file $path: header ends without Binary: or Values:"
        }
        set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format $line
            break
        }
        if {$line eq "Variables:"} {
            set count [HeaderInteger $path $header "No. Variables"]
            for {set index 0} {$index < $count} {incr index} {
                set end [string first "\n" $data $offset]
                if {$end < 0} {
                    error "raw file $path: variable list is cut off"
                }
                set fields [string trim [string range $data $offset [expr {$end - 1}]]]
                set offset [expr {$end + 1}]
                if {[llength $fields] < 3 || [lindex $fields 0] != $index} {
                    error "raw file $path: garbled variable line '$fields'"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: garbled header line '$line'"
        }
        dict set header $key $value
    }

    set variables [HeaderInteger $path $header "No. Variables"]
    set points [HeaderInteger $path $header "No. Points"]
    if {[llength $names] != $variables} {
        error "raw file $path: header names [llength $names] of $variables variables"
    }
    set complex [string match *complex* [dict get $header Flags]]
    set plot [dict create name [dict get $header Plotname] complex $complex names $names]

    if {$format eq "Binary:"} {
        set width [expr {$complex ? 2 : 1}]
        set count [expr {$points * $variables * $width}]
        set needed [expr {$count * 8}]
        if {[string length $data] - $offset < $needed} {
            error "raw file $path is truncated: plot '[dict get $plot name]' needs $needed bytes of data, has [expr {[string length $data] - $offset}]"
        }
        binary scan $data @${offset}q$count values
        set offset [expr {$offset + $needed}]
        set columns [Columns $values $variables $width]
    } else {
        lassign [ReadValues $path $data $offset $points $variables $complex] columns offset
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    dict set plot vectors $vectors
    return [list $plot $offset]
}

proc ::raw::HeaderInteger {path header key} {
    if {![dict exists $header $key]} {
        error "raw file $path: header has no '$key'"
    }
    set value [dict get $header $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "raw file $path: '$key' is '$value', not a count"
    }
    return $value
}

# Split interleaved point records into one list per variable.
proc ::raw::Columns {values variables width} {
    set columns [lrepeat $variables {}]
    set stride [expr {$variables * $width}]
    set total [llength $values]
    for {set base 0} {$base < $total} {incr base $stride} {
        for {set index 0} {$index < $variables} {incr index} {
            set at [expr {$base + $index * $width}]
            if {$width == 2} {
                lset columns $index end+1 [lrange $values $at [expr {$at + 1}]]
            } else {
                lset columns $index end+1 [lindex $values $at]
            }
        }
    }
    return $columns
}

proc ::raw::ReadValues {path data offset points variables complex} {
    set columns [lrepeat $variables {}]
    for {set point 0} {$point < $points} {incr point} {
        for {set index 0} {$index < $variables} {incr index} {
            set fields {}
            while {$fields eq {} && $offset < [string length $data]} {
                set end [string first "\n" $data $offset]
                if {$end < 0} {
                    set end [string length $data]
                }
                set fields [string trim [string range $data $offset [expr {$end - 1}]]]
                set offset [expr {$end + 1}]
            }
            if {$fields eq {}} {
                error "raw file $path is truncated: point $point of $points is missing"
            }
            if {$index == 0} {
                if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                    error "raw file $path: garbled value line '$fields' at point $point"
                }
                set fields [lindex $fields 1]
            }
            if {$complex} {
                set parts [split $fields ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]] || ![string is double -strict [lindex $parts 1]]} {
                    error "raw file $path: garbled complex value '$fields'"
                }
                lset columns $index end+1 $parts
            } else {
                if {![string is double -strict $fields]} {
                    error "raw file $path: garbled value '$fields'"
                }
                lset columns $index end+1 $fields
            }
        }
    }
    return [list $columns $offset]
}
