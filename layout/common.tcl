# GEOMETRY HELPERS
proc um {x} {return [format %.3fum [expr {round($x * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y hx hy} {rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]}

# via1 on a vertical stripe (enclosed above and below) or on a horizontal pad
proc via1 {x y {across 0}} {
    if {$across} {set hx 0.2; set hy 0.13} else {set hx 0.13; set hy 0.16}
    pad metal1 $x $y $hx $hy
    pad metal2 $x $y $hx $hy
    pad m2contact $x $y 0.13 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.14 0.185
    pad metal3 $x $y 0.19 0.19
    pad m3contact $x $y 0.14 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.19 0.19
    pad metal4 $x $y 0.17 0.17
    pad via3 $x $y 0.16 0.16
}

# DEVICE CELLS
# One cell for each set of parameters, drawn by the kit's generator around the origin.
proc device {gen params} {
    global made
    set name ${gen}_[string map {. p " " _} [join [dict values $params] _]]
    if {[info exists made($name)]} {return $name}
    set made($name) 1
    set parameters [dict merge [sky130::${gen}_defaults] $params]
    set parameters [sky130::${gen}_check $parameters]
    cellname create $name
    pushstack $name
    box values 0 0 0 0
    sky130::${gen}_draw $parameters
    property library sky130
    property gencell $gen
    property parameters $parameters
    popstack
    return $name
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}
