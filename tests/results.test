# README results table

source [file join [file dirname [info script]] common.tcl]

# Write a README with empty results markers and return its path.
proc scratch_readme {} {
    set path [file join [::tcltest::temporaryDirectory] README-[incr ::readmes].md]
    set channel [open $path w]
    puts $channel "# Case\n\n<!-- results begin -->\n<!-- results end -->\n"
    close $channel
    return $path
}
set readmes 0

test results-open-run "an OPEN run gives each row its limit and status" -body {
    cd $root
    set readme [scratch_readme]
    exec tclsh tcl/results.tcl tests/cases/results_open tests/cases/config_top.toml $readme
    set channel [open $readme]
    set text [read $channel]
    close $channel
    list [regexp {verdict SIGNOFF OPEN} $text] \
        [regexp {\| gain \| ≥ 0 \|  \| 1.5 \| -0.25 \| schematic \| missed \|} $text]
} -result {1 1}

test results-extracted-view "a row whose bench ran a drawn cell names it in the View column" -body {
    cd $root
    set readme [scratch_readme]
    exec tclsh tcl/results.tcl tests/cases/results_extracted tests/cases/config_top.toml $readme
    set channel [open $readme]
    set text [read $channel]
    close $channel
    regexp {\| gain \| ≥ 0 \|  \| 1.5 \| -0.25 \| extracted tobiq_integrator \| missed \|} $text
} -result 1

test results-fail-run "a FAIL run is refused and the README is left as it was" -body {
    cd $root
    set readme [scratch_readme]
    set status [catch {exec tclsh tcl/results.tcl tests/cases/results_fail tests/cases/config_top.toml $readme} message]
    set channel [open $readme]
    set text [read $channel]
    close $channel
    list $status [string match "*SIGNOFF FAIL*" $message] [regexp {\| gain \|} $text]
} -result {1 1 0}
