# Tobiq trim code buffer layout

set folder build/layout
file mkdir $folder
file delete {*}[glob -nocomplain $folder/tobiq_trimbuf*.mag]
addpath $folder
snap internal
source [file join [file dirname [info script]] draw.tcl]

# Join metal2 to metal3 at x y.
proc via2 {x y} {
    square m2 $x $y 0.5
    square m3 $x $y 0.4
    square via2 $x $y 0.32
}

# generate the devices
# Only the rings' top or bottom sides carry metal1, so that the bars between devices cross their inner sides.
device tobiq_trimbuf_in_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 topc 1 botc 0 guard 1 viagb 100
device tobiq_trimbuf_in_p sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 topc 1 botc 0 guard 1 viagt 100
device tobiq_trimbuf_enable_p sky130_fd_pr__pfet_01v8 w 0.42 l 1 topc 1 botc 0 guard 1 viagt 100
device tobiq_trimbuf_drive_p sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 topc 1 botc 0 guard 1 viagt 100
device tobiq_trimbuf_drive_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 topc 1 botc 0 guard 1 viagb 100
device tobiq_trimbuf_enable_n sky130_fd_pr__nfet_01v8 w 0.42 l 1 topc 1 botc 0 guard 1 viagb 100
device tobiq_trimbuf_park sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.5 topc 1 botc 0 guard 1 viagb 100

load tobiq_trimbuf -silent

# Device columns, left to right, and the gaps between their rings
array set x {in_n 0.0 in_p 2.8 enable_p 5.65 drive_p 8.325 drive_n 10.775 enable_n 13.45 park 16.3}
array set gap {in 1.4 vdd 4.1 p 7.2 y 9.55 q 11.9 vmid 15.0}
set right 18.2

# Rails on metal3 across the slices
set rail [dict create VDD $gap(vdd) ENB $gap(p) VSS $gap(q) EN $x(enable_n) VMID $gap(vmid)]
set reach [dict create]
proc drop {net y} {
    global rail reach
    via2 [dict get $rail $net] $y
    dict lappend reach $net $y
}

# Wiring that the bit slices and the trickle gate's slice share, for the slice at y.
# VSS from the ring line down to its rail
proc vss_down {y} {
    global gap
    via1 $gap(q) [expr {$y - 0.84}]
    rect m2 [expr {$gap(q) - 0.16}] [expr {$y - 1.35}] [expr {$gap(q) + 0.16}] [expr {$y - 0.84}]
    drop VSS [expr {$y - 1.35}]
}

# VDD from the pfet rings' tops up to its rail
proc vdd_up {y} {
    global gap
    via1 $gap(vdd) [expr {$y + 0.865}]
    rect m2 [expr {$gap(vdd) - 0.16}] [expr {$y + 0.865}] [expr {$gap(vdd) + 0.16}] [expr {$y + 1.75}]
    drop VDD [expr {$y + 1.75}]
}

# The output from the bar in the Y gap to the right edge on metal2
proc output {y} {
    global gap right
    set bar [expr {$y - 0.1525}]
    via1 $gap(y) $bar
    via1 [expr {$right - 0.5}] $bar
    rect m2 [expr {$gap(y) - 0.16}] [expr {$y - 0.3125}] [expr {$right - 0.34}] [expr {$y + 0.0075}]
}

# ENB to the enable pfet's and the park device's gates
proc enb_gates {y} {
    global x
    via1 $x(enable_p) [expr {$y + 0.40}]
    via1 $x(park) [expr {$y + 0.40}]
    foreach name {enable_p park} {
        rect m2 [expr {$x($name) - 0.16}] [expr {$y + 0.40}] [expr {$x($name) + 0.16}] [expr {$y + 1.91}]
    }
    rect m2 [expr {$x(enable_p) - 0.16}] [expr {$y + 1.59}] [expr {$x(park) + 0.16}] [expr {$y + 1.91}]
    drop ENB [expr {$y + 1.75}]
}

