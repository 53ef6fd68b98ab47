# Tobiq trim bank layout

set folder build/layout
file mkdir $folder
file delete {*}[glob -nocomplain $folder/tobiq_capbank*.mag]
addpath $folder
snap internal
source [file join [file dirname [info script]] draw.tcl]

# Join metal2 to metal4 at x y, the two cuts side by side.
proc via24 {x y} {
    rect m2 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    square via2 [expr {$x - 0.25}] $y 0.32
    square via3 [expr {$x + 0.25}] $y 0.32
}

# generate the devices
device tobiq_capbank_unit sky130_fd_pr__cap_mim_m3_1 w 18.55 l 18.55
foreach fingers {1 2 4 8} {
    device tobiq_capbank_switch$fingers sky130_fd_pr__nfet_01v8 w 1 l 0.3 nf $fingers guard 0
}
device tobiq_capbank_hold sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 guard 0
device tobiq_capbank_mirror sky130_fd_pr__pfet_01v8 w 0.5 l 12 guard 1 viagl 100 viagr 100
device tobiq_capbank_diode sky130_fd_pr__nfet_01v8 w 4 l 1 guard 1 viagl 100 viagr 100
device tobiq_capbank_level sky130_fd_pr__pfet_01v8_lvt w 2 l 2 guard 1 viagl 100 viagr 100
device tobiq_capbank_trickle sky130_fd_pr__pfet_01v8 w 0.42 l 20 guard 1 viagb 100
device tobiq_capbank_resistor sky130_fd_pr__res_high_po_0p69 w 0.69 l 106.15 guard 0

load tobiq_capbank -silent
puts "tobiq_capbank: placing the capacitor array"

# capacitor array: 6 x 5 units in a ring of dummies
set pitchX 22.0
set pitchY 21.0
set columns 8
set rows 7
set pattern {
    {VG P3 VG VG P3 VG}
    {P3 P2 VG VG P2 P3}
    {VG P1 P0 VG P1 VG}
    {P3 P2 VG VG P2 P3}
    {VG P3 VG VG P3 VG}
}
proc cx {i} {expr {11.0 + 22.0 * $i}}
proc cy {j} {expr {10.5 + 21.0 * $j}}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        place tobiq_capbank_unit [cx $i] [cy $j]
    }
}

# join the bottom plates: FB inside, VSS on the ring
rect m3 22.795 22.025 153.205 124.975
rect m3 0.795 1.025 175.205 19.975
rect m3 0.795 127.025 175.205 145.975
rect m3 0.795 1.025 21.205 145.975
rect m3 154.795 1.025 175.205 145.975

# tie each dummy's top plate to its bottom plate
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            rect m4 [expr {[cx $i] + 8.345}] [expr {[cy $j] - 4.0}] [expr {[cx $i] + 9.9}] [expr {[cy $j] + 4.0}]
        }
    }
}

# bring FB out on metal5 from the bottom-plate strip of one unit
rect m4 152.3 72.9 153.55 74.1
square via4 152.925 73.5 1.2
rect m5 152.2 72.7 177.0 74.3

# route the top plates on metal5, one track per net in each row, to metal4 buses
# Magic refuses a via4 over the plate's own contact, so each via sits on a metal4 tab
# to the left of its plate.
array set bus {VG -4.0 P3 -8.0 P2 -12.0 P1 -16.0 P0 -20.0}
set reach [dict create]
foreach row $pattern j {5 4 3 2 1} {
    set tracks {}
    foreach net $row {
        if {$net ni $tracks} {
            lappend tracks $net
        }
    }
    foreach net $tracks offset [lrange {5.0 0.0 -5.0} 0 [llength $tracks]-1] {
        set y [expr {[cy $j] + $offset}]
        set right $bus($net)
        foreach name $row i {1 2 3 4 5 6} {
            if {$name eq $net} {
                rect m4 [expr {[cx $i] - 11.4}] [expr {$y - 0.8}] [expr {[cx $i] - 9.805}] [expr {$y + 0.8}]
                square via4 [expr {[cx $i] - 10.6}] $y 1.2
                set right [expr {[cx $i] - 10.6}]
            }
        }
        rect m5 [expr {$bus($net) - 0.8}] [expr {$y - 0.8}] [expr {$right + 0.8}] [expr {$y + 0.8}]
        square via4 $bus($net) $y 1.2
        dict lappend reach $net $y
    }
}

puts "tobiq_capbank: placing the switches"

