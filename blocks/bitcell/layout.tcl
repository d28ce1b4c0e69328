# Nudrel 6T bitcell, sky130 thick-oxide (g5v0d10v5) devices, painted layers (no kit cell).
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/bitcell.gds (and build/mag/bitcell.mag); env NUDREL_OUT overrides build/.
#
# Sizes (from bitcell.sch): PU pfet W=0.42 L=0.5, PD nfet W=1 L=0.5, PG nfet W=0.6 L=0.5.
#
# Floor plan (x = along wl, y = along bl; pitch 2.11 x 5.23 um, every number in um):
#   y 5.23  n-tap + vcc met1 rail, centred on the edge (shared with the mirrored row above)
#           P strip (mvpdiff, W 0.42):   q | PU1 | vcc | PU2 | qb
#           gap: poly contact of PD2/PU2 (gate q), li to the q strap
#           N strip (mvndiff, W 1.0):    q | PD1 | vss | PD2 | qb
#           poly contact of PD1/PU1 (gate qb), li to the qb strap
#           A (mvndiff, W 0.6):          q | PG1 | bl
#           wl poly, horizontal, full width (abuts the next column's wl)
#           B (mvndiff, W 0.6):                blb | PG2 | qb
#   y 0     p-tap + vss met1 rail, centred on the edge (shared with the mirrored row below)
#   q strap: li, left column; qb strap: li, right column.
#   bl, blb: vertical met2, 0.14 wide (bl x 0.665, blb x 1.42), the only met2 in the cell;
#   vss: met1 rails plus a vertical met1 (x 1.85-2.11, merges with a mirrored neighbour's) from the PD source strap; vcc: met1 rail.
# Array: mirror rows about y=0 / y=5.23; columns step 2.11 (plain or mirrored).
# nwell (and the generated hvi) reach past the pitch box: neighbours overlap the same layer.
# Assemble arrays in Magic (getcell) so its GDS writer adds the nsdm/psdm/hvntm fix-ups at cell
# seams: a 3x4 array (mirrored rows; plain or mirrored columns) is clean on both DRC decks.
# Taps: every cell carries a p-tap (bottom edge) and an n-tap (top edge), shared with the
# mirrored neighbour, so the lone cell and any array are tapped; wl is poly (strap it in arrays).

set out [expr {[info exists env(NUDREL_OUT)] ? $env(NUDREL_OUT) : [file normalize "[file dirname [file normalize [info script]]]/../../build"]}]
file mkdir $out/gds $out/mag

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2 idx use} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
    port class inout
    if {$use ne ""} { port use $use }
}

if {[catch {
    drc off
    load bitcell -force

    set W 2.11
    set H 5.23

    # ---- diffusion ----
    r mvpsd 0.15 -0.085 1.96 0.085
    r mvndiff 0.93 0.535 1.96 1.135
    r mvndiff 0.15 1.435 1.18 2.035
    r mvndiff 0.15 2.785 1.96 3.785
    r mvpdiff 0.15 4.455 1.96 4.875
    r mvnsd 0.15 5.145 1.96 5.315

    # ---- poly (gates form where poly crosses diffusion) ----
    r poly 0.415 2.375 0.915 5.005
    r poly 1.195 2.655 1.695 5.005
    r poly 0.415 1.21 0.915 2.165
    r poly 1.195 0.405 1.695 1.36
    r poly 0 1.21 $W 1.36

    # ---- poly contacts ----
    r pc 0.58 2.425 0.75 2.595
    r pc 1.36 3.975 1.53 4.145

    # ---- diffusion / tap contacts ----
    foreach x {0.19 0.97 1.75} {
        r mvndc $x 3.2  [expr {$x+0.17}] 3.37
        r mvpdc $x 4.58 [expr {$x+0.17}] 4.75
    }
    r mvndc 0.19 1.65 0.36 1.82
    r mvndc 0.97 1.65 1.14 1.82
    r mvndc 0.97 0.75 1.14 0.92
    r mvndc 1.75 0.75 1.92 0.92
    r mvpsc 0.97 -0.085 1.14 0.085
    r mvnsc 0.97 5.145 1.14 5.315

    # ---- local interconnect ----
    r li 0.19 1.57 0.36 4.83
    r li 1.75 0.67 1.92 4.83
    r li 0.58 2.345 1.92 2.675
    r li 0.19 3.895 1.53 4.225
    r li 0.85 3.2 1.26 3.37
    r li 0.97 4.5 1.14 5.395
    r li 0.97 1.53 1.14 1.94
    r li 0.97 0.63 1.14 1.04
    r li 0.85 -0.085 1.26 0.085
    r li 0.85 5.145 1.26 5.315

    # ---- mcon ----
    foreach y {3.2 1.65 0.75 -0.085 5.145} {
        r mcon 0.97 $y 1.14 [expr {$y+0.17}]
    }

    # ---- metal1 ----
    r metal1 0 -0.16 $W 0.16
    r metal1 0 5.07 $W 5.39
    r metal1 0.91 3.155 2.11 3.415
    r metal1 0.505 1.605 1.2 1.865
    r metal1 0.91 0.705 1.58 0.965
    # vss: vertical met1 from the PD source strap down into the vss rail (no met2 next to blb)
    r metal1 1.85 0 2.11 3.415

    # ---- via1 (drawn 0.26) ----
    r via1 0.535 1.605 0.795 1.865
    r via1 1.29 0.705 1.55 0.965

    # ---- metal2 ----
    # bl / blb: minimum-width (0.14) lines centred on x 0.665 / 1.42, 0.26 pads only at the via1s
    r metal2 0.595 0 0.735 $H
    r metal2 1.35 0 1.49 $H
    r metal2 0.535 1.575 0.795 1.895
    r metal2 1.29 0.675 1.55 0.995

    # ---- nwell ----
    r nwell -0.18 4.125 2.29 5.645

    # ---- pins, schematic order: bl blb wl vcc vss ----
    pin bl metal2 0.595 4.88 0.735 5.08 1 signal
    pin blb metal2 1.35 4.88 1.49 5.08 2 signal
    pin wl poly 0.0 1.21 0.3 1.36 3 signal
    pin vcc metal1 0.0 5.07 0.3 5.39 4 power
    pin vss metal1 0.0 -0.16 0.3 0.16 5 ground

    # internal node names (not ports) so extracted netlists keep q / qb for the benches' probes
    box values 0.19um 3.0um 0.36um 3.1um
    label q c li
    box values 1.75um 3.0um 1.92um 3.1um
    label qb c li

    property FIXED_BBOX [list 0 0 [expr {round($W*100)}] [expr {round($H*100)}]]
    select top cell
    cd $out/mag
    save bitcell
    gds write $out/gds/bitcell.gds
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/bitcell.gds"
quit -noprompt