# VMID from the park device's source bar up to its rail
proc vmid_up {y} {
    global gap
    set low [expr {$y - 0.29}]
    rect m1 [expr {$gap(vmid) - 0.16}] $low [expr {$gap(vmid) + 0.16}] [expr {$y + 0.71}]
    via1 $gap(vmid) [expr {$y + 0.55}]
    rect m2 [expr {$gap(vmid) - 0.16}] [expr {$y + 0.55}] [expr {$gap(vmid) + 0.16}] [expr {$y + 1.05}]
    drop VMID [expr {$y + 1.05}]
}

# One slice a bit, 4 um apart to match the bank's gate lines. XD*P sits 0.1 um higher
# than the rest, so that the VSS line under it clears its drain and source.
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {4.0 * $bit + 0.95}]
    puts "tobiq_trimbuf: placing bit $bit"
    foreach name {in_n in_p enable_p drive_n enable_n park} {
        place tobiq_trimbuf_$name $x($name) $y
    }
    place tobiq_trimbuf_drive_p $x(drive_p) [expr {$y + 0.1}]

    # drain and source bars on metal1: N, VDD, P, Y, Q, VMID and the output
    set low [expr {$y - 0.29}]
    set high [expr {$y - 0.015}]
    set bar [expr {$y - 0.1525}]
    rect m1 [expr {$x(in_n) + 0.28}] $low [expr {$x(in_p) - 0.28}] $high
    rect m1 [expr {$x(in_p) + 0.28}] $low [expr {$x(enable_p) - 0.53}] $high
    rect m1 [expr {$x(enable_p) + 0.53}] $low [expr {$x(drive_p) - 0.105}] $high
    rect m1 [expr {$x(drive_p) + 0.105}] $low [expr {$x(drive_n) - 0.105}] $high
    rect m1 [expr {$x(drive_n) + 0.105}] $low [expr {$x(enable_n) - 0.53}] $high
    rect m1 [expr {$gap(vmid) - 0.16}] $low [expr {$x(park) - 0.28}] $high
    rect m1 [expr {$x(park) + 0.28}] $low $right $high

    # VSS line along the nfet rings' bottoms and under the pfets, both sources dropped onto it
    rect m1 -0.94 [expr {$y - 0.955}] [expr {$x(park) + 0.94}] [expr {$y - 0.725}]
    rect m1 [expr {$x(in_n) - 0.51}] [expr {$y - 0.955}] [expr {$x(in_n) - 0.28}] [expr {$y + 0.055}]
    rect m1 [expr {$x(enable_n) + 0.53}] [expr {$y - 0.955}] [expr {$x(enable_n) + 0.76}] [expr {$y + 0.055}]
    vss_down $y

    # VDD from the source bar up to the pfet rings' tops
    rect m1 [expr {$gap(vdd) - 0.2}] $low [expr {$gap(vdd) + 0.2}] [expr {$y + 0.98}]
    rect m1 [expr {$x(in_p) + 0.94}] [expr {$y + 0.75}] [expr {$x(enable_p) - 1.19}] [expr {$y + 0.98}]
    rect m1 [expr {$x(enable_p) + 1.19}] [expr {$y + 0.75}] [expr {$x(drive_p) - 0.765}] [expr {$y + 1.29}]
    vdd_up $y

    # A to both input gates, from the left edge
    rect m1 -1.6 [expr {$y + 0.215}] [expr {$x(in_p) + 0.23}] [expr {$y + 0.465}]

    # N over the pfets' tops on metal1, down onto both driver gates
    via1 $gap(in) $bar
    via1 $gap(in) [expr {$y + 1.75}]
    rect m2 [expr {$gap(in) - 0.16}] $bar [expr {$gap(in) + 0.16}] [expr {$y + 1.75}]
    rect m1 [expr {$gap(in) - 0.16}] [expr {$y + 1.6}] [expr {$gap(y) + 0.15}] [expr {$y + 1.9}]
    rect m1 [expr {$gap(y) - 0.15}] [expr {$y + 0.545}] [expr {$gap(y) + 0.15}] [expr {$y + 1.9}]
    rect m1 [expr {$x(drive_p) - 0.145}] [expr {$y + 0.545}] [expr {$x(drive_n) + 0.145}] [expr {$y + 0.775}]
    rect m1 [expr {$x(drive_n) - 0.145}] [expr {$y + 0.215}] [expr {$x(drive_n) + 0.145}] [expr {$y + 0.775}]

    # Y from the driver pair over the enable nfet and the park device to the output
    output $y

    # ENB to XE*P and XK*, EN to XE*N
    enb_gates $y
    via1 $x(enable_n) [expr {$y + 0.40}]
    rect m2 [expr {$x(enable_n) - 0.16}] [expr {$y + 0.40}] [expr {$x(enable_n) + 0.16}] [expr {$y + 1.0}]
    drop EN [expr {$y + 1.0}]

    # VMID up between the enable nfet and the park device
    vmid_up $y
}