# switches in the isolated p-well, holds in the deep n-well's own n-well
set switchX -40.0
set holdX -50.0
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {40.0 + 4.0 * $bit}]
    set fingers [expr {1 << $bit}]
    place tobiq_capbank_switch$fingers $switchX $y
    place tobiq_capbank_hold $holdX $y

    # join sources to VG and drains to the plate on metal2
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$switchX + ($k - $fingers / 2.0) * 0.59}]
        if {$k % 2 == 0} {
            via1 $x [expr {$y + 0.28}]
        } else {
            via1 $x [expr {$y - 0.28}]
        }
    }
    set first [expr {$switchX - $fingers / 2.0 * 0.59}]
    rect m2 [expr {$first - 0.16}] [expr {$y + 0.12}] [expr {$bus(VG) + 0.1}] [expr {$y + 0.44}]
    via24 $bus(VG) [expr {$y + 0.28}]
    via1 [expr {$holdX + 0.32}] [expr {$y - 0.28}]
    rect m2 [expr {$holdX + 0.16}] [expr {$y - 0.44}] $bus(P$bit) [expr {$y - 0.12}]
    via24 $bus(P$bit) [expr {$y - 0.28}]
    dict lappend reach P$bit [expr {$y - 0.28}]
    dict lappend reach VG [expr {$y + 0.28}]

    # return the hold to HOLD on metal2
    via1 [expr {$holdX - 0.32}] [expr {$y + 0.28}]
    rect m2 -55.16 [expr {$y + 0.12}] [expr {$holdX - 0.16}] [expr {$y + 0.44}]

    # join the gates to the code pin on metal1, along both rows of gate contacts
    set last [expr {$switchX + ($fingers / 2.0 - 0.5) * 0.59 + 0.145}]
    rect m1 -60.0 [expr {$y + 0.66}] $last [expr {$y + 0.935}]
    rect m1 [expr {$holdX - 0.155}] [expr {$y - 0.935}] $last [expr {$y - 0.66}]
    label_port T$bit m1 -60.0 [expr {$y + 0.66}] -59.6 [expr {$y + 0.935}]
}

