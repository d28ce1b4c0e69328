# Nudrel wordline row: row_cells bitcells side by side as the slices tile them, the poly
# wordline strapped in metal 5.  The signed-off bitcell is placed unchanged (getcell); the
# strap's landings are drawn in this cell, on the cell seams.
#
# Batch:  magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout.tcl
# Output: build/gds/wl_row.gds (and build/mag/*.mag); env NUDREL_OUT overrides build/.
# First reruns blocks/bitcell/layout.tcl into build/mag.
#
# Cells: cell k at x = 2.11 k, k = 0 .. row_cells-1 (bl<k> / blb<k> its bitlines).  Slice s
# (cells 2s, 2s+1) is plain for even s and mirrored for odd s, as `make tile` places the slices
# (mirrored about each shared edge), so the seams alternate:
#   x = 8.44 j         two mirrored cells meet on their left edges: met2 free for +-0.455 um
#                      (bl lines at +-0.595), met1 free for y 0.16 .. 1.6, no poly, li or
#                      diffusion for |x| < 0.4, y 0.2 .. 1.21 (below the wl poly); the slice's
#                      met3 (vcc x 1.835, vss x 4.22) and met4 (pcb x 4.22) straps miss it
#   x = 8.44 j + 4.22  the cells' vss met1 (x 1.85 .. 2.11 of each) and the slice's vss met3 /
#                      pcb met4 straps: no landing
# so a landing can sit every 4 cells; one every strap_cells cells (blocks/design.toml
# [wordline], a multiple of 4), both row ends included.
# Landing (x = seam, every number um): poly stub 0.27 wide from the wl poly (y 1.21 .. 1.36) down to a
# poly contact at y 0.76, li, mcon + via1 (stacked), met2 up the seam to y 2.615, via2, via3,
# via4 (met3 / met4 pads), the met5 strap.
# Strap: met5, 1.6 wide (the layer's minimum width), centred on the row (y 1.815 .. 3.415):
# mirrored rows above and below keep 2 x 1.815 = 3.63 um >= 1.6 um met5 spacing.  Why met5:
# met1 is the bitcell's rails and internal wiring, met2 its bitlines, met3 and met4 the slice's
# vertical vcc / vss / pcb straps (blocks/slice/layout.tcl); met5 crosses all of them.
# Pins: wl (met5), vcc vss (the cells' met1 rails), bl<k> blb<k> (met2, top of each cell).

set blocks [file normalize "[file dirname [file normalize [info script]]]/.."]
source [file join [expr {[info exists env(NUDREL_BLOCKS)] ? $env(NUDREL_BLOCKS) : [file dirname [file dirname [file normalize [info script]]]]}] layout_procs.tcl]

# the strap landing on the seam at x
proc landing {x} {
    r poly [expr {$x - 0.135}] 0.595 [expr {$x + 0.135}] 1.36
    r pc [expr {$x - 0.085}] 0.675 [expr {$x + 0.085}] 0.845
    r li [expr {$x - 0.085}] 0.585 [expr {$x + 0.085}] 0.935
    mc $x 0.76
    r metal1 [expr {$x - 0.16}] 0.6 [expr {$x + 0.16}] 0.92
    r via1 [expr {$x - 0.13}] 0.63 [expr {$x + 0.13}] 0.89
    r metal2 [expr {$x - 0.145}] 0.6 [expr {$x + 0.145}] 2.915
    r via2 [expr {$x - 0.14}] 2.475 [expr {$x + 0.14}] 2.755
    r metal3 [expr {$x - 0.3}] 2.315 [expr {$x + 0.3}] 2.915
    r via3 [expr {$x - 0.16}] 2.455 [expr {$x + 0.16}] 2.775
    r metal4 [expr {$x - 0.59}] 2.025 [expr {$x + 0.59}] 3.205
    r via4 [expr {$x - 0.59}] 2.025 [expr {$x + 0.59}] 3.205
}

if {[catch {
    set rc "$::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"
    set log [exec env NUDREL_OUT=$out magic -dnull -noconsole -rcfile $rc $blocks/bitcell/layout.tcl 2>@1]
    if {[string first "LAYOUT-OK" $log] < 0} { error "bitcell failed: [string range $log end-600 end]" }
    drc off
    path search ""
    path search $out/mag
    cd $out/mag
    file delete -force $out/mag/wl_row.mag
    load_sizes
    set N $wl_row_cells
    set S $wl_strap_cells
    if {$S % 4 || $N % $S} { error "strap_cells $S must be a multiple of 4 dividing row_cells $N" }
    set WC 2.11
    set H 5.23
    load wl_row -force
    for {set k 0} {$k < $N} {incr k} {
        place bitcell [expr {$k * $WC}] 0 [expr {($k / 2) % 2}] $WC x
    }
    set W [expr {$N * $WC}]
    for {set k 0} {$k <= $N} {incr k $S} { landing [g5 [expr {$k * $WC}]] }
    r metal5 -0.71 1.815 [expr {$W + 0.71}] 3.415

    # ---- pins, schematic order: wl vcc vss bl0 blb0 .. bl<N-1> blb<N-1>
    pin wl metal5 0.0 1.815 1.6 3.415 1 signal
    pin vcc metal1 0.0 5.07 0.3 5.39 2 power
    pin vss metal1 0.0 -0.16 0.3 0.16 3 ground
    for {set k 0} {$k < $N} {incr k} {
        set x [expr {$k * $WC}]
        if {($k / 2) % 2} {
            set xb [expr {$x + $WC - 0.735}]; set xbb [expr {$x + $WC - 1.49}]
        } else {
            set xb [expr {$x + 0.595}]; set xbb [expr {$x + 1.35}]
        }
        pin bl$k metal2 $xb 4.88 [expr {$xb + 0.14}] 5.08 [expr {4 + 2 * $k}] signal
        pin blb$k metal2 $xbb 4.88 [expr {$xbb + 0.14}] 5.08 [expr {5 + 2 * $k}] signal
    }
    finish_cell wl_row $W $H ROW
} err]} {
    puts stderr "LAYOUT-ERROR: $err"
    quit -noprompt
}
puts "LAYOUT-OK $out/gds/wl_row.gds"
quit -noprompt
