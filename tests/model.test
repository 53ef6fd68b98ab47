# Model tests in Icarus

source [file join [file dirname [info script]] common.tcl]
foreach library {spectrum model} {
    source [file join $root tcl $library.tcl]
}

# Compile the model in a fresh folder with the parameters of a case file.
proc model_case {name {drop {}}} {
    set folder [file join [::tcltest::temporaryDirectory] model-$name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root tests cases model_ideal.params]]
    set params [dict create {*}[read $channel]]
    close $channel
    if {$drop ne {}} {
        dict unset params $drop
    }
    ::model::write_params $folder $params
    ::model::compile $folder
    return $folder
}

test model-ideal-biquad {with 5 MHz OTAs and the post-filter's pole at 3 MHz, f0 is 1/(2 pi R C), Q is Rq/R and the gain Rq/R1} -body {
    # C = C0 + 6 Cu = 16 pF and R = 500 kOhm give 19.894 kHz. The OTAs' finite
    # bandwidth lowers f0 by about 0.5% and raises Q by about 4%.
    set figures [::model::bandpass [model_case ideal] 6 6]
    list [near [dict get $figures f0] [expr {1.0 / (2 * acos(-1) * 500e3 * 16e-12)}] 0.01] \
        [near [dict get $figures q] 2.0 0.05] [expr {abs([dict get $figures gain_db]) < 0.5}]
} -result {1 1 1}

test model-supply-flag {OUT_VALID is asserted only while VDD is at or above 1.62 V} -body {
    string match "*OUT_VALID followed VDD*" [::model::run [model_case supply] mode=supply ta=0 tb=0]
} -result 1

test model-missing-parameter {a parameter that no block simulation gave fails} -body {
    model_case missing C0
} -returnCodes error -match glob -result {*C0 is missing*}
