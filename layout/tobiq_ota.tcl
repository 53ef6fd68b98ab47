# Tobiq OTA layout

set folder build/layout
file mkdir $folder
file delete {*}[glob -nocomplain $folder/tobiq_ota*.mag]
addpath $folder
snap internal
source [file join [file dirname [info script]] draw.tcl]

# Join metal2 to metal3 at x y.
proc via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.32
}

# Join metal3 to metal4 at x y.
proc via3 {x y} {
    square m3 $x $y 0.4
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

# Horizontal and vertical wires, centred on y or x.
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Drop a via1 at x on the bus of each net in a row.
proc tap {x net buses} {
    via1 $x [dict get $buses $net]
}

# generate the devices
set guard {guard 1 viagl 100 viagr 100}
device tobiq_ota_load sky130_fd_pr__pfet_01v8 w 8 l 4 topc 1 botc 0 {*}$guard
device tobiq_ota_pair_inn sky130_fd_pr__pfet_01v8_lvt w 12.5 l 4 nf 2 topc 1 botc 0 {*}$guard
device tobiq_ota_pair_inp sky130_fd_pr__pfet_01v8_lvt w 12.5 l 4 nf 2 topc 0 botc 1 {*}$guard
device tobiq_ota_mirror sky130_fd_pr__nfet_01v8 w 20 l 5 topc 1 botc 0 {*}$guard
device tobiq_ota_output sky130_fd_pr__nfet_01v8 w 16 l 1 topc 1 botc 0 {*}$guard
device tobiq_ota_r3 sky130_fd_pr__res_high_po_0p69 w 0.69 l 37.31 guard 0
device tobiq_ota_r4 sky130_fd_pr__res_high_po_0p69 w 0.69 l 36.27 guard 0
device tobiq_ota_r1 sky130_fd_pr__res_high_po_0p69 w 0.69 l 34.42 guard 0
device tobiq_ota_cc sky130_fd_pr__cap_mim_m3_1 w 13 l 13
device tobiq_ota_down sky130_fd_pr__nfet_01v8 w 0.42 l 1 topc 1 botc 0 {*}$guard
device tobiq_ota_hold_n sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 topc 1 botc 0 {*}$guard
device tobiq_ota_hold_p sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 topc 0 botc 1 {*}$guard

load tobiq_ota -silent

# Trunks on metal3, one a net, and the metal4 links between the two halves
set trunk [dict create VDD 1.15 VSS 2.15 OUT 8.7 TAIL 14.15 IB 15.15 SINK3 20.45 SINK4 23.1 \
    MIRROR 28.3 STAGE1 30.45 TAIL_R 43.8 MIRROR_R 48.1 STAGE1_R 51.35 INN 53.5 INP 57.8 \
    EN 97.5 ENB 98.5 VSS_R 99.5]
set reach [dict create]
proc drop {net y} {
    global trunk reach
    via2 [dict get $trunk $net] $y
    dict lappend reach $net $y
}

puts "tobiq_ota: placing the load mirror"

# load mirror: XM10 (R), the tail (T) and the output load (O), a dummy (D) at each end
# Rows in every block stand 0.5 um apart, because abutted rings leave their metal1 and contacts too close.
set patterns {
    {D O T O T O D}
    {D O O R O O D}
    {D O T O T O D}
}
set drainNet {O OUT T TAIL R IB}
foreach row $patterns k {0 1 2} {
    set yc [expr {53.655 + 9.81 * $k}]
    set buses [dict create VDD [expr {$yc - 3.3}] OUT [expr {$yc - 2.0}] TAIL [expr {$yc - 0.7}] IB [expr {$yc + 0.6}]]
    set gate [expr {$yc + 4.14}]
    foreach kind $row i {0 1 2 3 4 5 6} {
        set xc [expr {2.715 + 5.43 * $i}]
        place tobiq_ota_load $xc $yc
        tap [expr {$xc - 2.145}] VDD $buses
        if {$kind eq "D"} {
            tap [expr {$xc + 2.145}] VDD $buses
            if {$i == 0} {
                rect m1 [expr {$xc - 2.7}] [expr {$yc + 4.025}] [expr {$xc - 1.9}] [expr {$yc + 4.255}]
            } else {
                rect m1 [expr {$xc + 1.9}] [expr {$yc + 4.025}] [expr {$xc + 2.7}] [expr {$yc + 4.255}]
            }
        } else {
            tap [expr {$xc + 2.145}] [dict get $drainNet $kind] $buses
            via1 $xc $gate

            # Shield the gate from the OUT and TAIL buses with metal1 off the source. IB must see VDD,
            # not OUT, TAIL or VSS, or it lags VDD at 400 kHz and the loads carry the ripple into OUT.
            foreach net {OUT TAIL} {
                if {[dict exists $buses $net]} {
                    set y [dict get $buses $net]
                    rect m1 [expr {$xc - 2.2}] [expr {$y - 0.3}] [expr {$xc + 1.8}] [expr {$y + 0.3}]
                }
            }
        }
    }
    for {set i 0} {$i <= 7} {incr i} {
        tap [expr {5.43 * $i}] VDD $buses
    }
    set nets [expr {$k == 1 ? {VDD OUT IB} : {VDD OUT TAIL}}]
    foreach net $nets {
        hwire m2 -0.2 38.2 [dict get $buses $net] 0.32
        drop $net [dict get $buses $net]
    }
    hwire m2 -0.2 38.2 $gate 0.32
    drop IB $gate
}

puts "tobiq_ota: placing the input pair"

# input pair, common centroid: XM1 (A) on INN, XM2 (B) on INP
set patterns {
    {B A A B}
    {A B B A}
}
foreach row $patterns k {0 1} {
    set yc [expr {55.905 + 14.31 * $k}]
    set buses [dict create TAIL [expr {$yc - 4.0}] MIRROR [expr {$yc - 1.5}] STAGE1 [expr {$yc + 1.0}]]
    foreach kind $row i {0 1 2 3} {
        set xc [expr {45.36 + 9.72 * $i}]
        if {$kind eq "A"} {
            place tobiq_ota_pair_inn $xc $yc
            tap $xc MIRROR $buses
            set gate [expr {$yc + 6.39}]
        } else {
            place tobiq_ota_pair_inp $xc $yc
            tap $xc STAGE1 $buses
            set gate [expr {$yc - 6.39}]
        }
        tap [expr {$xc - 4.29}] TAIL $buses
        tap [expr {$xc + 4.29}] TAIL $buses
        via1 [expr {$xc - 2.145}] $gate
        via1 [expr {$xc + 2.145}] $gate
    }
    for {set i 0} {$i <= 4} {incr i} {
        tap [expr {40.5 + 9.72 * $i}] TAIL $buses
    }
    foreach net {TAIL MIRROR STAGE1} {
        hwire m2 40.3 79.6 [dict get $buses $net] 0.32
    }
    drop TAIL_R [dict get $buses TAIL]
    drop MIRROR_R [dict get $buses MIRROR]
    drop STAGE1_R [dict get $buses STAGE1]
    foreach {net offset} {INN 6.39 INP -6.39} {
        hwire m2 40.3 79.6 [expr {$yc + $offset}] 0.32
        drop $net [expr {$yc + $offset}]
    }
}

puts "tobiq_ota: placing the first-stage mirror"

# first-stage mirror: XM3 (A) and XM4 (B) interdigitated, a dummy (D) at each end
set patterns {
    {D B A B A D}
    {D A B A B D}
}
set sourceNet {A SINK3 B SINK4}
set drainNet {A MIRROR B STAGE1}
foreach row $patterns k {0 1} {
    set yc [expr {10.63 + 21.76 * $k}]
    set buses [dict create VSS [expr {$yc - 8.0}] SINK3 [expr {$yc - 5.5}] SINK4 [expr {$yc - 4.3}] \
        MIRROR [expr {$yc - 1.5}] OUT [expr {$yc + 1.5}] STAGE1 [expr {$yc + 6.12}]]
    set gate [expr {$yc + 10.12}]
    foreach kind $row i {0 1 2 3 4 5} {
        set xc [expr {3.215 + 6.43 * $i}]
        place tobiq_ota_mirror $xc $yc
        if {$kind eq "D"} {
            tap [expr {$xc - 2.645}] VSS $buses
            tap [expr {$xc + 2.645}] VSS $buses
            if {$i == 0} {
                rect m1 [expr {$xc - 3.2}] [expr {$yc + 10.005}] [expr {$xc - 2.4}] [expr {$yc + 10.235}]
            } else {
                rect m1 [expr {$xc + 2.4}] [expr {$yc + 10.005}] [expr {$xc + 3.2}] [expr {$yc + 10.235}]
            }
        } else {
            tap [expr {$xc - 2.645}] [dict get $sourceNet $kind] $buses
            tap [expr {$xc + 2.645}] [dict get $drainNet $kind] $buses
            via1 $xc $gate
        }
    }
    for {set i 0} {$i <= 6} {incr i} {
        tap [expr {6.43 * $i}] VSS $buses
    }
    foreach net {SINK3 SINK4 MIRROR STAGE1} {
        hwire m2 -0.2 38.8 [dict get $buses $net] 0.32
        drop $net [dict get $buses $net]
    }
    hwire m2 -0.2 38.8 $gate 0.32
    drop MIRROR $gate
    drop VSS [dict get $buses VSS]
    if {$k == 1} {
        hwire m2 -0.2 38.8 [dict get $buses VSS] 0.32
    }
}

puts "tobiq_ota: placing the output device"

# output device XM5 beside the mirror, on the bottom row's buses
place tobiq_ota_output 40.8 8.63
via1 40.155 2.63
via1 39.585 2.63
via1 42.015 2.63
via1 41.445 12.13
via1 40.8 16.75
hwire m2 -0.2 84.9 2.63 0.32
hwire m2 -0.2 41.6 12.13 0.32
drop OUT 12.13
hwire m2 38.8 41.0 16.75 0.32

puts "tobiq_ota: placing the resistors"

# resistor row: dummy, XR3 (A) and XR4 (B) interdigitated in 17 segments each, dummy, XR1 in 5 segments
proc rx {index} {expr {43.585 + 1.17 * $index}}
set base 6.7
for {set index 0} {$index <= 40} {incr index} {
    if {$index == 0 || $index == 35 || ($index < 35 && $index % 2 == 1)} {
        place tobiq_ota_r3 [rx $index] [expr {$base + 18.655}]
    } elseif {$index < 35} {
        place tobiq_ota_r4 [rx $index] [expr {$base + 18.135}]
    } else {
        place tobiq_ota_r1 [rx $index] [expr {$base + 17.21}]
    }
}

# short each dummy end to end and tie it to VSS
foreach index {0 35} {
    rect m1 [expr {[rx $index] - 0.295}] 2.4 [expr {[rx $index] + 0.295}] 46.06
    via1 [rx $index] 2.63
}

# chain the segments, top and bottom in turn
for {set k 1} {$k < 17} {incr k} {
    foreach first [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
        if {$first % 2 == 1} {
            set y [expr {$k % 2 ? 45.82 : 4.95}]
        } else {
            set y [expr {$k % 2 ? 43.43 : 6.45}]
        }
        via1 [rx $first] $y
        via1 [rx [expr {$first + 2}]] $y
        hwire m2 [rx $first] [rx [expr {$first + 2}]] $y 0.32
    }
}

# XR3 and XR4 start on the mirror's source buses and end together on the dummy
hwire m2 -0.2 [expr {[rx 1] + 0.2}] 5.13 0.32
via1 [rx 1] 5.13
hwire m2 -0.2 [expr {[rx 2] + 0.2}] 6.33 0.32
via1 [rx 2] 6.33
rect m1 [expr {[rx 33] - 0.295}] 44.3 [expr {[rx 35] + 0.295}] 45.0

# XR1: adjacent segments joined on metal1
rect m1 [expr {[rx 36] - 0.295}] 41.5 [expr {[rx 37] + 0.295}] 43.0
rect m1 [expr {[rx 38] - 0.295}] 41.5 [expr {[rx 39] + 0.295}] 43.0
rect m1 [expr {[rx 37] - 0.295}] 4.9 [expr {[rx 38] + 0.295}] 6.5
rect m1 [expr {[rx 39] - 0.295}] 4.9 [expr {[rx 40] + 0.295}] 6.5

# XR1 from STAGE1 at the bottom, on a metal4 link
via1 [rx 36] 5.2
vwire m2 [rx 36] 3.2 5.36 0.4
via2 [rx 36] 3.5
hwire m3 [rx 36] [expr {[rx 36] + 0.8}] 3.5 0.4
via3 [expr {[rx 36] + 0.6}] 3.5
hwire m4 [dict get $trunk STAGE1] [expr {[rx 36] + 0.8}] 3.5 0.4
dict lappend reach STAGE1 3.5
via3 [dict get $trunk STAGE1] 3.5
via3 [dict get $trunk STAGE1_R] 3.5
dict lappend reach STAGE1_R 3.5

puts "tobiq_ota: placing Cc"

# Cc above XR1: top plate (metal4) on COMP, bottom plate (metal3) on OUT
place tobiq_ota_cc 89.0 56.2
via1 [rx 40] 42.0
vwire m2 [rx 40] 41.84 43.1 0.4
via2 [rx 40] 42.8
vwire m3 [rx 40] 42.6 43.8 0.4
via3 [rx 40] 43.6
vwire m4 [rx 40] 43.4 50.5 0.4
hwire m3 80.6 81.7 56.2 0.4
via3 80.8 56.2

puts "tobiq_ota: placing the power-down devices"

# STAGE1 pull-down XM30 at the end of the STAGE1 link
place tobiq_ota_down 94.0 3.655
hwire m4 [expr {[rx 36] + 0.6}] 93.355 3.5 0.4
via3 93.355 3.5
via2 93.355 3.5
via1 93.355 3.5
square m3 93.355 3.5 0.6
hwire m2 93.0 93.7 3.5 0.32
via1 94.645 3.5
via1 95.215 3.5
hwire m2 94.5 95.4 3.5 0.32
vwire m2 95.0 2.47 3.66 0.32
hwire m2 84.9 99.9 2.63 0.32
drop VSS_R 2.63
via1 94.0 3.985
vwire m2 94.0 3.985 5.66 0.32
hwire m2 94.0 98.8 5.5 0.32
drop ENB 5.5

# hold switches XM31 and XM32 above Cc
place tobiq_ota_hold_n 86.0 68.5
place tobiq_ota_hold_p 90.5 68.0

# OUT from Cc's bottom plate
vwire m3 84.0 62.8 67.0 0.4
via2 84.0 67.0
hwire m2 83.7 85.78 67.0 0.32
via1 85.78 67.0
vwire m3 92.5 62.8 68.18 0.4
via2 92.5 68.18
hwire m2 90.82 92.8 68.18 0.32
via1 90.82 68.18

# INP over the pair's top on metal4
via3 [dict get $trunk INP] 76.5
hwire m4 [dict get $trunk INP] 88.0 76.5 0.4
via3 88.0 76.5
vwire m3 88.0 69.7 76.5 0.4
via2 88.0 69.7
hwire m2 86.22 88.0 69.7 0.32
via1 86.22 69.7
hwire m2 88.0 90.18 69.7 0.32
vwire m2 90.18 68.18 69.7 0.32
via1 90.18 68.18

# VDD to XM32's well over the top rows on metal4
via3 [dict get $trunk VDD] 74.3
hwire m4 [dict get $trunk VDD] 93.5 74.3 0.4
via3 93.5 74.3
vwire m3 93.5 69.3 74.3 0.4
via2 93.5 69.3
hwire m2 91.39 93.8 69.3 0.32
via1 91.39 69.3

# gates and XM31's ring
via1 86.0 70.7
hwire m2 86.0 98.8 70.7 0.32
drop ENB 70.7
via1 90.5 66.86
hwire m2 90.5 97.8 66.86 0.32
drop EN 66.86
via1 86.79 66.2
hwire m2 86.79 99.8 66.2 0.32
drop VSS_R 66.2

# links between the halves on metal4
foreach {net y right} {TAIL 72.0 TAIL_R MIRROR 47.5 MIRROR_R OUT 56.2 {}} {
    set x1 [dict get $trunk $net]
    via3 $x1 $y
    dict lappend reach $net $y
    if {$right eq ""} {
        hwire m4 $x1 80.8 $y 0.4
    } else {
        set x2 [dict get $trunk $right]
        via3 $x2 $y
        dict lappend reach $right $y
        hwire m4 $x1 $x2 $y 0.4
    }
}

# draw the trunks over every via they take
dict for {net ys} $reach {
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    vwire m3 [dict get $trunk $net] $low $high 0.4
}

# ports at the cell's edges, VSS at the bottom and the rest at the top
foreach net {VDD OUT IB INN INP} {
    set x [dict get $trunk $net]
    vwire m3 $x [tcl::mathfunc::max {*}[dict get $reach $net]] 78.0 0.4
    label_port $net m3 [expr {$x - 0.2}] 77.6 [expr {$x + 0.2}] 78.0
}
vwire m3 [dict get $trunk VSS] 0.0 2.63 0.4
label_port VSS m3 1.95 0.0 2.35 0.4
foreach net {EN ENB} {
    set x [dict get $trunk $net]
    vwire m3 $x 0.0 [tcl::mathfunc::min {*}[dict get $reach $net]] 0.4
    label_port $net m3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
}

save $folder/tobiq_ota
puts "tobiq_ota: wrote $folder/tobiq_ota.mag"

# check
report_drc tobiq_ota
quit -noprompt
