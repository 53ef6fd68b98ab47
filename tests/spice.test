# ngspice runs of the command benches

source [file join [file dirname [info script]] common.tcl]

# Run a resistor divider through ::spice::run, with extra control lines.
proc divider {name control} {
    set folder [file join [::tcltest::temporaryDirectory] spice-$name]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    ::spice::run $name [join [list "* divider" "V1 a 0 1" "R1 a b 1k" "R2 b 0 1k" \
        ".control" "set num_threads=1" "op" "print v(b)" {*}$control ".endc" ".end"] \n] {}
}

test spice-settled-op "a settled operating point passes" -body {
    regexp -line {^v\(b\)\s*=\s*5\.0+e-01} [divider settled {}]
} -result 1

test spice-transient-op "a fallback to the transient operating point is refused" -body {
    divider fallback {{echo "Note: Transient op started"}}
} -returnCodes error -match glob -result "*Transient op started*"
