# Tobiq integrator layout

set folder build/layout
file delete -force $folder/tobiq_integrator.mag
addpath $folder
snap internal
source [file join [file dirname [info script]] draw.tcl]

# Wires 0.4 um wide between two points, horizontal or vertical
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Join metal1 up to metal3, or metal3 to metal4, at x y.
proc via12 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.4
    square via1 $x $y 0.26
}

proc via23 {x y} {
    square m2 $x $y 0.5
    square m3 $x $y 0.4
    square via2 $x $y 0.32
}

proc via34 {x y} {
    square m3 $x $y 0.4
    square m4 $x $y 0.4
    square via3 $x $y 0.32
}

device tobiq_integrator_bypass sky130_fd_pr__cap_mim_m3_1 w 28 l 28

load tobiq_integrator -silent

# Place the OTA under the bank's left edge, its INN trunk under the bank's VG bus.
set otaX -57.5
set otaY -92.0
set top [expr {$otaY + 78.0}]
puts "tobiq_integrator: placing tobiq_capbank and tobiq_ota"
place tobiq_capbank 0 0
place tobiq_ota $otaX $otaY

# OTA ports at its top edge, in its own x
proc ota {net} {
    global otaX
    expr {$otaX + [dict get {VDD 1.15 OUT 8.7 IB 15.15 INN 53.5 INP 57.8 VSS 2.15 EN 97.5 ENB 98.5} $net]}
}

# VG: up on metal4 into the bank's VG bus
set x [ota INN]
wire m3 $x $top $x [expr {$top + 1.5}]
via34 $x [expr {$top + 1.5}]
rect m4 [expr {$x - 0.8}] [expr {$top + 1.3}] [expr {$x + 0.8}] 36.5

# VMID: left on metal2 and up on metal1 into the hold resistor's end
set x [ota INP]
wire m3 $x $top $x -5.0
via23 $x -5.0
wire m2 $x -5.0 -66.0 -5.0
via12 -66.0 -5.0
rect m1 -66.295 -5.2 -65.705 5.0

# VDD: to the well bias's source line
set x [ota VDD]
wire m3 $x $top $x -11.0
wire m3 $x -11.0 -45.0 -11.0
wire m3 -45.0 -11.0 -45.0 13.85
via23 -45.0 13.85
via12 -45.0 13.85

# IB: to the well bias mirror's gate line
set x [ota IB]
wire m3 $x $top $x -9.0
wire m3 $x -9.0 -36.0 -9.0
wire m3 -36.0 -9.0 -36.0 10.57
via23 -36.0 10.57
via12 -36.0 10.57

# VSS: from the bank's source strap round the OTA's left side to its bottom port
via12 -50.0 6.25
via23 -50.0 6.25
wire m3 -50.0 6.25 -50.0 -7.0
via34 -50.0 -7.0
wire m4 -50.0 -7.0 -61.0 -7.0
via34 -61.0 -7.0
wire m3 -61.0 -7.0 -61.0 [expr {$otaY - 1.5}]
wire m3 -61.0 [expr {$otaY - 1.5}] [ota VSS] [expr {$otaY - 1.5}]
wire m3 [ota VSS] [expr {$otaY - 1.5}] [ota VSS] [expr {$otaY + 0.4}]

# IB bypass to VDD right of the OTA, its lane on metal2 over a VDD lane on metal1
puts "tobiq_integrator: placing the IB bypass"
foreach x {60.0 92.0} {
    place tobiq_integrator_bypass $x -30.0
    place tobiq_integrator_bypass $x -62.0
}
rect m3 46.0 -48.0 106.0 -44.0
rect m1 -45.6 -3.1 47.1 -1.9
via12 -45.0 -2.5
via23 -45.0 -2.5
via12 46.5 -2.5
via23 46.5 -2.5
wire m3 46.5 -2.5 46.5 -16.0
via23 -36.0 -2.5
wire m2 -36.0 -2.5 43.4 -2.5
via23 43.4 -2.5
wire m3 43.4 -2.5 43.4 -62.0
foreach y {-30.0 -62.0} {
    via34 43.4 $y
    wire m4 43.4 $y 46.0 $y
}

