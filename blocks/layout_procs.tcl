# Drawing procs shared by the block layout scripts (Magic Tcl).
# g5: snap to the 5 nm grid; r: paint a rectangle (um); pin: a labelled port;
# mc: one mcon cut centred at (x, y).
proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc r {layer x1 y1 x2 y2} {
    box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2 idx use} {
    box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    label $name c $layer
    port make $idx
    port class inout
    if {$use ne ""} { port use $use }
}
proc mc {x y} { r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
