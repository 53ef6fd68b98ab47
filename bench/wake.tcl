# Tobiq power-down and wake-up after trim

source [file join [file dirname [info script]] .. tcl tobiq.tcl]

# EN timing, in us: falls, rises, then a 1 us low pulse while the filter runs
set fall 100
set rise 400
set pulse 1000
set stop 1400

::tobiq::main {
    set result [::tobiq::trim]
    set n [dict get $result n]

    # full scale at IN with 50 mV of offset, EN through 1k with 10 ns edges
    set amplitude [::tobiq::full_scale_input $result]
    set edge 0.01
    set points [list 0 {{vdd}} ${fall}u {{vdd}} [expr {$fall + $edge}]u 0 ${rise}u 0 [expr {$rise + $edge}]u {{vdd}} \
        ${pulse}u {{vdd}} [expr {$pulse + $edge}]u 0 [expr {$pulse + 1}]u 0 [expr {$pulse + 1 + $edge}]u {{vdd}}]
    set fixture [join [list \
        [::tobiq::fixture $n dc "VSIG sig vref SIN(0.05 $amplitude 20k)" static {} en] \
        "VEN en_drive 0 PWL([join $points])" "REN en_drive en 1k" \
        ".option method=gear reltol=1e-4"] \n]
    puts "wake: EN low from $fall to $rise us, then low for 1 us at $pulse us, at trim step $n"
    ::tobiq::run_deck wake "Tobiq power-down and wake-up at trim step $n" $fixture \
        [list "tran 100n ${stop}u 0 100n" "write wake.raw v(out) v(vmid)"] wake.raw
    set plot [::spice::plot wake.raw]
    set times [::raw::vector $plot time]
    set out [lmap o [::raw::vector $plot v(out)] m [::raw::vector $plot v(vmid)] {expr {$o - $m}}]

    # OUT against VMID over the last 100 us of power-down
    set held [::measure::peak $times $out [expr {($rise - 100) * 1e-6}] [expr {$rise * 1e-6}]]
    ::tobiq::figure pd_out_mv [expr {$held * 1e3}]

    # settled amplitude over the five periods before the pulse
    set settled [::measure::tone $times $out 20e3 20e3 [expr {($pulse - 250) * 1e-6}] 5]
    ::tobiq::figure out_settled_mv [expr {$settled * 1e3}]

    # time to within 1% after EN rises, and after the pulse
    set wake [::measure::settling $times $out 20e3 [expr {$rise * 1e-6}] [expr {$pulse * 1e-6}] $settled 0.01 5e-6]
    set recover [::measure::settling $times $out 20e3 [expr {$pulse * 1e-6}] [expr {$stop * 1e-6}] $settled 0.01 5e-6]
    puts [format "wake: OUT held within %.3f mV of VMID, within 1%% of %.1f mV %.1f us after EN rose and %.1f us after the pulse" \
        [expr {$held * 1e3}] [expr {$settled * 1e3}] [expr {$wake * 1e6}] [expr {$recover * 1e6}]]
    ::tobiq::figure wake_us [expr {$wake * 1e6}]
    ::tobiq::figure recover_us [expr {$recover * 1e6}]
}