# right column's plates on metal4 through the gap between the left column's bottom-plate strips
via34 43.4 -46.0
wire m4 43.4 -46.0 76.5 -46.0
wire m4 76.5 -62.0 76.5 -30.0
foreach y {-30.0 -62.0} {
    wire m4 76.5 $y 78.5 $y
}

# EN and ENB: down to the bottom edge
foreach net {EN ENB} {
    set x [ota $net]
    wire m3 $x $otaY $x [expr {$otaY - 1.5}]
}

# Trim buffer left of the hold resistor, each slice level with its gate line in the bank
puts "tobiq_integrator: placing tobiq_trimbuf"
set bufferX -92.0
set bufferY 40.0
place tobiq_trimbuf $bufferX $bufferY

# buffer rails at the buffer's bottom edge, in its own x
proc buffer {net} {
    global bufferX
    expr {$bufferX + [dict get {VDD 4.1 ENB 7.2 VSS 11.9 EN 13.45 VMID 15.0} $net]}
}
set bottom [expr {$bufferY - 2.0}]

# outputs straight onto the bank's gate lines
foreach bit {0 1 2 3} {
    set y [expr {$bufferY + 4.0 * $bit}]
    rect m1 [expr {$bufferX + 17.8}] [expr {$y + 0.66}] -59.8 [expr {$y + 0.935}]
}

# WP: across the hold resistor on metal1, down on metal2 to the bank's trickle gate
set y [expr {$bufferY + 16.85}]
rect m1 [expr {$bufferX + 17.8}] [expr {$y - 0.14}] -61.74 [expr {$y + 0.135}]
via1 -61.9 $y
rect m2 -62.06 25.77 -61.74 [expr {$y + 0.16}]
via1 -61.9 25.93
rect m1 -62.06 25.815 -59.8 26.045

# VDD: down and across on metal4 to the well bias's VDD line
set x [buffer VDD]
wire m3 $x $bottom $x -1.0
via34 $x -1.0
wire m4 $x -1.0 -45.0 -1.0
via34 -45.0 -1.0

# VSS: down to the metal4 link to the OTA's bottom port
set x [buffer VSS]
wire m3 $x $bottom $x -7.0
via34 $x -7.0
wire m4 $x -7.0 -61.0 -7.0

# VMID: down to the OTA's VMID lane on metal2
set x [buffer VMID]
wire m3 $x $bottom $x -5.0
via23 $x -5.0
wire m2 $x -5.0 -66.0 -5.0

# EN and ENB: down the left side and under the OTA to its ports on the bottom edge
foreach net {EN ENB} y {-94.6 -95.4} {
    set x [buffer $net]
    wire m3 $x $bottom $x $y
    via23 $x $y
    wire m2 $x $y [ota $net] $y
    via23 [ota $net] $y
    wire m3 [ota $net] [expr {$otaY - 1.5}] [ota $net] $y
}

# OUT: a stub on the OTA's output trunk
set x [ota OUT]
wire m3 $x $top $x [expr {$top + 2.0}]

# ports
label_port VG m4 -4.8 30.0 -3.2 31.0
label_port OUT m3 [expr {[ota OUT] - 0.2}] [expr {$top + 1.6}] [expr {[ota OUT] + 0.2}] [expr {$top + 2.0}]
label_port FB m5 176.0 72.7 177.0 74.3
label_port VMID m2 -40.0 -5.2 -39.0 -4.8
label_port IB m3 -36.2 -5.0 -35.8 -4.0
label_port VDD m3 -45.2 -5.0 -44.8 -4.0
label_port VSS m3 -61.2 -40.0 -60.8 -39.0
foreach net {EN ENB} {
    label_port $net m3 [expr {[ota $net] - 0.2}] [expr {$otaY - 1.7}] [expr {[ota $net] + 0.2}] [expr {$otaY - 1.3}]
}
foreach bit {0 1 2 3} {
    set y [expr {$bufferY + 4.0 * $bit + 1.165}]
    label_port T$bit m1 [expr {$bufferX - 1.6}] $y [expr {$bufferX - 1.2}] [expr {$y + 0.25}]
}

save $folder/tobiq_integrator
puts "tobiq_integrator: wrote $folder/tobiq_integrator.mag"

# check
report_drc tobiq_integrator
quit -noprompt
