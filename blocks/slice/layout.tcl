# Nudrel write-path slice, assembled in Magic from the laid-out blocks (GDS implant fix-ups at
# the cell seams come from Magic's writer).  Width 4.22 um = column-pair pitch (two bitcells).
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/slice.gds (and build/mag/*.mag); env NUDREL_OUT overrides build/.
# First reruns blocks/{bitcell,precharge,colmux,write_driver,detector}/layout.tcl into build/mag.
#
# Stack, bottom (y = 0) to top (schematic instance in brackets); heights of the detector and the
# driver are read from their cells (figures: drv_wn 24 at 82db0d1, read back from build/gds/slice.gds):
#   detector (xdet)              0      .. 54.34   top vss rail; 0.8 um gap, vss met2 bridge
#   write_driver (xdrv)          55.14  .. 207.45  (drv_wn 24)
#   precharge on dl/dlb (xdpre)  208.25 .. 215.30  x 0..2.11 (dl / dlb tracks = bitcell bl / blb x)
#   colmux (xmux)                216.10 .. 225.85  its top vss rail = row 0's bottom rail (mux_w 4;
#                                its height is read from the cell: it follows mux_w)
#   array: 128 rows x 2 bitcells 225.85 .. 895.29  rows mirrored in pairs (rowpair cells)
#          row 0 = accessed row (xcell0 / xcell1, wordline = pin wl);
#          rows 1..127 (xrows0 / xrows1) wordline tied to vss in the cell row_off:
#          poly stub + poly contact + li + mcon onto the row's own vss rail (left corner)
#   precharge x2 (xpre0, xpre1)  896.09 .. 903.14  x 0 and 2.11
# Gaps at the seams: thick-oxide (hvi) regions of neighbouring blocks either overlap
# (detector/driver, 0.8) or keep hvi.2a's 0.7 um (driver/xdpre, array/precharge, 0.8 each).
# Straps on met3 / met4 (no block uses either):
#   vcc  x 1.835: every col-0 vcc rail of the array (via1 + met2 patch + via2), both precharge
#        rails; jogs to the driver's vcc met2 strap (x 0.665) and down at x 3.5 to the detector's
#        vcc met2 strap (via2 level with the detector's vcon pad)
#   vss  x 4.22 (on the right edge): every vss rail of the array (row-pair seams), the driver's
#        vss met2 strap (the detector's vss strap joins the driver's through a met2 bridge in the gap)
#   pcb  met4 x 4.22 (over the vss strap, away from the bitlines): xdpre's pcb line (extended right,
#        via stack at x 2.77, met4 jog) up to the top precharges' pcb line (via stack on the edge)
# Edges (tiling, blocks/slice/README.md): straps on the right edge coincide with a mirrored
# neighbour's; hvi, implants, hvntm and npc are carried to the edges by mask hints.
#   full x 2.62 / 1.1: detector detout track (via2 at its detout pad) -> driver 'full' pad (met1
#        jog, via1/via2 at x 1.1)
# Pins vcon, detout and trim0..trim<n-1> are labelled on the detector's own pads (met2 tracks,
# met1 pads on the trim switch gates), read from the detector cell with findlabel.

set blocks [file normalize "[file dirname [file normalize [info script]]]/.."]

# shared drawing procs and the output folder $out; NUDREL_BLOCKS is set by nudrel.physical
# so that scratch copies of this script (make faults) find them too
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]
proc v1 {x y} { r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
# via1 on a met1 line of half-height h that runs to the edge: the line carried 0.2 past the via
# both ways, so that a via centred on the slice's edge is enclosed in the slice alone
proc v1e {x y h} { v1 $x $y; r metal1 [expr {$x - 0.2}] [expr {$y - $h}] [expr {$x + 0.2}] [expr {$y + $h}] }
# met2 landing patch + via2 (met3 above must cover x +-0.17, y +-0.17)
proc v2 {x y} {
    r metal2 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# met3 pad + via3 (met4 above must cover x +-0.165, y +-0.165)
proc v3 {x y} {
    r metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc m4v {x y1 y2} { r metal4 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}] }
proc m4h {x1 x2 y} { r metal4 [expr {$x1 - 0.17}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}] }
proc m3v {x y1 y2} { r metal3 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}] }
proc m3h {x1 x2 y} { r metal3 [expr {$x1 - 0.17}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}] }
# mask hints: rectangles (um, x1 y1 x2 y2 ...) OR-ed into a layer Magic generates on GDS output
# (nsdm psdm hvntm hvi), in the cell being edited.  Magic takes them in 0.01 um units and keeps
# them in memory only (a saved .mag loses them; halves of a unit are kept), so they are set in the session that writes
# the GDS.  Used to make the slice's edges tile (see "edges" below).
proc hints {layer rects} {
    set v {}
    foreach c $rects { lappend v [format %.1f [expr {round($c * 200) / 2.0}]] }
    property MASKHINTS_[string toupper $layer] [join $v]
}

if {[catch {
    # ---------------------------------------------------------------- sub-blocks
    set rc "$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"
    foreach b {bitcell precharge colmux write_driver detector} {
        set log [exec env NUDREL_OUT=$out magic -dnull -noconsole -rcfile $rc $blocks/$b/layout.tcl 2>@1]
        if {[string first "LAYOUT-OK" $log] < 0} { error "sub-block $b failed: [string range $log end-600 end]" }
    }
    drc off
    path search ""
    path search $out/mag
    cd $out/mag
    # cells built here start empty (load -force would read an earlier run's .mag)
    foreach c {row_on row_off pair_on pair_off slice} { file delete -force $out/mag/$c.mag }

    set W 4.22
    set HC 5.23
    # ---------------------------------------------------------------- row cells
    # implants across the row's full width at the heights where the bitcell draws them: Magic
    # stops them 0.025 short of the cell edge (filled between the two bitcells, not at the
    # slice's edges), and the bitcell's left and right edges differ in y (nsdm 1.31-2.16 left,
    # 0.41-1.26 right; hvntm 1.25-3.97 left, 0.35-1.32 / 2.6-3.97 right), so that neighbouring
    # slices left 0.05 um gaps and slivers.  Bands from the bitcell's own implant extents
    # (blocks/bitcell/layout.tcl; make tile checks them): nsdm over the nfets and the vcc tap,
    # psdm over the vss tap and the pfets, hvntm over the nfets.
    proc row_hints {} {
        global W
        hints nsdm [list 0 0.41 $W 2.16  0 2.66 $W 3.91  0 5.02 $W 5.44]
        hints psdm [list 0 -0.21 $W 0.21  0 4.33 $W 5.0]
        hints hvntm [list 0 0.35 $W 3.97]
    }
    load row_on -force
    place bitcell 0 0
    place bitcell 2.11 0
    row_hints
    property FIXED_BBOX [list 0 0 422 523]
    save row_on
    load row_off -force
    place bitcell 0 0
    place bitcell 2.11 0
    # wordline tie (left bitcell, bottom-left corner): poly stub down from the wl poly,
    # poly contact, li down onto the row's vss rail, mcon to the met1 rail
    r poly 0.30 0.52 0.57 1.25
    r pc 0.35 0.60 0.52 0.77
    r li 0.35 -0.085 0.52 0.85
    r mcon 0.35 -0.085 0.52 0.085
    row_hints
    property FIXED_BBOX [list 0 0 422 523]
    save row_off
    foreach {pc r0} {pair_on row_on pair_off row_off} {
        load $pc -force
        place $r0 0 0
        place row_off 0 $HC 1 $HC
        property FIXED_BBOX [list 0 0 422 [expr {2 * 523}]]
        save $pc
    }

    # ---------------------------------------------------------------- driver geometry
    # its height and the y of its din / full pads follow the driver's sizes: read them from the
    # cell just drawn (abutment box; box that findlabel leaves on the din label)
    load write_driver
    box values 0 0 1um 1um
    set upu [lindex [box values] 2]                ;# internal units per um
    lassign [property FIXED_BBOX] wx0 wy0 wx1 wy1
    set HW [g5 [expr {double($wy1 - $wy0) / $upu}]]
    findlabel din
    lassign [box values] lx0 ly0 lx1 ly1
    set GD [g5 [expr {($ly0 + $ly1) / 2.0 / $upu}]]   ;# driver y of the din / full pad centres
    if {$HW < 10 || $GD < 1 || $GD > $HW} { error "driver geometry unreadable: H $HW din y $GD" }
    puts "SLICE-DRIVER H $HW din/full y $GD"
    # detector: height and its pin pads (vcon detout trim<i>) from the cell just drawn
    load detector
    select top cell
    lassign [property FIXED_BBOX] dx0 dy0 dx1 dy1
    set HD [g5 [expr {double($dy1 - $dy0) / $upu}]]
    load_sizes
    set dpins {vcon detout}
    for {set i 0} {$i < $trim_bits} {incr i} { lappend dpins trim$i }
    foreach pn $dpins {
        findlabel $pn
        lassign [box values] lx0 ly0 lx1 ly1
        set dpad($pn) [list [g5 [expr {double($lx0) / $upu}]] [g5 [expr {double($ly0) / $upu}]] \
                           [g5 [expr {double($lx1) / $upu}]] [g5 [expr {double($ly1) / $upu}]]]
    }
    set seen {}
    foreach pn $dpins {
        if {[lsearch -exact $seen $dpad($pn)] >= 0} { error "detector pin $pn: findlabel left the box on another label" }
        lappend seen $dpad($pn)
    }
    set ntrim [expr {[llength $dpins] - 2}]
    if {$HD < 10 || $ntrim < 1} { error "detector geometry unreadable: H $HD pins $dpins" }
    puts "SLICE-DETECTOR H $HD trim bits $ntrim"
    # column mux: its height follows mux_w (blocks/colmux/layout.tcl); read it from the cell
    load colmux
    lassign [property FIXED_BBOX] mx0 my0 mx1 my1
    set HM [g5 [expr {double($my1 - $my0) / $upu}]]
    if {$HM < 2 || $HM > 20} { error "colmux geometry unreadable: H $HM" }
    puts "SLICE-COLMUX H $HM"

    # ---------------------------------------------------------------- slice
    load slice -force
    set YD 0.0
    set YW [expr {$YD + $HD + 0.8}]
    set YP [expr {$YW + $HW + 0.8}];   set HP 7.05
    set YM [expr {$YP + $HP + 0.8}]
    set YA [expr {$YM + $HM}]
    set NR 128
    set YT [expr {$YA + $NR * $HC}]
    set YQ [expr {$YT + 0.8}]

    place detector 0 $YD
    place write_driver 0 $YW
    place precharge 0 $YP
    place colmux 0 $YM
    place pair_on 0 $YA
    for {set k 1} {$k < $NR / 2} {incr k} { place pair_off 0 [expr {$YA + 2 * $k * $HC}] }
    place precharge 0 $YQ
    place precharge 2.11 $YQ

    # ------------------------------------------------ seams
    # detector / driver: vss met2 straps bridged across the gap
    r metal2 3.815 [expr {$YD + $HD}] 4.08 $YW
    # driver -> xdpre (dl, dlb) and xdpre -> colmux (dl, dlb): met2 bridges
    foreach x {0.665 1.42} {
        r metal2 [expr {$x - 0.13}] [expr {$YW + $HW - 0.2}] [expr {$x + 0.13}] [expr {$YP + 0.2}]
        r metal2 [expr {$x - 0.13}] [expr {$YP + $HP - 0.2}] [expr {$x + 0.13}] [expr {$YM + 0.2}]
    }
    # xdpre fills only the left half: carry its nwell across the pitch so that slices placed
    # side by side merge their wells (HV nwell spacing nwell.8 is 2 um)
    # up to the same 0.19 past the edge as the precharge's own well on the left edge, so that
    # the wells of mirrored or side-by-side neighbours merge
    r nwell 2.2 [expr {$YP + 0.35}] [expr {$W + 0.19}] [expr {$YP + $HP + 0.42}]
    # array top -> precharges: bitlines
    foreach x {0.665 1.42 2.775 3.53} {
        r metal2 [expr {$x - 0.13}] [expr {$YT - 0.2}] [expr {$x + 0.13}] [expr {$YQ + 0.2}]
    }

    # ------------------------------------------------ vss strap (met3 on the right edge)
    # lands on the driver's vss met2 strap (x 3.945) and on every vss rail of the array (the
    # bitcells' met1 rails at the row-pair seams, full width) through via1 + met2 patch + via2
    # centred on the edge x = W: a mirrored neighbour's strap and vias fall on the same place,
    # a side-by-side neighbour's rails enclose the vias' other half
    set XS 3.945
    set XR $W
    # above the vcc strap's jog onto the driver (yv_drv below), inside the driver
    set ys0 [expr {max($YW + 30.0, $YW + $GD + 1.15 + 1.0)}]
    v2 $XS $ys0
    m3h $XS $XR $ys0
    set ylast $ys0
    for {set k 0} {$k <= $NR / 2} {incr k} {
        set yl [expr {$YA + 2 * $k * $HC}]
        v1e $XR $yl 0.16; v2 $XR $yl
        set ylast $yl
    }
    m3v $XR $ys0 $ylast
    # and onto the driver's vss strap every 5 um up to its top rail, so that the met3 strap
    # carries the output rows' (top of the driver) current to the pin at ys0 beside the met2
    for {set y [expr {$ys0 + 5.0}]} {$y < $YW + $HW - 1.0} {set y [expr {$y + 5.0}]} {
        v2 $XS $y
        m3h $XS $XR $y
    }

    # ------------------------------------------------ vcc strap (met3 x 1.835)
    set XV 1.835
    set yv_det [expr {$YD + ([lindex $dpad(vcon) 1] + [lindex $dpad(vcon) 3]) / 2.0}]   ;# on the detector's vcc strap, level with its vcon pad
    set yv_drv [expr {$YW + $GD + 1.15}]   ;# over N1, on the driver's vcc met2 strap
    v2 3.5 $yv_det
    m3v 3.5 $yv_det $yv_drv
    v2 0.665 $yv_drv
    m3h 0.665 3.5 $yv_drv
    # xdpre top rail, array col-0 vcc rails, top precharge rail
    set yv_top [expr {$YQ + $HP}]
    foreach y [list [expr {$YP + $HP}] $yv_top] { v1 $XV $y; v2 $XV $y }
    for {set k 0} {$k < $NR / 2} {incr k} {
        set y [expr {$YA + (2 * $k + 1) * $HC}]
        v1 $XV $y; v2 $XV $y
    }
    m3v $XV $yv_drv $yv_top
    # vcc met4 plane over the array, in parallel with the met3 strap (via3 every row pair): the
    # supply pin is at the driver, and 750 um of a 0.34 um met3 strap (~100 ohm) put the top
    # precharges that far from it in the R+C extraction.  x 0.9-3.0: 1.05 um from the pcb met4
    # strap on the right edge (and a side-by-side neighbour's, 0.33 away) and of the wordline
    # strap landings' met4 pads on the left seam (blocks/wl_row: 0.59 um into the slice); at
    # 3.5 it put 108 fF of wire on pcb (93 fF now).  Drawn here, not in the row cells: met4 in
    # the rows made each abutting row pair an interaction area in which Magic wrote the psdm
    # without the rows' mask hints (0.05 um slivers at every tiled seam, 127 KLayout psdm.1
    # errors on two slices side by side; make tile / tests/test_tile.py)
    r metal4 0.9 [expr {$YP + $HP + 0.5}] 3.0 [expr {$yv_top - 0.4}]
    for {set k 0} {$k < $NR / 2} {incr k} { v3 $XV [expr {$YA + 2 * $k * $HC + 2.6}] }

    # ------------------------------------------------ pcb (met3 x 2.77)
    set XP 2.77
    set yp0 [expr {$YP + 0.335}]
    set yp1 [expr {$YQ + 0.335}]
    r metal1 2.0 [expr {$yp0 - 0.145}] [expr {$XP + 0.16}] [expr {$yp0 + 0.145}]
    # on met4 over the vss strap (on the edge: pcb is common to the word, mirrored neighbours'
    # straps coincide); a met3 strap here would run over bl1 (18 fF of pcb coupling)
    v1 $XP $yp0; v2 $XP $yp0; v3 $XP $yp0
    v1e $W $yp1 0.145; v2 $W $yp1; v3 $W $yp1
    m4h $XP $W $yp0
    m4v $W $yp0 $yp1

    # ------------------------------------------------ full: detector detout -> driver full pad
    set yf_det [expr {$YD + ([lindex $dpad(detout) 1] + [lindex $dpad(detout) 3]) / 2.0}]
    set yf_drv [expr {$YW + $GD - 1.0}]
    v2 2.62 $yf_det
    m3v 2.62 $yf_det $yf_drv
    m3h 1.1 2.62 $yf_drv
    v2 1.1 $yf_drv
    v1 1.1 $yf_drv
    r metal1 0.94 [expr {$yf_drv - 0.13}] 2.52 [expr {$yf_drv + 0.13}]
    r metal1 2.23 [expr {$yf_drv - 0.13}] 2.52 [expr {$YW + $GD + 0.145}]

    # ------------------------------------------------ pins, schematic order
    # vcc vss pcb wl sel0 sel1 din we vcon trim0..trim<n-1> bl0 blb0 bl1 blb1 dl dlb detout;
    # vcon, detout and the trim bits are labelled on the detector's own pads
    proc dpin {name layer pad idx} {
        global YD
        lassign $pad x0 y0 x1 y1
        pin $name $layer $x0 [expr {$YD + $y0}] $x1 [expr {$YD + $y1}] $idx signal
    }
    # vcc on the met3 jog at the driver: where the word's periphery supply rail crosses the
    # slice (the write driver draws the largest currents; a pin at the array's top put 750 um of
    # met3 strap, ~100 ohm, in series with it in the R+C extraction)
    pin vcc metal3 0.5 [expr {$yv_drv - 0.17}] 0.83 [expr {$yv_drv + 0.17}] 1 power
    # vss on the met3 strap where it meets the driver's vss strap: the periphery's vss rail, as
    # vcc's (the driver's output rows, at its top, were ~100 um of met2 strap from a pin at its
    # bottom rail)
    pin vss metal3 4.05 [expr {$ys0 - 0.17}] 4.22 [expr {$ys0 + 0.17}] 2 ground
    pin pcb metal1 2.4 [expr {$yp0 - 0.145}] 2.6 [expr {$yp0 + 0.145}] 3 signal
    pin wl poly 0.0 [expr {$YA + 1.21}] 0.3 [expr {$YA + 1.36}] 4 signal
    pin sel0 metal1 1.67 [expr {$YM + 0.175}] 1.96 [expr {$YM + 0.525}] 5 signal
    pin sel1 metal1 2.47 [expr {$YM + 0.175}] 2.76 [expr {$YM + 0.525}] 6 signal
    pin din metal1 0.90 [expr {$YW + $GD - 0.145}] 1.19 [expr {$YW + $GD + 0.145}] 7 signal
    pin we metal2 3.39 [expr {$YW + 5.0}] 3.65 [expr {$YW + 5.3}] 8 signal
    dpin vcon metal2 $dpad(vcon) 9
    for {set i 0} {$i < $ntrim} {incr i} { dpin trim$i metal1 $dpad(trim$i) [expr {10 + $i}] }
    set ip [expr {10 + $ntrim}]
    set ymid [expr {$YA + 64 * $HC + 3.0}]
    # bitline labels on the bitcells' 0.14 um met2 lines
    pin bl0 metal2 0.595 $ymid 0.735 [expr {$ymid + 0.3}] $ip signal
    pin blb0 metal2 1.35 $ymid 1.49 [expr {$ymid + 0.3}] [incr ip] signal
    pin bl1 metal2 2.705 $ymid 2.845 [expr {$ymid + 0.3}] [incr ip] signal
    pin blb1 metal2 3.46 $ymid 3.60 [expr {$ymid + 0.3}] [incr ip] signal
    pin dl metal2 0.535 [expr {$YP + 2.3}] 0.795 [expr {$YP + 2.6}] [incr ip] signal
    pin dlb metal2 1.29 [expr {$YP + 2.3}] 1.55 [expr {$YP + 2.6}] [incr ip] signal
    dpin detout metal2 $dpad(detout) [incr ip]

    # ------------------------------------------------ edges
    # every device is thick-oxide: hvi over the whole abutment box, so that the hvi Magic grows
    # around each block (up to 0.44 um past the edges, in steps that differ left and right)
    # merges with a neighbour's instead of leaving slivers and notches
    hints hvi [list 0 0 $W [expr {$YQ + $HP}]]
    # implants (nsdm psdm), hvntm and npc that the blocks' generated layers stop 0.02-0.6 um
    # short of the edge (closer than half their spacing rule to a mirrored neighbour's, or than
    # the whole rule to a side-by-side one's) are carried to the edge: a strip from the edge as
    # deep as the layer's spacing rule, over the shape's height.  The strips of each block
    # (edge_fill(<block>): layer, side L/R of the block, y0 y1 above its origin, depth) are
    # measured from the blocks' GDS by nudrel/physical/edges.py ($NUDREL_EDGES, written before
    # this script runs), so a block redrawn near its edge carries its strips along; make tile
    # holds the slice to DRC.  Each block's sides that are slice edges: both, except xdpre
    # (left half only) and the top precharge pair (left of the left one, right of the right).
    if {![info exists ::env(NUDREL_EDGES)]} { error "NUDREL_EDGES not set: run through nudrel.physical" }
    source $::env(NUDREL_EDGES)
    foreach {b y0 sides} [list detector $YD LR write_driver $YW LR precharge $YP L \
                              colmux $YM LR precharge $YQ LR] {
        foreach {layer side ya yb d} $edge_fill($b) {
            if {[string first $side $sides] < 0} continue
            set x [expr {$side eq "L" ? 0 : $W - $d}]
            lappend fill($layer) $x [expr {$y0 + $ya}] [expr {$x + $d}] [expr {$y0 + $yb}]
        }
    }
    foreach layer [array names fill] { hints $layer $fill($layer) }

    property FIXED_BBOX [list 0 0 [expr {round($W*100)}] [expr {round(($YQ + $HP)*100)}]]
    puts "SLICE-SIZE $W x [expr {$YQ + $HP}]"
    select top cell
    save slice
    gds write $out/gds/slice.gds
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/slice.gds"
quit -noprompt
