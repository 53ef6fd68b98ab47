# Signoff configuration names

namespace eval ::config {}

# Return the names of every [[table]] entry in a configuration and its includes.
proc ::config::names {path table} {
    if {![file readable $path]} {
        error "cannot read configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set section {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included] && $section eq {}} {
            lappend names {*}[names $included $table]
        } elseif {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
        } elseif {[regexp {^\[(\w+)\]} $line -> section]} {
        } elseif {$section eq $table && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Return the [[spec]] rows of a configuration and its includes, each a dict of
# its keys (name, figure, min, max, unit, stretch) as written.
proc ::config::specs {path} {
    if {![file readable $path]} {
        error "cannot read configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set section {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included] && $section eq {}} {
            lappend rows {*}[specs $included]
        } elseif {[regexp {^\[\[?(\w+)\]\]?} $line -> section]} {
            if {$section eq "spec"} {
                lappend rows [dict create]
            }
        } elseif {$section eq "spec" && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            set value [string trim $value]
            regexp {^"(.*)"$} $value -> value
            lset rows end [dict replace [lindex $rows end] $key $value]
        }
    }
    return $rows
}

# Print the corner or bench names one a line, or with NAME exit 1 unless it is one of them.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3 || [lindex $argv 0] ni {corners benches}} {
        puts stderr "usage: tclsh tcl/config.tcl corners|benches CONFIG \[NAME\]"
        exit 2
    }
    lassign $argv kind path wanted
    set table [dict get {corners corner benches bench} $kind]
    if {[catch {::config::names $path $table} names]} {
        puts stderr "config: $names"
        exit 2
    }
    if {[llength $names] == 0} {
        puts stderr "config: $path names no $table"
        exit 2
    }
    if {[llength $argv] == 2} {
        puts [join $names \n]
        exit 0
    }
    if {$wanted ni $names} {
        puts stderr "config: '$wanted' is not a $table of $path; choose one of: [join $names {, }]"
        exit 1
    }
}
