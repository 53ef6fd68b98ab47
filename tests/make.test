# Configuration names and make's corner check

source [file join [file dirname [info script]] common.tcl]
source [file join $root tcl config.tcl]

# Run make in the project and return {status output}.
proc run_make {args} {
    set status [catch {exec make -C $::root --no-print-directory {*}$args 2>@1} output]
    list $status $output
}

test config-corners "corners come from the included limits file" -body {
    cd $root
    ::config::names tests/cases/config_top.toml corner
} -result {tt_1v80_27C ss_1v62_85C}

test config-benches "benches come from the configuration itself" -body {
    cd $root
    ::config::names tests/cases/config_top.toml bench
} -result {ac}

test config-missing "a missing configuration is an error" -body {
    cd $root
    ::config::names tests/cases/no_such_config.toml corner
} -returnCodes error -match glob -result "cannot read configuration*"

test config-wrong-kit-corner "a corner of another kit is refused by name" -body {
    cd $root
    set status [catch {exec tclsh tcl/config.tcl corners tests/cases/config_top.toml nokit_1v80_27C} message]
    list $status [string match "*'nokit_1v80_27C' is not a corner*tt_1v80_27C, ss_1v62_85C*" $message]
} -result {1 1}

# A wrong corner must stop make before signoff empties any run folder.
foreach {name target corner} {
    sim-nokit sim nokit_1v80_27C
    sim-typo sim tt_9v99_27C
    trim-nokit trim nokit_1v80_27C
    trim-not-a-corner trim trim_test
} {
    test make-$name "make $target refuses CORNER=$corner and leaves earlier runs alone" -setup {
        set marker [file join $root build signoff tobiq.sim.ac earlier-run]
        file mkdir [file dirname $marker]
        close [open $marker w]
    } -body {
        lassign [run_make $target CORNER=$corner] status output
        list [expr {$status != 0}] [string match "*'$corner' is not a corner*" $output] \
            [string match "*SIGNOFF*" $output] [file exists $marker]
    } -cleanup {
        file delete $marker
    } -result {1 1 0 1}
}

# Copy the project's sources, without build/, into a fresh folder and return it.
proc fresh_tree {name} {
    set tree [file join [::tcltest::temporaryDirectory] $name]
    file delete -force $tree
    file mkdir $tree
    foreach item {Makefile cells bench tcl layout model signoff tests} {
        file copy [file join $::root $item] $tree
    }
    return $tree
}

test make-sim-fresh-tree "make sim draws the layout first in a tree without build/layout" -setup {
    set tree [fresh_tree sim-tree]
} -body {
    set status [catch {exec make -C $tree --no-print-directory sim CORNER=tt_1v80_27C \
        CONFIG=tests/cases/config_sim.toml 2>@1} output]
    set drawn [string first "== drawing tobiq_integrator" $output]
    set ran [string first "== power at tt_1v80_27C: passed" $output]
    list $status [expr {$drawn >= 0 && $ran > $drawn}] [string match "*every bench passed*" $output]
} -cleanup {
    file delete -force $tree
} -result {0 1 1}

# Commands that read a run stop with one line, not a stack trace, without one.
foreach target {budget records datasheet results} {
    test make-$target-without-run "make $target without a signoff run prints one line" -setup {
        set tree [fresh_tree $target-tree]
    } -body {
        set status [catch {exec make -C $tree --no-print-directory $target 2>@1} output]
        list [expr {$status != 0}] [string match "*no signoff run in build/signoff/tobiq*" $output] \
            [string match "*while executing*" $output]
    } -cleanup {
        file delete -force $tree
    } -result {1 1 0}
}

test budget-without-run "the budget script itself stops with one line without a run" -body {
    set status [catch {exec tclsh [file join $root tcl budget.tcl] [file join [::tcltest::temporaryDirectory] no-run] 2>@1} output]
    list $status [string match "budget: no signoff run*" $output] [string match "*while executing*" $output]
} -result {1 1 0}

test make-swing-records-missing-level "make swing-records fails and names a corner that printed no 1% level" -setup {
    set records [file join [::tcltest::temporaryDirectory] swing-records]
    file delete -force $records
} -body {
    lassign [run_make swing-records CONFIG=tests/cases/config_swing.toml RECORDS=$records] status output
    list [expr {$status != 0}] [string match "*== swingsearch at tt_1v80_27C: passed*" $output] \
        [string match "*== swingsearch at ss_1v62_85C: passed*" $output] \
        [regexp -line {^make swing-records: failed or printed no level at ss_1v62_85C$} $output] \
        [file exists [file join $records tt_1v80_27C swingsearch.log]]
} -cleanup {
    file delete -force $records
} -result {1 1 0 1 1}
