# Tobiq layout drawing commands

# Paint one rectangle, in um. Internal units are 5 nm.
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}]
    paint $layer
}

# Paint a square centred on x y.
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Join metal1 to metal2 at x y.
proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

# Draw one kit device in a cell of its own.
proc device {name generator args} {
    global folder
    load $name -silent
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    sky130::${generator}_draw $parameters
    save $folder/$name
}

# Place a cell with its origin at x y.
proc place {name x y} {
    box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
    getcell $name child 0 0
}

proc label_port {name layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}]
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# Print the cell's size and every DRC error that Magic finds in it.
proc report_drc {cell} {
    select top cell
    puts "$cell: bounding box [lmap value [box values] {format %.3f [expr {$value / 200.0}]}] um"
    drc check
    drc catchup
    puts "$cell: DRC count [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach area [lrange $boxes 0 5] {
            puts "    at [lmap value $area {format %.3f [expr {$value / 200.0}]}] um"
        }
    }
}
