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

test model-enable {with EN low OUT sits at VMID under a full-scale tone with 50 mV of offset, and OUT_VALID is low until the wake-up time has passed} -body {
    # EN falls at 0.5 ms, rises at 1 ms and the run ends at 1.5 ms. OUT is
    # read from 0.1 ms after EN falls, once the post-filter has settled.
    set output [::model::run [model_case enable] mode=enable ta=6 tb=6 amplitude=0.28]
    regexp {held = (\S+)} $output -> held
    regexp {valid_low = (\d)} $output -> low
    regexp {valid_after_wake = (\d)} $output -> woken
    list [expr {$held < 1e-3}] $low $woken
} -result {1 1 1}
