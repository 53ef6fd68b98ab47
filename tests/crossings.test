# Crossings configuration and judging

source [file join [file dirname [info script]] common.tcl]
source [file join $root tcl crossings.tcl]

test crossings-config "the crossings configuration keeps benches and drops locked parts" -body {
    cd $root
    set target [file join [temporaryDirectory] crossings.toml]
    write_config tests/cases/config_top.toml $target {hot {ff 1.62 85 low} cold {fs 1.62 0 {}}}
    set channel [open $target]
    set text [read $channel]
    close $channel
    list [regexp {include\s*=} $text] [regexp {\[\[spec\]\]} $text] \
        [regexp {name = "hot"\nprocess = "ff"\nvdd = 1.62\ntemp = 85\nres = "low"\ncap = "low"} $text] \
        [regexp {name = "cold"\nprocess = "fs"\nvdd = 1.62\ntemp = 0\n\n} $text] \
        [regexp {\[\[bench\]\]\nname = "ac"} $text]
} -result {0 0 1 1 1}

test crossings-config-valid "signoff reads the crossings configuration" -body {
    cd $root
    set target [file join [temporaryDirectory] crossings_valid.toml]
    write_config signoff/tobiq.toml $target {hot {ff 1.62 85 low}}
    exec signoff validate $target
} -match glob -result "*valid*"

test crossings-judge "a figure is judged against the row on it" -body {
    set rows [list [dict create name a figure ac.q min 1.8 max 2.2] [dict create name b figure noise.vn_uvrms max 90 stretch true]]
    list [judge $rows ac.q 2.0] [judge $rows ac.q 2.3] [judge $rows noise.vn_uvrms 100] [judge $rows power.power_uw 1]
} -result {{{≥ 1.8, ≤ 2.2} 1} {{≥ 1.8, ≤ 2.2} 0} {{} {}} {{} {}}}
