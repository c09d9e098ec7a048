# Towlo layout geometry

# Geometry helpers, all in um
proc um {value} {
    return [format "%.3fum" $value]
}

proc setbox {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc via {level x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    sky130::via${level}_draw
}

proc place {cell x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
}

# Tap ring with met1 over its whole length
proc ring {contact diffusion x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    sky130::guard_ring_draw $contact $diffusion
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect m1 [expr {$a0 - 0.2}] [expr {$b0 - 0.2}] [expr {$a1 + 0.2}] [expr {$b1 + 0.2}]
        if {$a0 == $a1} {
            rect mcon [expr {$a0 - 0.085}] [expr {$b0 + 0.4}] [expr {$a0 + 0.085}] [expr {$b1 - 0.4}]
        } else {
            rect mcon [expr {$a0 + 0.4}] [expr {$b0 - 0.085}] [expr {$a1 - 0.4}] [expr {$b0 + 0.085}]
        }
    }
}

# Measure the bounding box of some layers of the cell in edit, in um
proc measure {layers} {
    select top cell
    set all [box values]
    box values {*}$all
    select clear
    select area $layers
    set found [select bbox]
    select clear
    set scale [cif scale out]
    return [lmap value $found {expr {$value * $scale}}]
}