# draw the metal4 buses over every track and via
foreach net {VG P3 P2 P1 P0} {
    set ys [dict get $reach $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    rect m4 [expr {$bus($net) - 0.8}] $low [expr {$bus($net) + 0.8}] $high
}

# wells: deep n-well with its n-well ring on NW, the switches' p-well inside
rect dnwell -58.0 34.0 -31.0 57.0
rect nwell -58.4 33.6 -30.6 35.6
rect nwell -58.4 55.4 -30.6 57.4
rect nwell -58.4 33.6 -56.4 57.4
rect nwell -32.6 33.6 -30.6 57.4
rect nwell -56.4 35.6 -47.3 55.4
rect pwell -47.3 35.6 -32.6 55.4

# tap WELL and NW at both ends, for latch-up
rect psubdiff -44.0 36.0 -36.0 37.6
rect psc -43.6 36.9 -36.4 37.4
rect li -43.8 36.1 -36.2 37.5
rect mcon -43.6 36.15 -36.4 36.5
rect m1 -43.8 36.0 -36.2 36.65
rect psubdiff -44.0 53.6 -36.0 55.0
rect psc -43.6 53.9 -36.4 54.7
rect li -43.8 53.8 -36.2 54.8
rect nsubdiff -54.0 55.8 -34.0 57.0
rect nsc -53.6 56.2 -34.4 56.6
rect li -53.8 56.1 -34.2 56.7
rect nsubdiff -54.0 34.0 -34.0 35.2
rect nsc -53.6 34.2 -34.4 34.6
rect li -53.8 34.05 -34.2 35.15
rect mcon -53.6 34.75 -34.4 35.0
rect m1 -53.8 34.7 -34.2 35.05

puts "tobiq_capbank: placing the well bias"

# well bias: mirror and level pfets on VDD, diode nfets on VSS
place tobiq_capbank_diode -52.0 18.0
place tobiq_capbank_diode -46.0 18.0
place tobiq_capbank_level -38.0 18.0
place tobiq_capbank_mirror -40.0 10.0

# VSS: sources to guard rings, and out to the dummy ring on metal3
rect m1 -53.33 17.5 -52.53 18.5
rect m1 -47.33 17.5 -46.53 18.5
rect m1 -50.9 15.3 -47.1 15.6
rect m1 -53.33 6.0 -53.1 15.3
rect m1 -53.33 6.0 -30.4 6.5
via1 -30.6 6.25
rect m2 -30.8 6.05 -29.7 6.45
rect m3 -30.3 6.0 2.0 6.5
square via2 -30.0 6.25 0.32

# VDD: sources to guard rings
rect m1 -46.83 9.8 -46.03 10.2
rect m1 -39.83 17.6 -39.03 18.4
rect m1 -46.83 11.0 -46.6 14.0
rect m1 -39.83 13.7 -39.6 16.3
rect m1 -46.83 13.7 -39.6 14.0

# WELL: diode, mirror drain, NW mirror gate and the p-well tap
rect m1 -51.47 20.0 -51.24 20.9
rect m1 -52.48 20.16 -51.24 20.9
rect m1 -52.0 20.6 -51.7 22.6
rect m1 -52.0 22.3 -36.8 22.6
rect m1 -46.2 20.39 -45.8 22.6
via1 -33.855 10.0
rect m2 -34.015 9.84 -33.695 22.61
via1 -33.855 22.45
rect m1 -36.9 22.3 -33.695 22.6
via1 -37.0 22.45
rect m2 -37.16 22.45 -36.84 36.3
via1 -37.0 36.3

# NW: level diode, NW mirror drain and the ring tap
rect m1 -36.97 19.0 -36.74 19.9
rect m1 -38.98 19.205 -36.74 19.9
via1 -45.355 19.75
via1 -37.5 19.75
rect m2 -45.5 19.6 -34.84 19.9
rect m2 -35.16 19.6 -34.84 34.875
via1 -35.0 34.875

# trickle pair above the well bias, both rings on VDD
# The rings' left sides stay on li so that WP can cross them on metal1. Their
# wells end 4.7 um under the deep n-well, which needs 4.5 um from a VDD well.
place tobiq_capbank_trickle -48.7 25.4
place tobiq_capbank_trickle -48.7 28.0

# VDD: up on metal2 to the lower ring, and the lower source to its ring
via1 -46.5 13.85
rect m2 -46.66 13.85 -46.34 24.36
via1 -46.5 24.36
rect m1 -38.67 25.19 -38.2 25.61
rect m1 -38.44 24.4 -38.2 25.61

# TRICKLE: lower drain to upper source on metal2
via1 -58.845 25.4
rect m2 -59.005 25.4 -58.685 28.0
via1 -58.845 28.0

# WELL: upper drain across to the WELL line on metal2
via1 -38.555 28.0
rect m2 -38.555 27.84 -36.84 28.16

# WP: the lower gate out to the left edge on metal1
rect m1 -60.0 25.815 -58.68 26.045

# VMID: the upper gate left and down on metal2 to the hold resistor's end
rect m1 -61.16 27.355 -58.68 27.585
via1 -61.0 27.47
rect m2 -61.16 5.04 -60.84 27.63
rect m2 -66.16 5.04 -60.84 5.36
via1 -66.0 5.2

puts "tobiq_capbank: placing the hold resistor"

# hold resistor, two segments in series from HOLD to VMID, between two dummies
place tobiq_capbank_resistor -72.0 60.0
place tobiq_capbank_resistor -69.0 60.0
place tobiq_capbank_resistor -66.0 60.0
place tobiq_capbank_resistor -63.0 60.0
rect m1 -69.295 114.3 -65.705 114.8

# HOLD under the dummy's strap on metal2
via1 -69.0 5.9
rect m2 -69.16 2.34 -68.84 6.06
rect m2 -69.16 2.34 -54.84 2.66
rect m2 -55.16 2.34 -54.84 52.44

# short both dummies to VSS on metal2
foreach x {-72.0 -63.0} {
    via1 $x 5.9
    via1 $x 114.1
    rect m2 [expr {$x - 0.16}] 5.74 [expr {$x + 0.16}] 114.26
}
rect m2 -72.16 113.94 -62.84 114.26
rect m1 -63.295 6.0 -53.1 6.5

# ports
label_port VG m4 -4.8 100.0 -3.2 101.0
label_port FB m5 176.0 72.7 177.0 74.3
label_port VMID m1 -66.295 4.875 -65.705 5.5
label_port IB m1 -40.0 10.455 -39.0 10.685
label_port WP m1 -60.0 25.815 -59.6 26.045
label_port VDD m1 -44.0 13.7 -42.0 14.0
label_port VSS m1 -45.0 6.0 -43.0 6.5

save $folder/tobiq_capbank
puts "tobiq_capbank: wrote $folder/tobiq_capbank.mag"

# check
report_drc tobiq_capbank
quit -noprompt
