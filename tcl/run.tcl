# Reading a finished signoff run

package require csv

namespace eval ::run {
    variable corners {tt_1v80_27C ss_1v62_85C ss_1v62_0C ff_1v98_0C ff_1v62_85C}
}

# Read a whole file, or fail.
proc ::run::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path; run make check first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Stop a command with one line when the folder holds no finished run.
proc ::run::require {command folder} {
    foreach file {report.json spec/values.csv} {
        if {![file readable [file join $folder $file]]} {
            puts stderr "$command: no signoff run in $folder ($file is missing); run make check first"
            exit 1
        }
    }
}

# Records of spec/values.csv, as lists {row where value unit netlist}.
proc ::run::rows {folder} {
    set rows {}
    foreach line [lrange [split [string trim [slurp [file join $folder spec values.csv]]] \n] 1 end] {
        lappend rows [::csv::split $line]
    }
    return $rows
}

# Values of one row at the locked corners, as corner -> value.
proc ::run::row_values {rows name} {
    variable corners
    set values [dict create]
    foreach record $rows {
        lassign $record row where value
        if {$row eq $name && $where in $corners} {
            dict set values $where $value
        }
    }
    if {[dict size $values] == 0} {
        error "the run has no values of row $name"
    }
    return $values
}

# Figures that a bench printed at one corner.
proc ::run::bench_figures {folder bench corner} {
    set figures [dict create]
    foreach line [split [slurp [file join $folder spec $bench $corner command.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Name of the run: its time, the commit that make signoff stamped, its verdict.
proc ::run::name {folder} {
    set report [slurp [file join $folder report.json]]
    if {![regexp {"verdict":\s*"(\w+)"} $report -> verdict]} {
        error "report.json holds no verdict"
    }
    set text "signoff run of [Time [file join $folder report.json]]"
    append text [Commit [file join [file dirname $folder] [file tail $folder].commit]]
    append text ", SIGNOFF $verdict"
}

# Name of the swing records: their time and the commit that make stamped.
proc ::run::records_name {records} {
    set stamp [file join $records swingsearch.commit]
    if {![file readable $stamp]} {
        error "no $stamp; run make records first"
    }
    return "`make swing-records` of [Time $stamp][Commit $stamp]"
}

proc ::run::Time {path} {
    return "[clock format [file mtime $path] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
}

# Words naming the commit in a stamp file, empty without one.
proc ::run::Commit {stamp} {
    if {[file readable $stamp] && [string trim [slurp $stamp]] ne {}} {
        return " on commit [string trim [slurp $stamp]]"
    }
    return {}
}

# Cells that a bench's runs in a folder simulated from their layout. signoff
# calls a run schematic while any of its cells has no layout.
proc ::run::extracted_cells {folder bench} {
    set cells {}
    foreach path [glob -nocomplain [file join $folder spec $bench * cells.spice]] {
        foreach {- cell} [regexp -all -inline -line {^\* (\S+), extracted by Magic$} [slurp $path]] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    lsort $cells
}
