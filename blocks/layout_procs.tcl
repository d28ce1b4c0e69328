# Drawing procs shared by the block layout scripts (Magic Tcl).
# g5: snap to the 5 nm grid; r: paint a rectangle (um); pin: a labelled port;
# mc: one mcon cut centred at (x, y).
# the output folder: NUDREL_OUT (nudrel.physical sets it), else the repository's build/
set out [expr {[info exists env(NUDREL_OUT)] ? $env(NUDREL_OUT) : [file normalize "[file dirname [file normalize [info script]]]/../build"]}]
file mkdir $out/gds $out/mag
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
# poly contact at centre (x,y) on existing poly; li pad vertical (v) or horizontal (h); mcon on it
proc pcon {x y dir {mc 1}} {
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "v"} {
        r li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    } else {
        r li [expr {$x - 0.17}] [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    if {$mc} { mc $x $y }
}
# the end of every block script: abutment box W x H (um), its size line for the log (tag),
# then the .mag into $out/mag and the GDS into $out/gds
proc finish_cell {name W H tag {note ""}} {
    global out
    property FIXED_BBOX [list 0 0 [expr {round($W*100)}] [expr {round($H*100)}]]
    if {$tag ne ""} { puts [string trimright "$tag-SIZE $W x $H $note"] }
    select top cell
    cd $out/mag
    save $name
    gds write $out/gds/$name.gds
}
# the start of every block script: a fresh cell of this name, found only in the run folder (the
# kit has cells of the same names, e.g. the SRAM macros' write_driver)
proc begin_cell {name} {
    drc off
    path search ""
    load $name -force
}
# the device sizes as globals, from the one size table blocks/design.toml (nudrel.physical
# writes it as Tcl and points NUDREL_SIZES at it)
proc load_sizes {} {
    global env
    if {![info exists env(NUDREL_SIZES)]} { error "NUDREL_SIZES not set: run through nudrel.physical" }
    uplevel #0 [list source $env(NUDREL_SIZES)]
}
# diffusion islands (detector, write driver): items {c net [w]} contact, {g net [L]} gate, {u -} join;
# item widths along the channel: gate = its L (default 0.5), end contact 0.265, inner 0.3 (or w)
proc _segs {items p0} {
    set n [llength $items]
    set p $p0
    set res {}
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        set k [lindex $it 0]
        if {$k eq "g"} {
            set w [expr {[llength $it] > 2 ? [lindex $it 2] : 0.5}]
        } elseif {[llength $it] > 2} { set w [lindex $it 2]
        } elseif {$i == 0 || $i == $n - 1} { set w 0.265 } else { set w 0.3 }
        lappend res [list $k $p [expr {$p + $w}]]
        set p [expr {$p + $w}]
    }
    return $res
}
# contact start along the channel for item i
proc _cpos {res i} {
    set n [llength $res]
    lassign [lindex $res $i] k a b
    if {$i == 0} { return [expr {$a + 0.04}] }
    if {$i == $n - 1} { return [expr {$b - 0.21}] }
    return [expr {($a + $b) / 2.0 - 0.085}]
}
# diffusion island: items {c net} contact, {g net} gate, {u -} uncontacted join.
# end regions 0.265, inner regions 0.3, gates 0.5. Paints diffusion, contact columns, li over
# them; returns a list of {kind xleft xright} per item. Gate poly is painted by the caller.
proc island {kind x0 y0 W items} {
    set diff [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}]
    set dc   [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]
    set n [llength $items]
    set res [_segs $items $x0]
    r $diff $x0 $y0 [lindex [lindex $res end] 2] [expr {$y0 + $W}]
    set nc [expr {int(($W - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set span [expr {$nc * 0.34 - 0.17}]
    set ys [g5 [expr {$y0 + ($W - $span) / 2.0}]]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $res $i] k xl xr
        if {$k ne "c"} continue
        set cx [g5 [_cpos $res $i]]
        for {set j 0} {$j < $nc} {incr j} {
            set yy [expr {$ys + $j * 0.34}]
            r $dc $cx $yy [expr {$cx + 0.17}] [expr {$yy + 0.17}]
        }
        r li $cx [expr {$ys - 0.08}] [expr {$cx + 0.17}] [expr {$ys + $span + 0.08}]
    }
    return $res
}
# place a child cell at (x, y) um; flip = mirror it about its own centre line: axis y (default)
# upside down about the horizontal line of a cell of height size, axis x left-right about the
# vertical line of a cell of width size
proc place {cell x y {flip 0} {size 0} {axis y}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    if {!$flip} return
    if {$axis eq "y"} { upsidedown } else { sideways }
    lassign [box values] bx0 by0 bx1 by1
    if {$axis eq "y"} {
        set d [expr {(2.0 * $y + $size) - ($by0 + $by1) / 200.0}]
        if {$d > 0} { move up [g5 $d]um } elseif {$d < 0} { move down [g5 [expr {-$d}]]um }
    } else {
        set d [expr {(2.0 * $x + $size) - ($bx0 + $bx1) / 200.0}]
        if {$d > 0} { move right [g5 $d]um } elseif {$d < 0} { move left [g5 [expr {-$d}]]um }
    }
}