# Well trickle gate above the bits, XWE and XWK placed as a slice's XE*P and XK*
# with WP carried from XWE's drain on metal2 to the output like Y
set y 17.0
puts "tobiq_trimbuf: placing the well trickle gate"
place tobiq_trimbuf_enable_p $x(enable_p) $y
place tobiq_trimbuf_park $x(park) $y
set low [expr {$y - 0.29}]
set high [expr {$y - 0.015}]
rect m1 [expr {$gap(vdd) - 0.2}] $low [expr {$x(enable_p) - 0.53}] $high
rect m1 [expr {$x(enable_p) + 0.53}] $low [expr {$gap(y) + 0.16}] $high
rect m1 [expr {$gap(vmid) - 0.16}] $low [expr {$x(park) - 0.28}] $high
rect m1 [expr {$x(park) + 0.28}] $low $right $high

# VSS along the park device's ring
rect m1 [expr {$x(enable_p) + 1.19}] [expr {$y - 0.955}] [expr {$x(park) + 0.94}] [expr {$y - 0.725}]
vss_down $y

# VDD to XWE's source and ring
rect m1 [expr {$gap(vdd) - 0.2}] $low [expr {$gap(vdd) + 0.2}] [expr {$y + 0.98}]
rect m1 [expr {$gap(vdd) - 0.2}] [expr {$y + 0.75}] [expr {$x(enable_p) - 1.19}] [expr {$y + 0.98}]
vdd_up $y

# WP from XWE's drain to the output
output $y

# ENB to both gates
enb_gates $y

# VMID to XWK's source
vmid_up $y

# one n-well over every pfet of every slice
rect nwell [expr {$x(in_p) - 1.23}] -0.29 [expr {$x(drive_p) + 1.055}] 18.39

# draw the rails from the bottom edge over every via they take
dict for {net ys} $reach {
    set position [dict get $rail $net]
    rect m3 [expr {$position - 0.2}] -2.0 [expr {$position + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ports: inputs at the left edge, outputs at the right, rails at the bottom
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {4.0 * $bit + 0.95}]
    label_port A$bit m1 -1.6 [expr {$y + 0.215}] -1.2 [expr {$y + 0.465}]
}
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {4.0 * $bit + 0.95}]
    label_port Y$bit m1 [expr {$right - 0.4}] [expr {$y - 0.29}] $right [expr {$y - 0.015}]
}
label_port WP m1 [expr {$right - 0.4}] 16.71 $right 16.985
foreach net {VMID EN ENB VDD VSS} {
    set position [dict get $rail $net]
    label_port $net m3 [expr {$position - 0.2}] -2.0 [expr {$position + 0.2}] -1.6
}

save $folder/tobiq_trimbuf
puts "tobiq_trimbuf: wrote $folder/tobiq_trimbuf.mag"

# check
report_drc tobiq_trimbuf
quit -noprompt
